cd /var/tmp/signoff-ihxij_c2/main && bash -e -o pipefail -c 'tclsh tests/logic/run.tcl build/logic'
