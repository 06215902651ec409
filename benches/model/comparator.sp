Model fit: residual offset of each comparator half, from a tie and a 1 mV step, phases from the logic

* SUPPLIES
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
* Four quiet periods, then a tie and a 1 mV step for each half, as the comparator bench begins.
* The emitter-follower outputs are 1 kohm sources.
vinp inp_src 0 pwl(0 0.45 60n 0.45 60.1n 0.451 70n 0.451 70.1n 0.45)
vinn inn_src 0 0.45
rinp inp_src in_p 1k
rinn inn_src in_n 1k

* LOGIC AND DEVICE UNDER TEST
xlogic vlogic 0 clk rst_n low low low low low low low low low lower busy done c0 c1 c2 c3 c4 c5
+ az_a az_b lat_a lat_b cal_ctrl_xspice
xdut vdig 0 az_a az_b lat_a lat_b in_p in_n lower comparator

.options method=gear reltol=1e-4
.tran 5p 80n 0 20p
.save v(clk) v(lat_a) v(inp_src) v(inn_src)
+ v(xdut.xhalfa.pre_p) v(xdut.xhalfa.pre_n) v(xdut.xhalfb.pre_p) v(xdut.xhalfb.pre_n)

.control
set num_threads=1
run
let half = v(clk)[0]/2
let pre_a = v(xdut.xhalfa.pre_p) - v(xdut.xhalfa.pre_n)
let pre_b = v(xdut.xhalfb.pre_p) - v(xdut.xhalfb.pre_n)

* EDGES 4 TO 7
* Edge k falls at 5.05 ns + k x 10 ns and compares the level of period k with that of period
* k - 1. For each: the half that latches (1 for a), its preamplifier output and the step.
foreach k 4 5 6 7
  let tf = 5.05e-9 + $k*10e-9
  let t_now = tf - 0.5e-9
  let t_before = t_now - 10e-9
  let t_lat = tf + 1e-9
  meas tran level_now find v(inp_src) at=$&t_now
  meas tran ref_now find v(inn_src) at=$&t_now
  meas tran level_before find v(inp_src) at=$&t_before
  meas tran ref_before find v(inn_src) at=$&t_before
  meas tran lat_now find v(lat_a) at=$&t_lat
  let step = (level_now - ref_now) - (level_before - ref_before)
  let half_a = lat_now gt half
  if half_a
    meas tran pre_now find pre_a at=$&tf
  else
    meas tran pre_now find pre_b at=$&tf
  end
  echo "result half_a_$k = $&half_a"
  echo "result pre_$k = $&pre_now"
  echo "result step_$k = $&step"
end
.endc
.end
