cd /work/main/build/signoff/gimsal/spec/conversion/fast_cold && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/conversion/fast_cold/run.sp
