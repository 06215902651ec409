Gimsal LO suppression: leakage against trim code, best code, quadrature floor and the trimmed sideband ratio
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref vcc iref 100u
rrefout vcc iref 1meg

* IF, 100 ohm differential, at common mode while the leakage is mapped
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
vlo los 0 sin(0 {a_lo} 40g)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF into 50 ohm through the balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* TRIM CODE
* two's complement bits, held static through 50 ohm
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
vb0 s0 0 {b0*vdig}
vb1 s1 0 {b1*vdig}
vb2 s2 0 {b2*vdig}
vb3 s3 0 {b3*vdig}
vb4 s4 0 {b4*vdig}
vb5 s5 0 {b5*vdig}
rb0 s0 c0 50
rb1 s1 c1 50
rb2 s2 c2 50
rb3 s3 c3 50
rb4 s4 c4 50
rb5 s5 c5 50

* detector off and reset released, as while converting
vclk clk 0 0
vrst rst_n 0 {vdig}
vden det_en 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref clk rst_n det_en c0 c1 c2 c3 c4 c5 lower gimsal

.control
set num_threads=1
save v(rf_out)

* LEAKAGE PHASOR AT THREE CODES
* The DAC adds leakage in proportion to its code, so three codes fix the line L0 + c S.
foreach code -16 0 16
  let t = $code + 64*($code lt 0)
  let k = 0
  while k < 6
    let bit = floor(t/2^k) - 2*floor(t/2^(k+1))
    alterparam b$&k = $&bit
    let k = k + 1
  end
  alterparam if_on = 0
  reset
  tran 0.5p 1n 0.5n 0.5p
  linearize v(rf_out)
  let tt = time - time[0]
  let lre = mean(v(rf_out)*cos(2*pi*40e9*tt))*2
  let lim = mean(v(rf_out)*sin(2*pi*40e9*tt))*2
  set lre_{$code} = $&lre
  set lim_{$code} = $&lim
end

* BEST CODE AND FLOOR
let l0r = $lre_0
let l0i = $lim_0
let sr = ($lre_16 - $lre_-16)/32
let si = ($lim_16 - $lim_-16)/32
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

* TRIMMED RUN AT -12 dBM IF
let t = code_best + 64*(code_best lt 0)
let k = 0
while k < 6
  let bit = floor(t/2^k) - 2*floor(t/2^(k+1))
  alterparam b$&k = $&bit
  let k = k + 1
end
alterparam if_on = 1
reset
tran 0.5p 2n 1n 0.5p
linearize v(rf_out)
let tt = time - time[0]
let ur = mean(v(rf_out)*cos(2*pi*41e9*tt))*2
let ui = mean(v(rf_out)*sin(2*pi*41e9*tt))*2
let lr = mean(v(rf_out)*cos(2*pi*40e9*tt))*2
let li = mean(v(rf_out)*sin(2*pi*40e9*tt))*2
let usb = sqrt(ur^2 + ui^2)
let lo_trim = sqrt(lr^2 + li^2)
let supp = 20*log10(usb/lo_trim)
let untrim = 20*log10(usb/untrim_amp)
let floor_db = 20*log10(usb/floor_amp)
echo "best_code = $&code_best"
let lsb_uv = lsb_amp*1e6
echo "leak_per_code_uv = $&lsb_uv"
echo "quad_floor_db = $&floor_db"
echo "untrimmed_db = $&untrim"
echo "lo_suppression_db = $&supp"
.endc
.end
