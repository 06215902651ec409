Gimsal conversion gain and DC power at -20 dBm IF and 0 dBm LO
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
* The run powers up from zero charge (uic): supplies and iref ramp in 2 ns, and the bias and the
* DAC settle with the LO off. The LO starts at 600 ns, and the window is the last IF period.
vcc vcc 0 pwl(0 0 2n {vdd})
vdig vdig 0 pwl(0 0 2n {vdig})
iref vcc iref pwl(0 0 2n 100u)
rrefout vcc iref 1meg

* IF, 100 ohm differential, from 560 ns at the phase of its steady state behind the 2 pF
* coupling, 20 time constants before the LO starts
.param p_if_dbm=-20
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if} 1g 560n 0 -4.5)
vifn sn vcm sin(0 {-a_if} 1g 560n 0 -4.5)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50

* LO, 0 dBm from 50 ohm
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g 600n)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF into 50 ohm through the balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* LOGIC SIDE IDLE
* The LO path alone (gimsal_rf): the idle comparator runs from vdig, has no HBT and does not
* reach the RF port or vcc.
* code 0 and detector off, as after a calibration has ended
vden det_en 0 0
vcode code 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref det_en code code code code code code det_p det_n
+ gimsal_rf

.control
set num_threads=1
set measure = $ROOT/benches/measure
* Steps follow the truncation error, about 0.45 ps in a 40 GHz window. The 1.0137 ns ceiling is
* no whole number of LO periods, so the LO start cannot alias to nothing.
save v(rf_out) i(vcc) v(vcc)
tran 0.5p 606n 605n 1.0137n uic
source $measure/window.ngs

* one IF period holds exact bins of 1, 39, 40 and 41 GHz
linearize v(rf_out) i(vcc) v(vcc)
let tone_in = v(rf_out)
set tone_f = 41e9
source $measure/tone.ngs
let usb_dbm = 10*log10($tone_amp^2/100/1e-3)
let gain = usb_dbm + 20
let power = -mean(i(vcc)*v(vcc))*1e3
echo "gain_db = $&gain"
echo "usb_dbm = $&usb_dbm"
echo "power_mw = $&power"
.endc
.end
