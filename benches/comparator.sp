* Gimsal comparator testbench: staircase of level steps at three common modes, phases from the logic

* SUPPLIES
* The logic has its own source, so current_ua is the comparator's alone.
vvdig vdig 0 {vdig}
vvlogic vlogic 0 {vdig}

* CLOCK AND CONTROLS
* clk starts high, falls at 5 ns and every 10 ns after; the levels change at the rising edges
vclk clk_src 0 pulse({vdig} 0 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 17n 0 17.1n {vdig})
rrst rst_src rst_n 50
vlow low 0 0

* DETECTOR OUTPUT AND REPLICA
* Four quiet periods, then a tie and a 1 mV step for each half (offset and gain), then the same
* staircase of 0.4 mV to 150 mV steps at common modes of 0.45, 0.6 and 0.75 V. The emitter-follower
* outputs are 1 kohm sources.
vinp inp_src 0 pwl(0 0.45 60n 0.45 60.1n 0.451 70n 0.451 70.1n 0.45 80n 0.45 80.1n 0.452 90n 0.452 90.1n 0.45
+ 100n 0.45 100.1n 0.4504 110n 0.4504 110.1n 0.45 120n 0.45 120.1n 0.4496
+ 130n 0.4496 130.1n 0.45 140n 0.45 140.1n 0.48 150n 0.48 150.1n 0.4804 160n 0.4804 160.1n 0.48
+ 170n 0.48 170.1n 0.45 180n 0.45 180.1n 0.4504 190n 0.4504 190.1n 0.3 200n 0.3 200.1n 0.3004
+ 210n 0.3004 210.1n 0.3 220n 0.3 220.1n 0.42 230n 0.42 230.1n 0.4196 240n 0.4196 240.1n 0.45
+ 250n 0.45 250.1n 0.602 260n 0.602 260.1n 0.6 270n 0.6 270.1n 0.6004 280n 0.6004 280.1n 0.6
+ 290n 0.6 290.1n 0.5996 300n 0.5996 300.1n 0.6 310n 0.6 310.1n 0.63 320n 0.63 320.1n 0.6304
+ 330n 0.6304 330.1n 0.63 340n 0.63 340.1n 0.6 350n 0.6 350.1n 0.6004 360n 0.6004 360.1n 0.45
+ 370n 0.45 370.1n 0.4504 380n 0.4504 380.1n 0.45 390n 0.45 390.1n 0.57 400n 0.57 400.1n 0.5696
+ 410n 0.5696 410.1n 0.6 420n 0.6 420.1n 0.752 430n 0.752 430.1n 0.75 440n 0.75 440.1n 0.7504
+ 450n 0.7504 450.1n 0.75 460n 0.75 460.1n 0.7496 470n 0.7496 470.1n 0.75 480n 0.75 480.1n 0.78
+ 490n 0.78 490.1n 0.7804 500n 0.7804 500.1n 0.78 510n 0.78 510.1n 0.75 520n 0.75 520.1n 0.7504
+ 530n 0.7504 530.1n 0.6 540n 0.6 540.1n 0.6004 550n 0.6004 550.1n 0.6 560n 0.6 560.1n 0.72
+ 570n 0.72 570.1n 0.7196 580n 0.7196 580.1n 0.75)
vinn inn_src 0 pwl(0 0.45 250n 0.45 250.1n 0.6 420n 0.6 420.1n 0.75)
rinp inp_src in_p 1k
rinn inn_src in_n 1k

* LOGIC AND DEVICE UNDER TEST
xlogic vlogic 0 clk rst_n low low low low low low low low low lower busy done c0 c1 c2 c3 c4 c5
+ az_a az_b lat_a lat_b cal_ctrl_xspice
xdut vdig 0 az_a az_b lat_a lat_b in_p in_n lower comparator
.include $ROOT/benches/cosim/cal_ctrl_bridges.sp

.options method=gear reltol=1e-4
.tran 5p 592n 0 20p
.save v(lower) v(clk) v(lat_a) v(inp_src) v(inn_src) i(vvdig)
+ v(xdut.xhalfa.pre_p) v(xdut.xhalfa.pre_n) v(xdut.xhalfb.pre_p) v(xdut.xhalfb.pre_n)
+ v(xdut.xhalfa.g1_p) v(xdut.xhalfa.g1_n) v(xdut.xhalfb.g1_p) v(xdut.xhalfb.g1_n)

