cd /var/tmp/signoff-gvl_483d/main && patch -p1 --batch --forward -i /work/main/tests/faults/short_load.patch
