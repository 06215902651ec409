Gimsal trim DAC into the mixer core: every code, settling, temperature share, supply ripple and power-up

* SUPPLIES
* vcc carries 20 mV for the ripple transfer of the ac analysis only. Every supply and
* reference has a flat PWL that the power-up case turns into a ramp from zero.
vvcc vcc 0 dc {vdd} ac 0.02 pwl(0 {vdd} 10n {vdd})
vvdig vdig 0 dc {vdig} pwl(0 {vdig} 10n {vdig})
vsvcc vcc vcc_dac 0

* IB_DAC
* A copy of the bias generator's PMOS mirror on a 100 uA bench reference
iref pref 0 dc 100u pwl(0 100u 10n 100u)
xmpref pref pref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpdac ib_dac pref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u

* CORE BIAS
* Replicas of one tail device and one gm unit on bench currents, as the bias generator sets them
itref vcc tref dc 1m pwl(0 1m 10n 1m)
xqtref tref tref tref_e 0 npn13G2 Nx=2
xrtref tref_e 0 0 rppd w=4u l=1.27u b=0
rtail tref vb_tail 100
xcbt vb_tail 0 cap_cmim w=20u l=20u

igref vcc gref dc 0.5m pwl(0 0.5m 10n 0.5m)
xqgref gref gref gref_e 0 npn13G2 Nx=1
rgref gref_e 0 1.6k
rgm gref vb_gm 100
xcbg vb_gm 0 cap_cmim w=20u l=20u

* The quad bases sit at 0.4 vcc + 1.28 V and follow the ripple with 0.4 of it.
vquad quad_ref 0 dc 2.1333 pwl(0 2.1333 10n 2.1333)
rquad_top vcc vb_quad 300
rquad_bottom quad_ref vb_quad 200
xcbq vb_quad 0 cap_cmim w=20u l=20u

* MIXER CORE
* IF held at common mode and LO off, both through their coupling capacitors into 50 ohm
xcifp if_p ifs_p cap_cmim w=36.5u l=36.5u
xcifn if_n ifs_n cap_cmim w=36.5u l=36.5u
rifp ifs_p 0 50
rifn ifs_n 0 50
xclop lo_p los_p cap_cmim w=26u l=26u
xclon lo_n los_n cap_cmim w=26u l=26u
rlop los_p 0 50
rlon los_n 0 50
xcore vcc 0 if_p if_n lo_p lo_n out_p out_n core_a core_b vb_tail vb_gm vb_quad mixer_core

* The DAC's currents are read through these, positive into the DAC.
vsa core_a inj_a 0
vsb core_b inj_b 0
cw_inja inj_a 0 15f
cw_injb inj_b 0 15f

* CODE
* A 6-bit count from code 12, one code each 10 ns: 12 to 31, 31 to -32 (full scale),
* -1 to 0 (every bit flips), 23 to 24, and back to 12 at 640 ns.
vc0 c0_src 0 pulse(0 {vdig} 10n 100p 100p 9.9n 20n)
vc1 c1_src 0 pulse(0 {vdig} 20n 100p 100p 19.9n 40n)
vc2 c2_src 0 pulse({vdig} 0 40n 100p 100p 39.9n 80n)
vc3 c3_src 0 pulse({vdig} 0 40n 100p 100p 79.9n 160n)
vc4 c4_src 0 pulse(0 {vdig} 40n 100p 100p 159.9n 320n)
vc5 c5_src 0 pulse(0 {vdig} 200n 100p 100p 319.9n 640n)
rc0 c0_src c0 50
rc1 c1_src c1 50
rc2 c2_src c2 50
rc3 c3_src c3 50
rc4 c4_src c4 50
rc5 c5_src c5 50

xdut vcc_dac vdig 0 ib_dac c0 c1 c2 c3 c4 c5 inj_a inj_b trim_dac

.options method=gear reltol=1e-4

.control
set num_threads=1

* OPERATING POINT AT CODE 12
op
let vce_q1 = v(ib_dac) - v(xdut.q1_e)
let vce_q2 = v(xdut.q2_c) - v(xdut.q2_e)
let vce_rail = v(xdut.rail) - v(xdut.rail_mid)
let vce_all = vector(4)
let vce_all[0] = vce_q1
let vce_all[1] = vce_q2
let vce_all[2] = vce_rail
let vce_all[3] = v(xdut.rail_mid)
let vce_max = vecmax(vce_all)
set vce_max_v = "$&vce_max"
let idc = i(vsa) - i(vsb)
set idc = "$&idc"
let vdd_op = v(vcc)
let vdig_op = v(vdig)
let vquad_op = v(quad_ref)
set vdd_op = "$&vdd_op"
set vdig_op = "$&vdig_op"
set vquad_op = "$&vquad_op"

* SUPPLY RIPPLE
* Change of the differential current for 20 mV at 100 MHz on vcc, relative to its value
ac lin 1 100meg 100meg
let ripple = 100*mag(i(vsa) - i(vsb))/abs($idc)
set ripple_pct = "$&ripple"

* CODE SWEEP
save i(vsa) i(vsb) i(vsvcc) i(vvdig)
tran 20p 650n
let period = 10n
let idiff = i(vsa) - i(vsb)
let isum = i(vsa) + i(vsb)
let index = vector(length(time))
let level = vector(64)
let total = vector(64)
let final = vector(65)

