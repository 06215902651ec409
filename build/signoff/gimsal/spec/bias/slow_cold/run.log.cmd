cd /work/main/build/signoff/gimsal/spec/bias/slow_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/bias/slow_cold/run.sp
