Mixer core alone: LO feedthrough referred to the IF input, and conversion gain at -20 dBm IF
.include $ROOT/circuits/lo_balun.sp
.include $ROOT/circuits/rf_balun.sp

* SUPPLY
vcc vcc 0 {vdd}

* BIAS
* Replicas of one tail device and one gm unit on bench currents set what bias_gen
* sets: 1 mA a tail device and the gm emitters near 0.8 V at every corner.
itref vcc tref 1m
xqtref tref tref tref_e 0 npn13G2 Nx=2
xrtref tref_e 0 0 rppd w=4u l=1.27u b=0
rtail tref vb_tail 100
xcbt vb_tail 0 cap_cmim w=20u l=20u

igref vcc gref 0.5m
xqgref gref gref gref_e 0 npn13G2 Nx=1
rgref gref_e 0 1.6k
rgm gref vb_gm 100
xcbg vb_gm 0 cap_cmim w=20u l=20u

* quad bases at 2.48 V from 3.0 V and 2.71 V from 3.6 V, as bias_gen sets them
vquad quad 0 {0.39*vdd + 1.31}
rquad quad vb_quad 100
xcbq vb_quad 0 cap_cmim w=20u l=20u

* OFFSET TEST
* A current into if_p moves the gm base by offset_ua times 1 kohm, a known input offset.
.param offset_ua=0
ioff 0 if_p {offset_ua*1e-6}

* IF
* 100 ohm differential around 1.5 V, coupled by the 2 pF of the top level
.param if_on=1
.param p_if_dbm=-20
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if*if_on} 1g)
vifn sn vcm sin(0 {-a_if*if_on} 1g)
vcm vcm 0 1.5
rsp sp cp 50
rsn sn cn 50
xcifp cp if_p cap_cmim w=36.5u l=36.5u
xcifn cn if_n cap_cmim w=36.5u l=36.5u

* LO
* 0 dBm from 50 ohm through the balun and the 1 pF coupling of the top level
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g)
rlo los lo_in 50
xlob lo_in 0 lb_p lb_n lo_balun
xclop lb_p lo_p cap_cmim w=26u l=26u
xclon lb_n lo_n cap_cmim w=26u l=26u

* RF
xcrfp out_p rf_p cap_cmim w=26u l=26u
xcrfn out_n rf_n cap_cmim w=26u l=26u
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* inj_a and inj_b see only the core here, as with the trim DAC's switches open
xdut vcc 0 if_p if_n lo_p lo_n out_p out_n inj_a inj_b vb_tail vb_gm vb_quad mixer_core

.control
set num_threads=1
save v(rf_out) v(if_p) v(if_n)

* LO FEEDTHROUGH, IF AT COMMON MODE
alterparam if_on = 0
reset
tran 0.5p 3n 2n 0.5p
linearize v(rf_out)
let tt = time - time[0]
let lo_re = mean(v(rf_out)*cos(2*pi*40e9*tt))*2
let lo_im = mean(v(rf_out)*sin(2*pi*40e9*tt))*2
let lo_amp = sqrt(lo_re^2 + lo_im^2)
set lo_amp = $&lo_amp

* UPPER SIDEBAND AND IF AT THE GM BASES
alterparam if_on = 1
reset
tran 0.5p 3n 2n 0.5p
linearize v(rf_out) v(if_p) v(if_n)
let tt = time - time[0]
let usb_re = mean(v(rf_out)*cos(2*pi*41e9*tt))*2
let usb_im = mean(v(rf_out)*sin(2*pi*41e9*tt))*2
let usb_amp = sqrt(usb_re^2 + usb_im^2)
let vin = v(if_p) - v(if_n)
let if_re = mean(vin*cos(2*pi*1e9*tt))*2
let if_im = mean(vin*sin(2*pi*1e9*tt))*2
let if_amp = sqrt(if_re^2 + if_im^2)

* An input offset V leaks LO at 2 V / V_IF of the sideband, so V = V_IF LO / (2 USB).
let offset_uv = 1e6*if_amp*$lo_amp/(2*usb_amp)
let lo_dbm = 10*log10($lo_amp^2/100/1e-3)
let gain = 10*log10(usb_amp^2/100/1e-3) + 20
echo "lo_offset_uv = $&offset_uv"
echo "lo_dbm = $&lo_dbm"
echo "gain_db = $&gain"
.endc
.end
