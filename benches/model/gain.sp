Model: conversion gain and compression of the Verilog-A model, USB at 41 GHz into 50 ohm
.include model_card.sp

* IF, 100 ohm differential, its power stepped below
.param p_if_dbm=-20
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp 0 sin(0 {a_if} 1g)
vifn sn 0 sin(0 {-a_if} 1g)
rsp sp if_p 50
rsn sn if_n 50

* LO at the quad bases, at the amplitude that 0 dBm gave in the core's run
vlo lo_p 0 sin(0 {a_lo_fit} 40g)
vlon lo_n 0 0

rload rf 0 50

* LOGIC SIDE IDLE
* code 0, no bench current, comparator phases low
vcode code 0 0
vinj inj 0 0
N1 if_p if_n lo_p lo_n rf code code code code code code inj code code code code lower det 0 gimsal_fit

.control
pre_osdi gimsal.osdi
set num_threads=1
set measure = $ROOT/benches/measure
save v(rf)
let k = 0
foreach p_if -30 -25 -20 -16 -12 -10 -8 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 8 10
  alterparam p_if_dbm = $p_if
  reset
  tran 0.25p 2n 1n 0.25p
  source $measure/window.ngs
  linearize v(rf)
  let tone_in = v(rf)
  set tone_f = 41e9
  source $measure/tone.ngs
  let usb_dbm = 10*log10($tone_amp^2/100/1e-3)
  echo "result if_dbm_$&k = $p_if"
  echo "result usb_dbm_$&k = $&usb_dbm"
  let k = k + 1
end
.endc
.end
