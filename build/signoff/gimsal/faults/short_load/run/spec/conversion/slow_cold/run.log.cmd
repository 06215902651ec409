cd /work/main/build/signoff/gimsal/faults/short_load/run/spec/conversion/slow_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/faults/short_load/run/spec/conversion/slow_cold/run.sp
