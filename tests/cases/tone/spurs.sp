Known spurs around a 41 GHz tone
* 0.30 at 41 GHz; 3 mV at 40.9 GHz (-40 dBc) and 0.3 mV at 41.1 GHz (-60 dBc), or the reverse
.param low=3m high=0.3m
v41 a 0 sin(0 0.30 41g)
vlow b a sin(0 {low} 40.9g 0 0 30)
vhigh c b sin(0 {high} 41.1g 0 0 -45)
r1 c 0 1k
.control
set measure = benches/measure
tran 0.5p 11n 1n 0.5p
linearize v(c)
let tone_in = v(c)
set spur_ref = 41e9
set spur_freqs = ( 40.9e9 41.1e9 39.9e9 )
source $measure/spurs.ngs
echo "spurs low first: $spur_dbc at $spur_at"
alterparam low = 0.3m
alterparam high = 3m
reset
tran 0.5p 11n 1n 0.5p
linearize v(c)
let tone_in = v(c)
source $measure/spurs.ngs
echo "spurs high first: $spur_dbc at $spur_at"
.endc
.end
