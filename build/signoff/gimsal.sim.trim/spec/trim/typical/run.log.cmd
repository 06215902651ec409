cd /work/main/build/signoff/gimsal.sim.trim/spec/trim/typical && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal.sim.trim/spec/trim/typical/run.sp
