Window check on a finely stepped run passes
v1 a 0 sin(0 0.3 41g)
r1 a 0 1k
.control
tran 0.5p 2n 1n 0.5p
source benches/measure/window.ngs
echo window passed
.endc
.end
