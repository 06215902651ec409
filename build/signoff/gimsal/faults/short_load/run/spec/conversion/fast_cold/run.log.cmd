cd /work/main/build/signoff/gimsal/faults/short_load/run/spec/conversion/fast_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/faults/short_load/run/spec/conversion/fast_cold/run.sp
