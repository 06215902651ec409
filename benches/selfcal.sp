Gimsal self-calibration: bracket search with supply ripple, then the upper sideband over the LO at -12 dBm IF
.include $ROOT/circuits/gimsal.sp
.include $ROOT/benches/cosim/cal_ctrl_bridges.sp

* SUPPLIES AND REFERENCE
* The run powers up from zero charge (uic) with the LO off, the DAC settles, and the LO starts at 615 ns. The ripple
* crosses zero at every falling clock edge, where its slope is largest, so a difference between the
* instants at which the two comparator halves sample it turns into the most offset.
vcc vcc_dc 0 pwl(0 0 2n {vdd})
vripple vcc_src vcc_dc sin(0 20m 100meg 0 0 -1.8)
rvcc vcc_src vcc 0.1
vdig vdig 0 pwl(0 0 2n {vdig})
iref vcc iref pwl(0 0 2n 100u)
rrefout vcc iref 1meg

* IF
* Held at common mode through the search, then -12 dBm from 726 ns. It starts at the phase of its
* steady state behind the 2 pF coupling and 1 kohm bias, so little offset is left to decay.
.param p_if_dbm=-12
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if} 1g 726n 0 -4.5)
vifn sn vcm sin(0 {-a_if} 1g 726n 0 -4.5)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50

* LO, 0 dBm from 50 ohm
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g 615n)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF load
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* CLOCK AND CONTROLS
* 100 MHz with 100 ps edges, rising at 5 ns + k x 10 ns. Code 6 is loaded at 605 ns and the
* bracket search starts around it at 615 ns, as the LO starts.
vclk clk_src 0 pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 12n 0 12.1n {vdig})
rrst rst_src rst_n 50
vload load_src 0 pwl(0 0 602n 0 602.1n {vdig} 608n {vdig} 608.1n 0)
rload_in load_src load 50
vstart start_src 0 pwl(0 0 612n 0 612.1n {vdig} 618n {vdig} 618.1n 0)
rstart start_src start 50
vfine fine_src 0 {vdig}
rfine fine_src fine 50
* code_in: 6 (000110)
vci_low ci_low 0 0
vci_high ci_high 0 {vdig}
rci0 ci_low ci0 50
rci1 ci_high ci1 50
rci2 ci_high ci2 50
rci3 ci_low ci3 50
rci4 ci_low ci4 50
rci5 ci_low ci5 50

xlogic vdig 0 clk rst_n start fine load ci0 ci1 ci2 ci3 ci4 ci5 lower busy done c0 c1 c2 c3 c4 c5
+ az_a az_b lat_a lat_b cal_ctrl_xspice

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref busy az_a az_b lat_a lat_b
+ c0 c1 c2 c3 c4 c5 lower gimsal

.control
set num_threads=1
set measure = $ROOT/benches/measure
* ngspice drops trtol to 1 wherever XSPICE devices run. xtrtol keeps the default step control
* of the other benches, which gave selfcal the same codes and window in two thirds of the time.
set xtrtol=7
save v(rf_out) v(busy) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(ci_high)
tran 0.5p 737n 612n 1.0137n uic
source $measure/window.ngs
let half = v(ci_high)[0]/2
set code_half = "$&half"

* CYCLES
* from the edge that registers start, where busy rises, to the edge where done rises
meas tran t_busy when v(busy)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cycles = floor((t_done - t_busy)/10e-9 + 0.5)

* CODES
* the final code after the search, and the first halving's probes below and above the centre
let t_final = t_done + 1e-9
set code_time = "$&t_final"
source $measure/code_at.ngs
set code_final = $code_read
set code_time = 639.5n
source $measure/code_at.ngs
set code_low = $code_read
set code_time = 659.5n
source $measure/code_at.ngs
set code_high = $code_read
if $code_low ne 2 or $code_high ne 10
  echo selfcal: error, probes $code_low and $code_high where 2 and 10 are expected
  quit 1
end

* CODE IN EACH CYCLE
foreach cycle 0 1 2 3 4 5 6 7 8 9 10 11
  let t_cycle = t_busy + 5e-9 + $cycle*10e-9
  set code_time = "$&t_cycle"
  source $measure/code_at.ngs
  echo "code in cycle $cycle: $code_read"
end

* linearize opens a new plot, so the figures so far go to variables
set cycles = "$&cycles"

* LEAKAGE MAP
* The first halving holds codes 2 (639 to 640 ns) and 10 (659 to 660 ns), whose leakage fixes the
* line L0 + c S as the search itself sees it: detector on, IF at common mode, the same ripple phase.
linearize v(rf_out)
set tone_f = 40e9
let tone_in = v(rf_out)[54000,56000]
source $measure/tone.ngs
set map_re = $tone_re
set map_im = $tone_im
let tone_in = v(rf_out)[94000,96000]
source $measure/tone.ngs
let sr = ($tone_re - $map_re)/8
let si = ($tone_im - $map_im)/8
let l2r = $map_re
let l2i = $map_im
let c_best = 2 - (l2r*sr + l2i*si)/(sr^2 + si^2)
let code_best = floor(c_best + 0.5)
let code_error = abs($code_final - code_best)
let bracket_offset = 6 - c_best

* TRIMMED WINDOW
* 736 to 737 ns, 10 ns after the IF starts
let tone_in = v(rf_out)[248000,250000]
set tone_f = 41e9
source $measure/tone.ngs
set usb = $tone_amp
set tone_f = 40e9
source $measure/tone.ngs
let supp = 20*log10($usb/$tone_amp)

echo "cycles = $cycles"
echo "final_code = $code_final"
echo "best_code = $&code_best"
echo "bracket_offset_codes = $&bracket_offset"
echo "code_error = $&code_error"
echo "lo_suppression_db = $&supp"
.endc
.end
