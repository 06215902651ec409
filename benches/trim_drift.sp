Gimsal trim drift: calibrated at one end of the temperature range, measured at the other with the code held
.include $ROOT/circuits/gimsal.sp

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
* two's complement bits through 50 ohm: the first code until 614 ns, then the second
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
.param n0=0 n1=0 n2=0 n3=0 n4=0 n5=0
vb0 s0 0 pwl(0 {a0*vdig} 614n {a0*vdig} 614.1n {n0*vdig})
vb1 s1 0 pwl(0 {a1*vdig} 614n {a1*vdig} 614.1n {n1*vdig})
vb2 s2 0 pwl(0 {a2*vdig} 614n {a2*vdig} 614.1n {n2*vdig})
vb3 s3 0 pwl(0 {a3*vdig} 614n {a3*vdig} 614.1n {n3*vdig})
vb4 s4 0 pwl(0 {a4*vdig} 614n {a4*vdig} 614.1n {n4*vdig})
vb5 s5 0 pwl(0 {a5*vdig} 614n {a5*vdig} 614.1n {n5*vdig})
rb0 s0 c0 50
rb1 s1 c1 50
rb2 s2 c2 50
rb3 s3 c3 50
rb4 s4 c4 50
rb5 s5 c5 50

* detector off, as while converting
vden det_en 0 0

* The LO path alone (gimsal_rf): the idle comparator runs from vdig, has no HBT and does not
* reach the RF port or vcc.
xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref det_en c0 c1 c2 c3 c4 c5 det_p det_n
+ gimsal_rf

.control
set num_threads=1
set measure = $ROOT/benches/measure
* The trimmed windows run at trtol 1, as in the trim bench.

* COLD TO HOT
source $ROOT/benches/trim_map_codes.ngs
reset
save v(rf_out)
option temp=-40
source $ROOT/benches/trim_map.ngs
set code_cold = $code_best
reset
save v(rf_out)
option trtol=1
option temp=85
source $ROOT/benches/trim_window.ngs
let supp_cold_hot = 20*log10($usb_amp/$lo_amp)
set supp_cold_hot = "$&supp_cold_hot"

* HOT TO COLD
source $ROOT/benches/trim_map_codes.ngs
reset
save v(rf_out)
option temp=85
source $ROOT/benches/trim_map.ngs
set code_hot = $code_best
reset
save v(rf_out)
option trtol=1
option temp=-40
source $ROOT/benches/trim_window.ngs
let supp_hot_cold = 20*log10($usb_amp/$lo_amp)

compose supp values $supp_cold_hot $&supp_hot_cold
let worst = vecmin(supp)
echo "code_cold = $code_cold"
echo "code_hot = $code_hot"
echo "cold_to_hot_db = $supp_cold_hot"
echo "hot_to_cold_db = $&supp_hot_cold"
echo "lo_suppression_db = $&worst"
.endc
.end
