Model: calibration from reset against nulls across the whole trim range
.include model_card.sp
.include $ROOT/benches/model/bridges.sp
.include sweep.sp

* The run is a chain of slots, one null each. sweep.sp gives, for every slot, reset during its
* first 10 ns, start across the rising edge at 15 ns, and the bench current into inj that moves
* the null there, as the current on xdut.inj_a does on transistors. Variables for the loop
* below come from sweep.ngs.

* SUPPLY AND CLOCK
* 100 MHz with 100 ps edges, rising at 5 ns + k x 10 ns
vdig vdig 0 {vdig}
vclk clk_src 0 pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
rrst rst_src rst_n 50
rstart start_src start 50
vlow low 0 0

* LO off and IF at common mode, as in a search
vlo lo_p 0 0
vlon lo_n 0 0
vif if_p 0 0
vifn if_n 0 0
rload rf 0 50

xlogic vdig 0 clk rst_n start low low low low low low low low lower busy done c0 c1 c2 c3 c4 c5
+ az_a az_b lat_a lat_b cal_ctrl_model
N1 if_p if_n lo_p lo_n rf c0 c1 c2 c3 c4 c5 inj az_a az_b lat_a lat_b lower det 0 gimsal_fit

.control
pre_osdi gimsal.osdi
set num_threads=1
* ngspice drops trtol to 1 wherever XSPICE devices run; xtrtol keeps its default step control.
set xtrtol=7
set measure = $ROOT/benches/measure
source sweep.ngs
save v(clk) v(busy) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
tran 10p $&sweep_end 0 50p
let half = vecmax(v(clk))/2
set code_half = "$&half"

* EACH SLOT
* busy and done rise within their slot; the code is read 1 ns after done.
let k = 0
while k < slots
  let t_from = k*slot_length
  let t_to = t_from + slot_length
  let t_busy = -1
  let t_done = -1
  meas tran t_busy when v(busy)=$&half rise=1 from=$&t_from to=$&t_to
  meas tran t_done when v(done)=$&half rise=1 from=$&t_from to=$&t_to
  if (t_busy lt t_from) or (t_done lt t_busy)
    echo calibration: error, slot $&k has no search that ends
    quit 1
  end
  let t_code = t_done + 1e-9
  set code_time = "$&t_code"
  source $measure/code_at.ngs
  echo "result busy_$&k = $&t_busy"
  echo "result done_$&k = $&t_done"
  echo "result code_$&k = $code_read"
  let k = k + 1
end
.endc
.end
