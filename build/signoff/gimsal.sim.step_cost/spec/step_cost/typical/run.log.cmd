cd /work/main/build/signoff/gimsal.sim.step_cost/spec/step_cost/typical && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal.sim.step_cost/spec/step_cost/typical/run.sp
