cd /work/main/build/signoff/gimsal/spec/conversion/slow_hot && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/conversion/slow_hot/run.sp
