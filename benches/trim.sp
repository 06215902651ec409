Gimsal LO suppression after calibration: the leakage as the search sees it, and the sideband over LO at the code a search ends on and at both neighbours
.include $ROOT/circuits/gimsal.sp

* The LO path alone (gimsal_rf): the idle comparator, which only samples det_p/det_n, does not
* reach the RF port, and leaving it out saves about 30 % of every step.

* SUPPLIES AND REFERENCE
* Each run powers up from zero charge (uic) with the LO off, the DAC settles, and the LO starts at 610 ns.
vcc vcc 0 pwl(0 0 2n {vdd})
vdig vdig 0 pwl(0 0 2n {vdig})
iref vcc iref pwl(0 0 2n 100u)
rrefout vcc iref 1meg

* IF, 100 ohm differential, at common mode while the leakage is mapped as in a calibration
.param if_on=0
.param p_if_dbm=-12
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if*if_on} 1g 560n 0 -4.5)
vifn sn vcm sin(0 {-a_if*if_on} 1g 560n 0 -4.5)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50

* LO, 0 dBm from 50 ohm
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g 610n)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF into 50 ohm through the balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* TRIM CODE
* two's complement bits through 50 ohm with 0.1 ns edges, in three stages: the code of params a
* until t_n, then that of params n until t_p, then that of params p
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
.param n0=0 n1=0 n2=0 n3=0 n4=0 n5=0
.param p0=0 p1=0 p2=0 p3=0 p4=0 p5=0
.param t_n=614n t_p=1u
vb0 s0 0 pwl(0 {a0*vdig} {t_n} {a0*vdig} {t_n+0.1n} {n0*vdig} {t_p} {n0*vdig} {t_p+0.1n} {p0*vdig})
vb1 s1 0 pwl(0 {a1*vdig} {t_n} {a1*vdig} {t_n+0.1n} {n1*vdig} {t_p} {n1*vdig} {t_p+0.1n} {p1*vdig})
vb2 s2 0 pwl(0 {a2*vdig} {t_n} {a2*vdig} {t_n+0.1n} {n2*vdig} {t_p} {n2*vdig} {t_p+0.1n} {p2*vdig})
vb3 s3 0 pwl(0 {a3*vdig} {t_n} {a3*vdig} {t_n+0.1n} {n3*vdig} {t_p} {n3*vdig} {t_p+0.1n} {p3*vdig})
vb4 s4 0 pwl(0 {a4*vdig} {t_n} {a4*vdig} {t_n+0.1n} {n4*vdig} {t_p} {n4*vdig} {t_p+0.1n} {p4*vdig})
vb5 s5 0 pwl(0 {a5*vdig} {t_n} {a5*vdig} {t_n+0.1n} {n5*vdig} {t_p} {n5*vdig} {t_p+0.1n} {p5*vdig})
rb0 s0 c0 50
rb1 s1 c1 50
rb2 s2 c2 50
rb3 s3 c3 50
rb4 s4 c4 50
rb5 s5 c5 50

* DETECTOR
* on while the leakage is mapped, as in a calibration, and off while the sideband is measured, as
* while converting
.param den=1
vden sden 0 pwl(0 0 2n {den*vdig})
rden sden det_en 50

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref det_en c0 c1 c2 c3 c4 c5 det_p det_n
+ gimsal_rf

.control
set num_threads=1
set measure = $ROOT/benches/measure

* LEAKAGE MAP
* With the detector on and the IF at common mode, the code of least leakage is the code of the
* least detector level, which a noiseless search ends on or next to.
source $ROOT/benches/trim_map_codes.ngs
reset
save v(rf_out)
source $ROOT/benches/trim_map.ngs
set code_search = $code_best

* SIDEBAND AT THE END CODES
* One run with the IF on from 560 ns and the detector off: the search's code held from the start,
* then the code below it from 616 ns and the code above it from 621 ns. Each code has two windows,
* 3 to 4 and 4 to 5 ns after its start (4 to 5 and 5 to 6 ns after the LO's for the first); the
* second is its figure and their difference shows that it has settled. The DAC settles within
* half an LSB in 2.2 ns and within 0.16 % of a step in 5 ns (trim_dac bench). A neighbour past
* the end of the range is not measured, and the code before it is held instead.
let code_v = $code_search - 1 + (($code_search - 1) lt -32)
set code_low = "$&code_v"
let code_v = $code_search + 1 - (($code_search + 1) gt 31)
set code_high = "$&code_v"
set code_stages = ( a )
set code_set = $code_search
source $measure/code_set.ngs
set code_stages = ( n )
set code_set = $code_low
source $measure/code_set.ngs
set code_stages = ( p )
set code_set = $code_high
source $measure/code_set.ngs
alterparam t_n = 616n
alterparam t_p = 621n
alterparam den = 0
alterparam if_on = 1
reset
save v(rf_out)
* With the IF on, the default trtol of 7 left a 40 GHz error of several mV in some samples,
* decaying with about 2 ns through the window, which trtol 1 does not show. The reset drops
* options, so trtol is set after it.
option trtol=1
tran 0.5p 626n 614n 1.0137n uic
source $measure/window.ngs
linearize v(rf_out)
source $ROOT/benches/trim_ends.ngs

let untrim = 20*log10($search_usb/$untrim_amp)
let floor_db = 20*log10($search_usb/$floor_amp)
let floor_uv = $floor_amp*1e6
let lsb_uv = $lsb_amp*1e6
echo "best_code = $code_search"
echo "leak_per_code_uv = $&lsb_uv"
echo "quad_floor_db = $&floor_db"
echo "quad_floor_uv = $&floor_uv"
echo "untrimmed_db = $&untrim"
echo "window_change_db = $drift"
echo "lo_suppression_db = $worst"
echo "leakage line, volts: l0 $l0_re $l0_im s $s_re $s_im"
echo "trimmed window, volts: usb $search_usb lo $search_lo"
.endc
.end
