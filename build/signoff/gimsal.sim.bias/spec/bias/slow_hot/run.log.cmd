cd /work/main/build/signoff/gimsal.sim.bias/spec/bias/slow_hot && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal.sim.bias/spec/bias/slow_hot/run.sp
