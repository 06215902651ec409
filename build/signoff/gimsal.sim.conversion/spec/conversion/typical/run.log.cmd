cd /work/main/build/signoff/gimsal.sim.conversion/spec/conversion/typical && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal.sim.conversion/spec/conversion/typical/run.sp
