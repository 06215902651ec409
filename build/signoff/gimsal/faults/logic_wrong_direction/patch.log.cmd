cd /var/tmp/signoff-ihxij_c2/main && patch -p1 --batch --forward -i /work/main/tests/faults/logic_wrong_direction.patch
