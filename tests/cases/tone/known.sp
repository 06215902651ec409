Known tones for the phasor measurement
* 0.30 cos at 41 GHz, 0.10 sin at 40 GHz, 0.05 at -60 degrees at 39 GHz, 1.5 V of DC
v41 a 0 sin(1.5 0.30 41g 0 0 90)
v40 b a sin(0 0.10 40g 0 0 0)
v39 c b sin(0 0.05 39g 0 0 -60)
r1 c 0 1k
.control
tran 0.5p 2n 1n 0.5p
linearize v(c)
let tone_in = v(c)
foreach f 41e9 40e9 39e9 38e9
  set tone_f = $f
  source benches/measure/tone.ngs
  echo "tone $f re = $tone_re im = $tone_im amp = $tone_amp"
end
.endc
.end
