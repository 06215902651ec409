cd /work/main/build/signoff/gimsal/spec/trim/typical_sample_3 && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/trim/typical_sample_3/run.sp
