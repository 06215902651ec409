Gimsal headroom: largest HBT collector-emitter and quad base-collector voltages, converting and busy
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
* Each state powers up from zero charge (uic) with the LO off, the DAC settles, and the LO starts at 600 ns.
vcc vcc 0 pwl(0 0 2n {vdd})
vdig vdig 0 pwl(0 0 2n {vdig})
iref vcc iref pwl(0 0 2n 100u)
rrefout vcc iref 1meg

* IF at -12 dBm, the largest drive of the specification, or at common mode while busy
.param if_on=1 busy=0
.param p_if_dbm=-12
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if*if_on} 1g 560n 0 -4.5)
vifn sn vcm sin(0 {-a_if*if_on} 1g 560n 0 -4.5)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50

* LO, 0 dBm from 50 ohm
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g 600n)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF load
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* LOGIC
* While busy the detector is enabled at 580 ns, so it has settled when the LO starts.
vden den_src 0 pwl(0 0 580n 0 580.1n {vdig*busy})
rden den_src det_en 50
vcode code 0 0

* The LO path alone (gimsal_rf): the idle comparator runs from vdig, has no HBT and does not
* reach the RF port or vcc.
xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref det_en code code code code code code det_p det_n
+ gimsal_rf

.control
set num_threads=1
set measure = $ROOT/benches/measure
set filetype=binary
listing expand > hbt_listing.txt

* CONVERTING
tran 2p 604n 603n 1.0137n uic
source $measure/window.ngs
linearize
write state_convert.raw
let power = -mean(i(vcc)*v(vcc))*1e3
let power_dig = -mean(i(vdig)*v(vdig))*1e3
set power_convert = "$&power"
set power_dig_convert = "$&power_dig"

* BUSY
alterparam if_on = 0
alterparam busy = 1
reset
tran 2p 604n 603n 1.0137n uic
source $measure/window.ngs
linearize
write state_busy.raw
let power = -mean(i(vcc)*v(vcc))*1e3
let power_dig = -mean(i(vdig)*v(vdig))*1e3

* POWER
* from vcc and from vdig, the comparator unclocked in both states
echo "power_convert_mw = $power_convert"
echo "power_busy_mw = $&power"
echo "power_vdig_convert_mw = $power_dig_convert"
echo "power_vdig_busy_mw = $&power_dig"
.endc
.end