* level of every code, 0.2 ns before its interval ends
let step = 0
while step lt 65
  let tend = (step + 1)*period - 0.2n
  let k = vecmax((time le tend)*index)
  let final[step] = idiff[k]
  if step lt 64
    let count = step + 12
    if count gt 63
      let count = count - 64
    end
    let n = count + 32
    if n gt 63
      let n = n - 64
    end
    let level[n] = idiff[k]
    let total[n] = isum[k]
  end
  let step = step + 1
end

let lsb = (level[63] - level[0])/63
let steps = level[1,63] - level[0,62]
let dnl = vecmax(abs(steps/lsb - 1))
let code = vector(64)
let inl = vecmax(abs(level - level[0] - lsb*code))/lsb
let common = vecmax(total) - vecmin(total)

* settling to half an LSB, and the residual 5 ns after each code edge in uA and as a part of its step
let worst_settle = 0
let worst_residual = 0
let worst_relative = 0
let step = 1
while step lt 65
  let tedge = step*period
  let tend = (step + 1)*period - 0.2n
  let window = (time ge tedge)*(time le tend)
  let deviation = abs(idiff - final[step])
  let outside = window*(deviation gt lsb/2)
  let tlast = vecmax(outside*time)
  if tlast - tedge gt worst_settle
    let worst_settle = tlast - tedge
  end
  let k = vecmax((time le tedge + 5n)*index)
  let residual = deviation[k]
  if residual gt worst_residual
    let worst_residual = residual
  end
  let relative = residual/abs(final[step] - final[step - 1])
  if relative gt worst_relative
    let worst_relative = relative
  end
  let step = step + 1
end

* time constant of the full-scale step at 200 ns, from the last crossings of 50 % and 10 %
let tedge = 200n
let window = (time ge tedge)*(time le 210n)
let fraction = abs(idiff - final[20])/abs(final[20] - final[19])
let t50 = vecmax(window*(fraction gt 0.5)*time)
let t10 = vecmax(window*(fraction gt 0.1)*time)
let tau = (t10 - t50)/ln(5)
if t50 le tedge
  let tau = 0
end

meas tran ivcc avg i(vsvcc) from=10n to=650n
meas tran ivdig avg i(vvdig) from=10n to=650n

let lsb_ua = lsb*1e6
let dnl_lsb = dnl
let inl_lsb = inl
let common_ua_change = common*1e6
let settle_ns = worst_settle*1e9
let residual_5ns_ua = worst_residual*1e6
let residual_5ns_pct = worst_relative*100
let tau_ns = tau*1e9
let zero_code_ua = level[32]*1e6
let vcc_ua = ivcc*1e6
let vdig_ua = abs(ivdig)*1e6
echo lsb_ua = $&lsb_ua
echo dnl_lsb = $&dnl_lsb
echo inl_lsb = $&inl_lsb
echo common_ua_change = $&common_ua_change
echo settle_ns = $&settle_ns
echo residual_5ns_ua = $&residual_5ns_ua
echo residual_5ns_pct = $&residual_5ns_pct
if tau gt 0
  echo tau_ns = $&tau_ns
else
  echo tau_ns = failed
end
echo zero_code_ua = $&zero_code_ua
echo vcc_ua = $&vcc_ua
echo vdig_ua = $&vdig_ua
echo ripple_pct = $ripple_pct
echo vce_max_v = $vce_max_v

* POWER-UP
* Supplies, references and ib_dac ramp from zero in 10 ns with code 12 held. The figure is the
* time from the end of the ramp until the differential current stays within 0.1 LSB of its
* operating point at code 12.
set lsb_value = "$&lsb"
alter @vvcc[pwl] = [ 0 0 10n $vdd_op ]
alter @vvdig[pwl] = [ 0 0 10n $vdig_op ]
alter @vquad[pwl] = [ 0 0 10n $vquad_op ]
alter @iref[pwl] = [ 0 0 10n 100u ]
alter @itref[pwl] = [ 0 0 10n 1m ]
alter @igref[pwl] = [ 0 0 10n 0.5m ]
alter @vc0[pulse] = [ 0 0 0 10n 10n 1 2 ]
alter @vc1[pulse] = [ 0 0 0 10n 10n 1 2 ]
alter @vc2[pulse] = [ 0 $vdig_op 0 10n 10n 1 2 ]
alter @vc3[pulse] = [ 0 $vdig_op 0 10n 10n 1 2 ]
alter @vc4[pulse] = [ 0 0 0 10n 10n 1 2 ]
alter @vc5[pulse] = [ 0 0 0 10n 10n 1 2 ]
tran 0.5n 1u uic
let ramp_end = 10n
let idiff = i(vsa) - i(vsb)
let outside = (time ge ramp_end)*(abs(idiff - $idc) gt 0.1*$lsb_value)
let tlast = vecmax(outside*time)
let powerup_settle_ns = (tlast - ramp_end)*1e9
if tlast lt ramp_end
  let powerup_settle_ns = 0
end
let settled_at_end = outside[length(time) - 1] eq 0

if settled_at_end
  echo powerup_settle_ns = $&powerup_settle_ns
else
  echo powerup_settle_ns = failed
end
.endc
.end
