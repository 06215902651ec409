cd /work/main/build/signoff/gimsal/spec/stability/typical && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/stability/typical/run.sp
