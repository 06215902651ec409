cd /work/main/build/signoff/gimsal/faults/short_load/run/spec/conversion/typical && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/faults/short_load/run/spec/conversion/typical/run.sp
