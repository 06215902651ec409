* Detector testbench: LO level staircase through the mixer output impedance

* LO AMPLITUDES
* Peak differential at out_p/out_n. One code moves the LO by 0.36 mV from a
* 0.3 mV residual, so a1 to a4 lie 0, 1, 2 and 4 codes from the best code.
.param a1=0.3m a2={sqrt(0.09+0.1296)*1m} a3={sqrt(0.09+4*0.1296)*1m} a4={sqrt(0.09+16*0.1296)*1m}
.param a5=3m a6=6m a7=10m a8=15m a9=20m a10=25m a11=30m a12=36m
.param lo=40e9 zmix=74 en0=0
.param ton=1n twake=16n tl=5n
.param tzero={twake+10n} tstair={tzero+tl} toff={tstair+13*tl}

* SUPPLY
* 20 mV of 100 MHz ripple for one period from twake
vcc vcc_src 0 {vdd}
brip vcc vcc_src v=(time > twake && time < twake+10n) ? 20m*sin(6.283185307e8*(time-twake)) : 0
vsense vcc vcc_det 0

* BIAS CURRENT FROM A PMOS MIRROR
iref ib_ref 0 100u
xmref ib_ref ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmout ib_src ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
vibsense ib_src ib_det 0

* ENABLE FROM THE LOGIC
ven en_src 0 pwl(0 {en0*vdig} {ton} {en0*vdig} {ton+0.1n} {vdig} {toff} {vdig} {toff+0.1n} 0)
ren en_src en 50

* MIXER OUTPUT
* Norton current into the 100 ohm loads, the quad collectors with wiring, and the RF balun.
* zmix is the differential impedance at 40 GHz with the detector on, measured first, so
* the envelope is the amplitude at out_p/out_n. Steps fall on zero crossings of the LO.
venv envelope 0 pwl(0 {a1} {tzero} {a1} {tzero+1p} 0 {tstair} 0 {tstair+1p} {a1}
+ {tstair+tl} {a1} {tstair+tl+1p} {a2} {tstair+2*tl} {a2} {tstair+2*tl+1p} {a3}
+ {tstair+3*tl} {a3} {tstair+3*tl+1p} {a4} {tstair+4*tl} {a4} {tstair+4*tl+1p} {a5}
+ {tstair+5*tl} {a5} {tstair+5*tl+1p} {a6} {tstair+6*tl} {a6} {tstair+6*tl+1p} {a7}
+ {tstair+7*tl} {a7} {tstair+7*tl+1p} {a8} {tstair+8*tl} {a8} {tstair+8*tl+1p} {a9}
+ {tstair+9*tl} {a9} {tstair+9*tl+1p} {a10} {tstair+10*tl} {a10} {tstair+10*tl+1p} {a11}
+ {tstair+11*tl} {a11} {tstair+11*tl+1p} {a12} {tstair+12*tl} {a12} {tstair+12*tl+1p} 0)
bdrive_p vcc out_p i=v(envelope)*sin(6.283185307*lo*time)/zmix
bdrive_n out_n vcc i=v(envelope)*sin(6.283185307*lo*time)/zmix
iprobe out_n out_p dc 0 ac 1
xrload_p vcc out_p 0 rppd w=10u l=3.58u b=0
xrload_n vcc out_n 0 rppd w=10u l=3.58u b=0
* 74 fF a side: the collectors of 16 quad units with wiring. The impedance at 40 GHz then
* comes within a few per cent of the whole circuit's at slow_cold.
cquad_p out_p 0 74f
cquad_n out_n 0 74f
xcrf_p out_p rf_p cap_cmim w=26u l=26u
xcrf_n out_n rf_n cap_cmim w=26u l=26u
xbalun rf_p rf_n 0 rf_out rf_balun
rrf rf_out 0 50

xdut vcc_det 0 en out_p out_n ib_det det_p det_n detector

* COMPARATOR SAMPLING CAPACITORS
* Two halves, 0.49 pF a side each, behind the auto-zero switches
xcsa_p det_p sa_p cap_cmim w=18u l=18u
xcsb_p det_p sb_p cap_cmim w=18u l=18u
xcsa_n det_n sa_n cap_cmim w=18u l=18u
xcsb_n det_n sb_n cap_cmim w=18u l=18u
rsa_p sa_p vaz 1k
rsb_p sb_p vaz 1k
rsa_n sa_n vaz 1k
rsb_n sb_n vaz 1k
vaz vaz 0 0.6

