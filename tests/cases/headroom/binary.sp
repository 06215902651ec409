Known node voltages written as a binary raw file
* the gm device sees 1.40 V at its peak, the quad devices 0.90 V and 0.60 V, forward Vbc 0.40 V
vgc gc 0 pwl(0 2.0 1n 2.3 2n 2.0)
vgb gb 0 1.5
vge ge 0 0.9
vqc qc 0 2.5
vqb qb 0 2.6
vqe qe 0 1.6
vqc2 qc2 0 2.2
.control
set filetype=binary
tran 10p 2n
write binary.raw
.endc
.end
