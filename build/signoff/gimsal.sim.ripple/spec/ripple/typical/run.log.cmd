cd /work/main/build/signoff/gimsal.sim.ripple/spec/ripple/typical && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal.sim.ripple/spec/ripple/typical/run.sp