.options method=gear reltol=1e-4
.save v(det_p) v(det_n) v(out_p) v(out_n) i(vsense) i(vibsense)
.save v(xdut.sw) v(xdut.rail_d) v(xdut.ref_c) v(xdut.vb_e) v(xdut.vb) v(xdut.rail) v(xdut.helper) v(xdut.b1_p) v(xdut.b1_n) v(xdut.e1) v(xdut.t1) v(xdut.s1_p)
.save v(xdut.s1_n) v(xdut.e2) v(xdut.t2) v(xdut.s2_p) v(xdut.s2_n) v(xdut.e3) v(xdut.t3) v(xdut.s3_p) v(xdut.s3_n) v(xdut.e4) v(xdut.t4) v(xdut.s4_p)
.save v(xdut.s4_n) v(xdut.e5) v(xdut.t5) v(xdut.s5_p) v(xdut.s5_n) v(xdut.qa) v(xdut.qb) v(xdut.lower_e) v(xdut.sq_a) v(xdut.sq_b) v(xdut.col_p) v(xdut.col_n)

.control
set num_threads=1

* TIMING
* The detector wakes up at a1 and sees one ripple period. The LO is then off for one
* step, steps from a1 to a12, and is off again before the enable falls.
let ton = 1e-9
let twake = 16e-9
let tl = 5e-9
let tzero = twake + 10e-9
let tstair = tzero + tl
let toff = tstair + 13*tl
let tend = toff + 5e-9
alterparam ton = $&ton
alterparam twake = $&twake
alterparam tl = $&tl

* IMPEDANCE AT 40 GHZ WITH THE DETECTOR ON
alterparam en0 = 1
reset
op
ac lin 1 40g 40g
let zdiff = abs(v(out_p) - v(out_n))
alterparam zmix = $&zdiff
alterparam en0 = 0
reset

tran 0.5p $&tend 0 0.5p
let diff = v(det_p) - v(det_n)
let supply = i(vsense) + i(vibsense)
let lo_diff = v(out_p) - v(out_n)

* LEVELS
* levels[0] has the LO off, levels[k] amplitude a_k and levels[13] the LO off after a12,
* each averaged over the last ns of its step.
let amps = vector(13)
let amps[1] = 0.3e-3
let amps[2] = sqrt(0.09 + 0.1296)*1e-3
let amps[3] = sqrt(0.09 + 4*0.1296)*1e-3
let amps[4] = sqrt(0.09 + 16*0.1296)*1e-3
let amps[5] = 3e-3
let amps[6] = 6e-3
let amps[7] = 10e-3
let amps[8] = 15e-3
let amps[9] = 20e-3
let amps[10] = 25e-3
let amps[11] = 30e-3
let amps[12] = 36e-3
let levels = vector(14)
let failed = 0
let k = 0
while k < 14
  let wend = tstair + k*tl
  let wbegin = wend - 1e-9
  let level = -1e3
  meas tran level avg diff from=$&wbegin to=$&wend
  if level < -1e2
    let failed = 1
  end
  let levels[k] = level
  let k = k + 1
end

* STEP PER CODE, LEAST SLOPE AND MEMORY
let step = levels[2] - levels[1]
let least = 1e9
let k = 1
while k < 13
  let slope = (levels[k] - levels[k-1]) / (amps[k] - amps[k-1])
  if slope < least
    let least = slope
  end
  let k = k + 1
end
let memory = (levels[13] - levels[0])*1e3

* SETTLING
* After the 2 to 4 code step, to 0.1 mV in 30 mV of the step
let tstep = tstair + 3*tl
let tstep_end = tstep + tl
let tol = abs(levels[4] - levels[3]) * 0.1/30
let settle_error = abs(diff - levels[4])
let tsettle = -1
meas tran tsettle when settle_error=$&tol cross=last from=$&tstep to=$&tstep_end
let settle = (tsettle - tstep)*1e9

* WAKE-UP
* From the rising enable to within 0.1 mV of the a1 level reached before the ripple
let wa = twake - 1e-9
let awake = 0
meas tran awake avg diff from=$&wa to=$&twake
let wake_error = abs(diff - awake)
let twoken = -1
meas tran twoken when wake_error=1e-4 cross=last from=$&ton to=$&twake
let wake = (twoken - ton)*1e9

* SUPPLY, COMMON MODE AND RIPPLE
let ion = 0
let ioff = 0
let cm = 0
meas tran ion avg supply from=$&wa to=$&twake
meas tran ioff avg supply from=0.2e-9 to=0.9e-9
meas tran cm avg v(det_n) from=$&wa to=$&twake
let wr = twake + 1e-9
let wre = twake + 10e-9
let ripple_hi = 0
let ripple_lo = 0
meas tran ripple_hi max diff from=$&wr to=$&wre
meas tran ripple_lo min diff from=$&wr to=$&wre
let ripple = (ripple_hi - ripple_lo)/2*1e6
let lo_hi = 0
let lo_lo = 0
meas tran lo_hi max lo_diff from=$&wa to=$&twake
meas tran lo_lo min lo_diff from=$&wa to=$&twake
let lo_amp = (lo_hi - lo_lo)/2*1e3

