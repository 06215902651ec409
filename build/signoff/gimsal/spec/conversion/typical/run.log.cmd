cd /work/main/build/signoff/gimsal/spec/conversion/typical && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/conversion/typical/run.sp
