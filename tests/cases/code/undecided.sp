Code lines with known codes, read in the middle of an edge: -22 (101010) from 0 to 10 ns, 21 (010101) from 10 to 20 ns,
* 1 from 20 to 30 ns and -32 from 30 ns, with 100 ps edges between them
vc0 c0 0 pwl(0 0 10n 0 10.1n 1.2 20n 1.2 30n 1.2 30.1n 0)
vc1 c1 0 pwl(0 1.2 10n 1.2 10.1n 0 30n 0)
vc2 c2 0 pwl(0 0 10n 0 10.1n 1.2 20n 1.2 20.1n 0 30n 0)
vc3 c3 0 pwl(0 1.2 10n 1.2 10.1n 0 30n 0)
vc4 c4 0 pwl(0 0 10n 0 10.1n 1.2 20n 1.2 20.1n 0 30n 0)
vc5 c5 0 pwl(0 1.2 10n 1.2 10.1n 0 30n 0 30.1n 1.2)
r0 c0 0 1k
r1 c1 0 1k
r2 c2 0 1k
r3 c3 0 1k
r4 c4 0 1k
r5 c5 0 1k
.control
tran 10p 40n
set code_half = 0.6
set code_time = 10.05n
source benches/measure/code_at.ngs
echo code at 10.05n = $code_read
.endc
.end
