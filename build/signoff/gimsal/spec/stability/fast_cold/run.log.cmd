cd /work/main/build/signoff/gimsal/spec/stability/fast_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/stability/fast_cold/run.sp
