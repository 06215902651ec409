Code set with no list of stages stops code_set.ngs
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
v0 c0 0 {a0*1.2}
r0 c0 0 1k
.control
set code_set = 5
source benches/measure/code_set.ngs
echo code set without stages went on
.endc
.end
