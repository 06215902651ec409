cd /work/main/build/signoff/gimsal.sim.bias/spec/bias/fast_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal.sim.bias/spec/bias/fast_cold/run.sp
