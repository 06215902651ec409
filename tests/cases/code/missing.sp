Code lines without c5
vc0 c0 0 1.2
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
r0 c0 0 1k
r1 c1 0 1k
r2 c2 0 1k
r3 c3 0 1k
r4 c4 0 1k
.control
tran 10p 1n
set code_half = 0.6
set code_time = 0.5n
source benches/measure/code_at.ngs
echo code at 0.5n = $code_read
.endc
.end
