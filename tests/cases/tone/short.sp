Phasor measurement on too short a window must stop
v1 a 0 sin(0 0.3 41g)
r1 a 0 1k
.control
tran 20p 1.1n 1n 20p
linearize v(a)
let tone_in = v(a)
set tone_f = 41e9
source benches/measure/tone.ngs
echo "tone re = $tone_re"
.endc
.end
