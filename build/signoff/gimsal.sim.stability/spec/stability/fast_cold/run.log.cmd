cd /work/main/build/signoff/gimsal.sim.stability/spec/stability/fast_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal.sim.stability/spec/stability/fast_cold/run.sp