* HEADROOM
* Every detector HBT over the whole run: off, waking, on and off again. The dummy
* units of the neutralization have their emitter on their base.
let vce = vector(36)
let vce[0] = vecmax(v(xdut.sw) - v(xdut.rail_d))
let vce[1] = vecmax(v(xdut.ref_c) - v(xdut.vb_e))
let vce[2] = vecmax(v(xdut.s1_n) - v(xdut.e1))
let vce[3] = vecmax(v(xdut.s1_p) - v(xdut.e1))
let vce[4] = vecmax(v(xdut.s1_n) - v(xdut.b1_n))
let vce[5] = vecmax(v(xdut.s1_p) - v(xdut.b1_p))
let vce[6] = vecmax(v(xdut.e1) - v(xdut.t1))
let vce[7] = vecmax(v(xdut.s2_n) - v(xdut.e2))
let vce[8] = vecmax(v(xdut.s2_p) - v(xdut.e2))
let vce[9] = vecmax(v(xdut.s2_n) - v(xdut.s1_n))
let vce[10] = vecmax(v(xdut.s2_p) - v(xdut.s1_p))
let vce[11] = vecmax(v(xdut.e2) - v(xdut.t2))
let vce[12] = vecmax(v(xdut.s3_n) - v(xdut.e3))
let vce[13] = vecmax(v(xdut.s3_p) - v(xdut.e3))
let vce[14] = vecmax(v(xdut.s3_n) - v(xdut.s2_n))
let vce[15] = vecmax(v(xdut.s3_p) - v(xdut.s2_p))
let vce[16] = vecmax(v(xdut.e3) - v(xdut.t3))
let vce[17] = vecmax(v(xdut.s4_n) - v(xdut.e4))
let vce[18] = vecmax(v(xdut.s4_p) - v(xdut.e4))
let vce[19] = vecmax(v(xdut.s4_n) - v(xdut.s3_n))
let vce[20] = vecmax(v(xdut.s4_p) - v(xdut.s3_p))
let vce[21] = vecmax(v(xdut.e4) - v(xdut.t4))
let vce[22] = vecmax(v(xdut.s5_n) - v(xdut.e5))
let vce[23] = vecmax(v(xdut.s5_p) - v(xdut.e5))
let vce[24] = vecmax(v(xdut.s5_n) - v(xdut.s4_n))
let vce[25] = vecmax(v(xdut.s5_p) - v(xdut.s4_p))
let vce[26] = vecmax(v(xdut.e5) - v(xdut.t5))
let vce[27] = vecmax(v(xdut.qa) - v(xdut.lower_e))
let vce[28] = vecmax(v(xdut.qb) - v(xdut.lower_e))
let vce[29] = vecmax(v(xdut.sq_a) - v(xdut.qa))
let vce[30] = vecmax(v(xdut.sq_b) - v(xdut.qa))
let vce[31] = vecmax(v(xdut.sq_b) - v(xdut.qb))
let vce[32] = vecmax(v(xdut.sq_a) - v(xdut.qb))
let vce[33] = vecmax(v(xdut.col_p) - v(det_p))
let vce[34] = vecmax(v(xdut.col_n) - v(det_n))
let vce[35] = vecmax(v(xdut.helper) - v(xdut.ref_c))
let vce_max = vecmax(vce)

* FIGURES
let step_uv = step*1e6
let on_ma = ion*1e3
let off_ua = ioff*1e6
let level_a1 = levels[1]*1e3
let level_a12 = levels[12]*1e3
if failed = 1
  echo "a level measurement failed"
  let step_uv = -1e6
end
echo "step_uv_per_code = $&step_uv"
echo "least_slope_v_per_v = $&least"
echo "memory_mv = $&memory"
echo "settle_ns = $&settle"
echo "wake_ns = $&wake"
echo "vce_max_v = $&vce_max"
echo "current_on_ma = $&on_ma"
echo "current_off_ua = $&off_ua"
echo "out_cm_v = $&cm"
echo "ripple_uv = $&ripple"
echo "lo_amplitude_mv = $&lo_amp"
echo "level_a1_mv = $&level_a1"
echo "level_a12_mv = $&level_a12"
.endc
.end
