Gimsal bias start-up: tail current after supplies and reference ramp from zero, LO off
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
* Every case starts from zero charge (uic). iref keeps its source's 1 Mohm.
.param t_ramp=10n t_late=1p
vcc vcc 0 pwl(0 0 {t_ramp} {vdd})
vdig vdig 0 pwl(0 0 {t_ramp} {vdig})
iref vcc iref pwl(0 0 {t_late} 0 {t_late+t_ramp} 100u)
rrefout vcc iref 1meg

* IF AT COMMON MODE, LO OFF
vcm vcm 0 1.5
rsp vcm if_p 50
rsn vcm if_n 50
rlo lo_in 0 50
xlob lo_in 0 lo_p lo_n lo_balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* LOGIC IDLE
* The LO path alone (gimsal_rf): the idle comparator runs from vdig, has no HBT and does not
* reach the RF port or vcc.
vden det_en 0 0
vcode code 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref det_en code code code code code code det_p det_n
+ gimsal_rf

.control
set num_threads=1
set measure = $ROOT/benches/measure

* TAIL PROBES
* The tail current is the sum of the collector currents on the core's tail node, whatever
* the extractor named the devices.
listing expand > listing.txt
shell 'tclsh $ROOT/benches/measure/collector_probes.tcl listing.txt xdut.xcore.tail itail save > tail_save.ngs'
shell 'tclsh $ROOT/benches/measure/collector_probes.tcl listing.txt xdut.xcore.tail itail sum > tail_sum.ngs'

* CASES
* 10 ns ramp, 100 us ramp, and iref arriving 1 us after a 10 ns supply ramp
foreach case 1 2 3
  if $case eq 1
    alterparam t_ramp = 10n
    alterparam t_late = 1p
    set t_end = 10.001e-9
  end
  if $case eq 2
    alterparam t_ramp = 100u
    alterparam t_late = 1p
    set t_end = 100.000001e-6
  end
  if $case eq 3
    alterparam t_ramp = 10n
    alterparam t_late = 1u
    set t_end = 1.01e-6
  end
  reset
  source tail_save.ngs
  save $itail_probes
  let t_stop = $t_end + 3e-6
  let t_step = t_stop / 10000
  tran $&t_step $&t_stop 0 $&t_step uic
  source tail_sum.ngs
  source $measure/settle.ngs
  set tail_$case = $final_ma
  set settle_$case = $settle_ns
  echo case $case: tail $final_ma mA, settled $settle_ns ns after the ramp
end

* WORST CASE
* A tail below 90 % of the 10 mA that 100 uA of iref sets gives no figure, so the row fails.
compose tails values $tail_1 $tail_2 $tail_3
compose settles values $settle_1 $settle_2 $settle_3
let tail_min = vecmin(tails)
let settle_worst = vecmax(settles)
echo "tail_min_ma = $&tail_min"
if tail_min ge 9
  echo "settle_ns = $&settle_worst"
else
  echo tail current below 90 % of its design value, so no start-up figure
end
.endc
.end
