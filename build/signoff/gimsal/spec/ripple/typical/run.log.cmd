cd /work/main/build/signoff/gimsal/spec/ripple/typical && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/ripple/typical/run.sp
