cd /work/main/build/signoff/gimsal/spec/trim/slow_cold_sample_2 && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/trim/slow_cold_sample_2/run.sp
