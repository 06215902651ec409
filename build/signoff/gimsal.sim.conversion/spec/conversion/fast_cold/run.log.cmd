cd /work/main/build/signoff/gimsal.sim.conversion/spec/conversion/fast_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal.sim.conversion/spec/conversion/fast_cold/run.sp
