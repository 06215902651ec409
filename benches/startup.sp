Gimsal from power-up: supply ramp, reset, full search against an offset null, then the upper sideband over the LO
.include $ROOT/circuits/gimsal.sp
.include $ROOT/benches/cosim/cal_ctrl_bridges.sp

* SUPPLIES AND REFERENCE
* The run powers up from zero charge (uic) with the LO off, the DAC settles, the LO starts at 605 ns,
* and reset is released at 610 ns.
vcc vcc 0 pwl(0 0 2n {vdd})
vdig vdig 0 pwl(0 0 2n {vdig})
iref vcc iref pwl(0 0 2n 100u)
rrefout vcc iref 1meg

* IF
* Held at common mode through the search, then -12 dBm from 786 ns. It starts at the phase of its
* steady state behind the 2 pF coupling and 1 kohm bias, so little offset is left to decay.
.param p_if_dbm=-12
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if} 1g 786n 0 -4.5)
vifn sn vcm sin(0 {-a_if} 1g 786n 0 -4.5)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50

* LO, 0 dBm from 50 ohm
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g 605n)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF load
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* OFFSET
* 10 kohm from one side of the transconductor draws about 170 uA, some 20 codes, so the null lies
* far from code 0 where the search starts, and a dead detector or comparator fails the run.
roffset xdut.xrf.inj_a 0 10k

* CLOCK AND CONTROLS
* 100 MHz with 100 ps edges, rising at 5 ns + k x 10 ns; a full search starts at 615 ns
vclk clk_src 0 pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 610n 0 610.1n {vdig})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 612n 0 612.1n {vdig} 618n {vdig} 618.1n 0)
rstart start_src start 50
vlow low 0 0

xlogic vdig 0 clk rst_n start low low low low low low low low lower busy done c0 c1 c2 c3 c4 c5
+ az_a az_b lat_a lat_b cal_ctrl_xspice

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref busy az_a az_b lat_a lat_b
+ c0 c1 c2 c3 c4 c5 lower gimsal

.control
set num_threads=1
set measure = $ROOT/benches/measure
* ngspice drops trtol to 1 wherever XSPICE devices run. xtrtol keeps the default step control
* of the other benches, which gave selfcal the same codes and window in two thirds of the time.
set xtrtol=7
save v(rf_out) v(busy) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(clk)
tran 0.5p 797n 612n 1.0137n uic
source $measure/window.ngs
let half = vecmax(v(clk))/2

* CYCLES
meas tran t_busy when v(busy)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cycles = floor((t_done - t_busy)/10e-9 + 0.5)

* FINAL CODE
let t_final = t_done + 1e-9
set code_half = "$&half"
set code_time = "$&t_final"
source $measure/code_at.ngs
set code_final = $code_read

* linearize opens a new plot, so the figures so far go to variables
set cycles = "$&cycles"

* TRIMMED WINDOW
* 796 to 797 ns, 10 ns after the IF starts
linearize v(rf_out)
let tone_in = v(rf_out)[368000,370000]
set tone_f = 41e9
source $measure/tone.ngs
set usb = $tone_amp
set tone_f = 40e9
source $measure/tone.ngs
let supp = 20*log10($usb/$tone_amp)

echo "cycles = $cycles"
echo "final_code = $code_final"
echo "lo_suppression_db = $&supp"
.endc
.end
