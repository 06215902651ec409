Gimsal LO suppression over mismatch: the code a search ends on, found as the search finds it, and its neighbours
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
* Each run powers up from zero charge (uic) with the LO off, the DAC settles, and the LO starts at 610 ns.
vcc vcc 0 pwl(0 0 2n {vdd})
vdig vdig 0 pwl(0 0 2n {vdig})
iref vcc iref pwl(0 0 2n 100u)
rrefout vcc iref 1meg

* IF, 100 ohm differential, at common mode while the leakage is mapped as in a calibration
.param if_on=0
.param p_if_dbm=-12
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if*if_on} 1g 560n 0 -4.5)
vifn sn vcm sin(0 {-a_if*if_on} 1g 560n 0 -4.5)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50

* LO, 0 dBm from 50 ohm
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g 610n)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF into 50 ohm through the balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* TRIM CODE
* two's complement bits through 50 ohm: the first code until 614 ns, then the second
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
.param n0=0 n1=0 n2=0 n3=0 n4=0 n5=0
vb0 s0 0 pwl(0 {a0*vdig} 614n {a0*vdig} 614.1n {n0*vdig})
vb1 s1 0 pwl(0 {a1*vdig} 614n {a1*vdig} 614.1n {n1*vdig})
vb2 s2 0 pwl(0 {a2*vdig} 614n {a2*vdig} 614.1n {n2*vdig})
vb3 s3 0 pwl(0 {a3*vdig} 614n {a3*vdig} 614.1n {n3*vdig})
vb4 s4 0 pwl(0 {a4*vdig} 614n {a4*vdig} 614.1n {n4*vdig})
vb5 s5 0 pwl(0 {a5*vdig} 614n {a5*vdig} 614.1n {n5*vdig})
rb0 s0 c0 50
rb1 s1 c1 50
rb2 s2 c2 50
rb3 s3 c3 50
rb4 s4 c4 50
rb5 s5 c5 50

* DETECTOR
* on while the leakage is mapped, as in a calibration, and off with the comparator idle while
* the sideband is measured, as while converting
.param den=1
vden sden 0 pwl(0 0 2n {den*vdig})
rden sden det_en 50
vphase phase 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref det_en phase phase phase phase
+ c0 c1 c2 c3 c4 c5 lower gimsal

.control
set num_threads=1
set measure = $ROOT/benches/measure

* LEAKAGE MAP
* With the detector on and the IF at common mode, the code of least leakage is the code of the
* least detector level, which a noiseless search ends on or next to.
source $ROOT/benches/trim_map_codes.ngs
reset
save v(rf_out)
source $ROOT/benches/trim_map.ngs
set code_search = $code_best

* SIDEBAND AT THE END CODES
* Each code is held from the start with the IF on and the detector off. Windows 614 to 615 ns and
* 615 to 616 ns; the second is the figure, and their difference shows that it has settled.
alterparam den = 0
set worst = 100
set drift = 0
set codes = 0
foreach step -1 0 1
  let code_v = $code_search + $step
  if code_v ge -32 and code_v le 31
    set code_set = "$&code_v"
    source $measure/code_set.ngs
    alterparam if_on = 1
    reset
    save v(rf_out)
    option trtol=1
    tran 0.5p 616n 614n 1.0137n uic
    source $measure/window.ngs
    linearize v(rf_out)
    foreach half 0 1
      let first = $half*2000
      let last = first + 2000
      let tone_in = v(rf_out)[first,last]
      set tone_f = 41e9
      source $measure/tone.ngs
      set usb_amp = $tone_amp
      set tone_f = 40e9
      source $measure/tone.ngs
      let supp_$half = 20*log10($usb_amp/$tone_amp)
    end
    echo "sideband over LO at code $code_set: $&supp_1 dB (window before: $&supp_0 dB)"
    let change = abs(supp_1 - supp_0)
    let worst_v = $worst + (supp_1 - $worst)*(supp_1 lt $worst)
    let drift_v = $drift + (change - $drift)*(change gt $drift)
    let codes_v = $codes + 1
    set worst = "$&worst_v"
    set drift = "$&drift_v"
    set codes = "$&codes_v"
  end
end
if $codes lt 2
  echo yield: error, fewer than two codes measured
  quit 1
end
echo "search_code = $code_search"
let floor_v = $floor_amp*1e6
echo "quad_floor_uv = $&floor_v"
echo "window_change_db = $drift"
echo "lo_suppression_db = $worst"
.endc
.end
