cd /var/tmp/signoff-gvl_483d/main && /opt/signoff/bin/signoff run signoff/gimsal.toml --only =spec --out /work/main/build/signoff/gimsal/faults/short_load/run -j 4 --seed 0 --items=conversion_gain
