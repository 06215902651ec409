cd /work/main/build/signoff/gimsal/faults/short_load/run/spec/conversion/slow_hot && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/faults/short_load/run/spec/conversion/slow_hot/run.sp
