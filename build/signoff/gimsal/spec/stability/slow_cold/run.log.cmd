cd /work/main/build/signoff/gimsal/spec/stability/slow_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/stability/slow_cold/run.sp
