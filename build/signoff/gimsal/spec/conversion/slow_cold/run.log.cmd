cd /work/main/build/signoff/gimsal/spec/conversion/slow_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/conversion/slow_cold/run.sp
