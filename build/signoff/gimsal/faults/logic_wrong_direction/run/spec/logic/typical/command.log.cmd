cd /var/tmp/signoff-01xn06hh/main && bash -e -o pipefail -c 'tclsh tests/logic/run.tcl build/logic'
