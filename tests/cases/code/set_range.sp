Code 32, one past the range, stops code_set.ngs
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
.param n0=0 n1=0 n2=0 n3=0 n4=0 n5=0
vc0 c0 0 {a0*1.2}
vc1 c1 0 {a1*1.2}
vc2 c2 0 {a2*1.2}
vc3 c3 0 {a3*1.2}
vc4 c4 0 {n4*1.2}
vc5 c5 0 {n5*1.2}
r0 c0 0 1k
r1 c1 0 1k
r2 c2 0 1k
r3 c3 0 1k
r4 c4 0 1k
r5 c5 0 1k
.control
set code_half = 0.6
set code_time = 0.5n
foreach code 5 32
  set code_set = $code
  set code_stages = ( a n )
  source benches/measure/code_set.ngs
  reset
  tran 10p 1n
  source benches/measure/code_at.ngs
  echo code set $code read $code_read
  destroy all
end
.endc
.end
