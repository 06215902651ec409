Gimsal step cost: the whole circuit over a 10 ns slice at 0.5 ps, detector and comparator running
.include $ROOT/circuits/gimsal.sp

vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref vcc iref 100u
rrefout vcc iref 1meg

* IF held at common mode, as during a search
vcm vcm 0 1.5
rsp vcm if_p 50
rsn vcm if_n 50

.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* 100 MHz clock with 100 ps edges through 50 ohm, detector on
vclk clk_src 0 pulse(0 {vdig} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_n 0 {vdig}
vden det_en 0 {vdig}
vcode code 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref clk rst_n det_en code code code code code code lower gimsal

.control
set num_threads=1
save v(rf_out) v(lower)
tran 0.5p 10n 0 0.5p
let steps = length(time)
echo "steps = $&steps"
rusage time
.endc
.end
