cd /work/main/build/signoff/gimsal/spec/ripple/fast_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/ripple/fast_cold/run.sp
