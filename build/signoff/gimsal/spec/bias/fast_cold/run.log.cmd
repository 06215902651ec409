cd /work/main/build/signoff/gimsal/spec/bias/fast_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/bias/fast_cold/run.sp
