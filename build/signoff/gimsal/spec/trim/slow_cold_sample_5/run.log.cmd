cd /work/main/build/signoff/gimsal/spec/trim/slow_cold_sample_5 && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/trim/slow_cold_sample_5/run.sp
