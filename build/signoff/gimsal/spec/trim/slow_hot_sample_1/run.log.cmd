cd /work/main/build/signoff/gimsal/spec/trim/slow_hot_sample_1 && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/trim/slow_hot_sample_1/run.sp
