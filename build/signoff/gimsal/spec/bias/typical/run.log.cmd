cd /work/main/build/signoff/gimsal/spec/bias/typical && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/bias/typical/run.sp
