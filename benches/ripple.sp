Gimsal supply spurs: 20 mV of 100 MHz ripple on vcc at -20 dBm IF
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
* The run powers up from zero charge (uic) with the LO off, the DAC settles, and the LO starts at 600 ns.
* The ripple source keeps the supply's own 0.1 ohm.
vcc vcc_dc 0 pwl(0 0 2n {vdd})
vripple vcc_src vcc_dc sin(0 20m 100meg)
rvcc vcc_src vcc 0.1
vdig vdig 0 pwl(0 0 2n {vdig})
iref vcc iref pwl(0 0 2n 100u)
rrefout vcc iref 1meg

* IF at -20 dBm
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

* RF load
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* LOGIC SIDE IDLE
* The LO path alone (gimsal_rf): the idle comparator runs from vdig, has no HBT and does not
* reach the RF port or vcc.
vden det_en 0 0
vcode code 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref det_en code code code code code code det_p det_n
+ gimsal_rf

.control
set num_threads=1
set measure = $ROOT/benches/measure
save v(rf_out)
tran 0.5p 613n 603n 1.0137n uic
source $measure/window.ngs

* a 10 ns window holds whole periods of the ripple and of every product
linearize v(rf_out)
wrdata ripple_rf_out.txt v(rf_out)
let tone_in = v(rf_out)
set spur_ref = 41e9
set spur_freqs = ( 40.9e9 41.1e9 39.9e9 40.1e9 38.9e9 39.1e9 )
source $measure/spurs.ngs
echo "spur_dbc = $spur_dbc"
echo worst spur at $spur_at Hz
.endc
.end
