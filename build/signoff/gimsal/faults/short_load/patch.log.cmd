cd /var/tmp/signoff-2brdk0rd/main && patch -p1 --batch --forward -i /work/main/tests/faults/short_load.patch
