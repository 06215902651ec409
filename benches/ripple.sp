Gimsal supply spurs: 20 mV of 100 MHz ripple on vcc at -20 dBm IF
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
* the ripple source keeps the supply's own 0.1 ohm
vcc vcc_src 0 dc {vdd} sin({vdd} 20m 100meg)
rvcc vcc_src vcc 0.1
vdig vdig 0 {vdig}
iref vcc iref 100u
rrefout vcc iref 1meg

* IF at -20 dBm
.param p_if_dbm=-20
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if} 1g)
vifn sn vcm sin(0 {-a_if} 1g)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50

* LO, 0 dBm from 50 ohm
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF load
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* LOGIC SIDE IDLE
vclk clk 0 0
vrst rst_n 0 {vdig}
vden det_en 0 0
vcode code 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref clk rst_n det_en code code code code code code lower gimsal

.control
set num_threads=1
save v(rf_out)
tran 0.5p 12n 2n 0.5p

* a 10 ns window holds whole periods of the ripple and of every product
linearize v(rf_out)
let tt = time - time[0]
let vr = v(rf_out)
let fusb = 41e9
let a_re = mean(vr*cos(2*pi*fusb*tt))
let a_im = mean(vr*sin(2*pi*fusb*tt))
let usb = sqrt(a_re^2+a_im^2)
let spurs = vector(6)
let n = 0
foreach fs 40.9e9 41.1e9 39.9e9 40.1e9 38.9e9 39.1e9
  let s_re = mean(vr*cos(2*pi*$fs*tt))
  let s_im = mean(vr*sin(2*pi*$fs*tt))
  let spurs[n] = 20*log10(sqrt(s_re^2+s_im^2)/usb)
  let n = n + 1
end
let worst = vecmax(spurs)
echo "spur_dbc = $&worst"
.endc
.end
