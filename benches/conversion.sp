Gimsal conversion gain and DC power at -20 dBm IF and 0 dBm LO
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref vcc iref 100u
rrefout vcc iref 1meg

* IF, 100 ohm differential, held at common mode by the source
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

* RF into 50 ohm through the balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* LOGIC SIDE IDLE
* code 0, reset released and detector off, as after a calibration has ended
vclk clk 0 0
vrst rst_n 0 {vdig}
vden det_en 0 0
vcode code 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref clk rst_n det_en code code code code code code lower gimsal

.control
set num_threads=1
save v(rf_out) i(vcc) v(vcc)
tran 0.5p 3n 2n 0.5p

* one IF period holds exact bins of 1, 39, 40 and 41 GHz
linearize v(rf_out) i(vcc) v(vcc)
let tt = time - time[0]
let vr = v(rf_out)
let usb_re = mean(vr*cos(2*pi*41e9*tt))*2
let usb_im = mean(vr*sin(2*pi*41e9*tt))*2
let usb_dbm = 10*log10((usb_re^2+usb_im^2)/100/1e-3)
let gain = usb_dbm + 20
let power = -mean(i(vcc)*v(vcc))*1e3
echo "gain_db = $&gain"
echo "usb_dbm = $&usb_dbm"
echo "power_mw = $&power"
.endc
.end
