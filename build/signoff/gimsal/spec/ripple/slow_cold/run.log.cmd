cd /work/main/build/signoff/gimsal/spec/ripple/slow_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/ripple/slow_cold/run.sp
