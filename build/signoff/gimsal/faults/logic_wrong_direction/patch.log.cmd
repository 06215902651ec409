cd /var/tmp/signoff-01xn06hh/main && patch -p1 --batch --forward -i /work/main/tests/faults/logic_wrong_direction.patch
