cd /work/main/build/signoff/gimsal/spec/trim/fast_cold_sample_2 && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/trim/fast_cold_sample_2/run.sp
