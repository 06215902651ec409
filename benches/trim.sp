Gimsal LO suppression: leakage against trim code, best code, quadrature floor and the trimmed sideband ratio
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
* Each run powers up from zero charge (uic) with the LO off, and the LO starts at 59 ns.
vcc vcc 0 pwl(0 0 2n {vdd})
vdig vdig 0 pwl(0 0 2n {vdig})
iref vcc iref pwl(0 0 2n 100u)
rrefout vcc iref 1meg

* IF, 100 ohm differential, at common mode while the leakage is mapped as in a calibration
.param if_on=0
.param p_if_dbm=-12
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if*if_on} 1g)
vifn sn vcm sin(0 {-a_if*if_on} 1g)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50

* LO, 0 dBm from 50 ohm
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g 59n)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF into 50 ohm through the balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* TRIM CODE
* two's complement bits through 50 ohm: the first code until 63 ns, then the second
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
.param n0=0 n1=0 n2=0 n3=0 n4=0 n5=0
vb0 s0 0 pwl(0 {a0*vdig} 63n {a0*vdig} 63.1n {n0*vdig})
vb1 s1 0 pwl(0 {a1*vdig} 63n {a1*vdig} 63.1n {n1*vdig})
vb2 s2 0 pwl(0 {a2*vdig} 63n {a2*vdig} 63.1n {n2*vdig})
vb3 s3 0 pwl(0 {a3*vdig} 63n {a3*vdig} 63.1n {n3*vdig})
vb4 s4 0 pwl(0 {a4*vdig} 63n {a4*vdig} 63.1n {n4*vdig})
vb5 s5 0 pwl(0 {a5*vdig} 63n {a5*vdig} 63.1n {n5*vdig})
rb0 s0 c0 50
rb1 s1 c1 50
rb2 s2 c2 50
rb3 s3 c3 50
rb4 s4 c4 50
rb5 s5 c5 50

* detector off and comparator idle, as while converting
vphase phase 0 0
vden det_en 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref det_en phase phase phase phase
+ c0 c1 c2 c3 c4 c5 lower gimsal

.control
set num_threads=1
set measure = $ROOT/benches/measure
option trtol=1
save v(rf_out)

* LEAKAGE AT CODES 0 AND 16
* The DAC adds leakage in proportion to its code, so two codes fix the line L0 + c S.
* Windows: 62 to 63 ns at code 0, 65 to 66 ns at code 16.
alterparam n4 = 1
reset
tran 0.5p 66n 62n 20p uic
source $measure/window.ngs
linearize v(rf_out)
set tone_f = 40e9
let tone_in = v(rf_out)[0,2000]
source $measure/tone.ngs
set l0_re = $tone_re
set l0_im = $tone_im
let tone_in = v(rf_out)[6000,8000]
source $measure/tone.ngs
let sr = ($tone_re - $l0_re)/16
let si = ($tone_im - $l0_im)/16

* BEST CODE AND QUADRATURE FLOOR
let l0r = $l0_re
let l0i = $l0_im
let c_best = -(l0r*sr + l0i*si)/(sr^2 + si^2)
let floor_amp = abs(l0r*si - l0i*sr)/sqrt(sr^2 + si^2)
let code_best = floor(c_best + 0.5)
if code_best gt 31
  let code_best = 31
end
if code_best lt -32
  let code_best = -32
end
let untrim_amp = sqrt(l0r^2 + l0i^2)
let lsb_amp = sqrt(sr^2 + si^2)
set code_best = "$&code_best"
set floor_amp = "$&floor_amp"
set untrim_amp = "$&untrim_amp"
set lsb_amp = "$&lsb_amp"

* TRIMMED RUN AT -12 DBM IF
* The IF runs from the start, so its coupling has settled; the window is 64 to 65 ns.
let t = code_best + 64*(code_best lt 0)
let k = 0
while k < 6
  let bit = floor(t/2^k) - 2*floor(t/2^(k+1))
  alterparam a$&k = $&bit
  alterparam n$&k = $&bit
  let k = k + 1
end
alterparam if_on = 1
reset
tran 0.5p 65n 64n 20p uic
source $measure/window.ngs
linearize v(rf_out)
let tone_in = v(rf_out)
set tone_f = 41e9
source $measure/tone.ngs
set usb = $tone_amp
set tone_f = 40e9
source $measure/tone.ngs
let supp = 20*log10($usb/$tone_amp)
let untrim = 20*log10($usb/$untrim_amp)
let floor_db = 20*log10($usb/$floor_amp)
let lsb_uv = $lsb_amp*1e6
echo "best_code = $code_best"
echo "leak_per_code_uv = $&lsb_uv"
echo "quad_floor_db = $&floor_db"
echo "untrimmed_db = $&untrim"
echo "lo_suppression_db = $&supp"
.endc
.end
