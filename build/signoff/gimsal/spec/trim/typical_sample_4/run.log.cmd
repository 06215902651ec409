cd /work/main/build/signoff/gimsal/spec/trim/typical_sample_4 && stdbuf -oL ngspice -b /work/main/build/signoff/gimsal/spec/trim/typical_sample_4/run.sp
