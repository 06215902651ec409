cd /work/main/build/signoff/gimsal/spec/stability/slow_hot && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/stability/slow_hot/run.sp
