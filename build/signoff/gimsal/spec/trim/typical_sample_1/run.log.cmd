cd /work/main/build/signoff/gimsal/spec/trim/typical_sample_1 && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/trim/typical_sample_1/run.sp
