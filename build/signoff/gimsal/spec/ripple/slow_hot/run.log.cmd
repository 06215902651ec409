cd /work/main/build/signoff/gimsal/spec/ripple/slow_hot && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/ripple/slow_hot/run.sp
