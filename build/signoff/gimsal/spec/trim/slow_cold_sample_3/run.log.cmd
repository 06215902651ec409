cd /work/main/build/signoff/gimsal/spec/trim/slow_cold_sample_3 && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/trim/slow_cold_sample_3/run.sp
