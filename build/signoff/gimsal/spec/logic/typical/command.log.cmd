cd /work/main && bash -e -o pipefail -c 'tclsh tests/logic/run.tcl build/logic'
