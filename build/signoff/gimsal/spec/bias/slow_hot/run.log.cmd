cd /work/main/build/signoff/gimsal/spec/bias/slow_hot && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/bias/slow_hot/run.sp
