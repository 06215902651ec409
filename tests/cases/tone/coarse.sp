Window check on a coarsely stepped run must stop
v1 a 0 sin(0 0.3 41g)
r1 a 0 1k
.control
tran 5p 2n 1n 5p
source benches/measure/window.ngs
echo window passed
.endc
.end