.control
set num_threads=1
run
let vd = v(clk)[0]
let half = vd/2
let pre_a = v(xdut.xhalfa.pre_p) - v(xdut.xhalfa.pre_n)
let pre_b = v(xdut.xhalfb.pre_p) - v(xdut.xhalfb.pre_n)
let gate_a = v(xdut.xhalfa.g1_p) - v(xdut.xhalfa.g1_n)
let gate_b = v(xdut.xhalfb.g1_p) - v(xdut.xhalfb.g1_n)

* DECISIONS
* Edge k falls at 5.05 ns + k x 10 ns and compares the level of period k with that of period k - 1.
* The expected answer is read from the sources themselves. Ties are left out of the count.
let errors = 0
let decisions = 0
let worst = 0
let k = 4
while k le 58
  let tf = 5.05e-9 + k*10e-9
  let t_now = tf - 0.5e-9
  let t_before = t_now - 10e-9
  let t_early = tf + 3e-9
  let t_late = tf + 4.85e-9
  let t_lat = tf + 1e-9
  meas tran level_now find v(inp_src) at=$&t_now
  meas tran ref_now find v(inn_src) at=$&t_now
  meas tran level_before find v(inp_src) at=$&t_before
  meas tran ref_before find v(inn_src) at=$&t_before
  meas tran out_early find v(lower) at=$&t_early
  meas tran out_late find v(lower) at=$&t_late
  meas tran lat_now find v(lat_a) at=$&t_lat
  let step = (level_now - ref_now) - (level_before - ref_before)
  let half_a = lat_now gt half
  if half_a
    meas tran pre_now find pre_a at=$&tf
  else
    meas tran pre_now find pre_b at=$&tf
  end
  if half_a
    meas tran gate_now find gate_b at=$&tf
  else
    meas tran gate_now find gate_a at=$&tf
  end
  if abs(out_early - out_late) gt 0.1*vd
    let errors = errors + 1
    echo decision $&k not settled 3 ns after its edge
  end
  if (out_late gt 0.1*vd) and (out_late lt 0.9*vd)
    let errors = errors + 1
    echo decision $&k at a mid level
  end
  if abs(step) gt 50e-6
    let decisions = decisions + 1
    let expected = step lt 0
    let got = out_late gt half
    if got ne expected
      let errors = errors + 1
      let step_mv = step*1e3
      echo wrong decision $&k for a step of $&step_mv mV
    end
  end
  * the delay is timed only where the output changes, so that the crossing exists
  let t_held = tf - 0.1e-9
  meas tran out_held find v(lower) at=$&t_held
  if (out_held gt half) ne (out_late gt half)
    meas tran t_cross when v(lower)=$&half cross=last from=$&tf to=$&t_late
    if t_cross - tf gt worst
      let worst = t_cross - tf
    end
  end

  * Halves alternate, so the latching half of an even edge is the sampling half of an odd one.
  * Ties at edges 4 and 5 and 1 mV steps at edges 6 and 7 give each half's offset and gain.
  if k eq 4
    let tie_even = pre_now
    let rest_odd = gate_now
  end
  if k eq 5
    let tie_odd = pre_now
    let rest_even = gate_now
  end
  if k eq 6
    let step_even = pre_now
  end
  if k eq 7
    let step_odd = pre_now
  end

  * the sampling half's stage-1 gate after the 30 mV steps of edges 14, 31 and 48, against its rest
  if (k eq 14) or (k eq 31) or (k eq 48)
    if k eq 31
      let residual = abs(gate_now - rest_even)
    else
      let residual = abs(gate_now - rest_odd)
    end
    if k eq 14
      let settle_worst = residual
    end
    if residual gt settle_worst
      let settle_worst = residual
    end
  end
  let k = k + 1
end

* OFFSET
* Each half's preamplifier output at its tie, referred to the input by its gain over the 1 mV step
let gain_even = (step_even - tie_even)/1e-3
let gain_odd = (tie_odd - step_odd)/1e-3
let offset_uv = 1e6*max(abs(tie_even/gain_even), abs(tie_odd/gain_odd))
let preamp_gain = min(gain_even, gain_odd)

meas tran iavg avg i(vvdig) from=40n to=590n
let current_ua = -iavg*1e6
let decision_ns = worst*1e9
let settle_uv = settle_worst*1e6
echo decisions = $&decisions
echo errors = $&errors
echo decision_ns = $&decision_ns
echo current_ua = $&current_ua
echo preamp_gain = $&preamp_gain
echo offset_uv = $&offset_uv
echo settle_uv = $&settle_uv
.endc
.end
