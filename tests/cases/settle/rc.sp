Known settling: a 2 mA step at 10 ns into 1 kohm and 1 pF, time constant 1 ns
i1 0 a pwl(0 0 10n 0 10.001n 2m)
r1 a 0 1k
c1 a 0 1p
.control
tran 10p 40n 0 10p
let itail = v(a) / 1k
set t_end = 10e-9
source benches/measure/settle.ngs
echo "settle final_ma = $final_ma settle_ns = $settle_ns"
.endc
.end
