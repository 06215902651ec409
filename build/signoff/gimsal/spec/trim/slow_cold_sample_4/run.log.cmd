cd /work/main/build/signoff/gimsal/spec/trim/slow_cold_sample_4 && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/trim/slow_cold_sample_4/run.sp
