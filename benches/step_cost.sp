Gimsal step cost: the whole circuit over a 10 ns slice with the LO on, detector on and comparator clocked
.include $ROOT/circuits/gimsal.sp
.include $ROOT/benches/cosim/cal_ctrl_bridges.sp

* SUPPLIES AND REFERENCE
* powered up from zero charge (uic) with the LO off; the LO starts at 600 ns
vcc vcc 0 pwl(0 0 2n {vdd})
vdig vdig 0 pwl(0 0 2n {vdig})
iref vcc iref pwl(0 0 2n 100u)
rrefout vcc iref 1meg

* IF held at common mode, as during a search
vcm vcm 0 1.5
rsp vcm if_p 50
rsn vcm if_n 50

.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g 600n)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* LOGIC
* 100 MHz clock with 100 ps edges through 50 ohm; a full search starts at 585 ns
vclk clk_src 0 pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdig})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 582n 0 582.1n {vdig} 588n {vdig} 588.1n 0)
rstart start_src start 50
vlow low 0 0
xlogic vdig 0 clk rst_n start low low low low low low low low lower busy done c0 c1 c2 c3 c4 c5
+ az_a az_b lat_a lat_b cal_ctrl_xspice

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref busy az_a az_b lat_a lat_b
+ c0 c1 c2 c3 c4 c5 lower gimsal

.control
set num_threads=1
save v(rf_out) v(lower) v(busy)

* A reset would reload the logic's co-simulation with no ports, so the run stops at the start
* of the slice and resumes. The slice is the difference of the two reports.
stop when time > 600n
tran 0.5p 610n 599n 1.0137n uic
rusage trantime tranpoints traniter
delete all
resume
rusage trantime tranpoints traniter
let slice_points = length(time)
echo "slice_points = $&slice_points"
.endc
.end
