Code lines driven from the third stage's params alone, set by code_set.ngs; the first stage stays
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
.param p0=0 p1=0 p2=0 p3=0 p4=0 p5=0
vc0 c0 0 {p0*1.2}
vc1 c1 0 {p1*1.2}
vc2 c2 0 {p2*1.2}
vc3 c3 0 {p3*1.2}
vc4 c4 0 {p4*1.2}
vc5 c5 0 {p5*1.2}
va first 0 {a0+a1+a2+a3+a4+a5}
r0 c0 0 1k
r1 c1 0 1k
r2 c2 0 1k
r3 c3 0 1k
r4 c4 0 1k
r5 c5 0 1k
ra first 0 1k
.control
set code_half = 0.6
set code_time = 0.5n
set code_stages = ( p )
foreach code -19 13
  set code_set = $code
  source benches/measure/code_set.ngs
  reset
  tran 10p 1n
  source benches/measure/code_at.ngs
  let first_sum = v(first)[0]
  echo code set $code read $code_read first stage $&first_sum
  destroy all
end
.endc
.end
