Model fit: detector level against LO amplitude at out_p/out_n, and its step response

* SUPPLY AND BIAS CURRENT
* The detector's current comes from a PMOS mirror on a bench reference, as in the detector bench.
vcc vcc 0 {vdd}
iref ib_ref 0 100u
xmref ib_ref ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmout ib_det ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
ven en 0 {vdig}

* LO AMPLITUDES
* Peak differential at out_p/out_n, from no LO up to 36 mV. The step from 0 to 0.3 mV at 1 ns
* gives the poles, so it lasts 4 ns; every other level lasts 2 ns. Steps fall on zero crossings.
.param lo=40e9 zmix=74
venv envelope 0 pwl(0 0 1n 0 1.001n 0.3m 5n 0.3m 5.001n 0.45m 7n 0.45m 7.001n 0.6m 9n 0.6m
+ 9.001n 0.9m 11n 0.9m 11.001n 1.5m 13n 1.5m 13.001n 3m 15n 3m 15.001n 6m 17n 6m 17.001n 12m
+ 19n 12m 19.001n 24m 21n 24m 21.001n 36m 23n 36m)

* MIXER OUTPUT
* Norton current into the loads, the quad collectors and the RF balun, as in the detector bench.
* zmix is the differential impedance at 40 GHz with the detector on, measured first.
bdrive_p vcc out_p i=v(envelope)*sin(6.283185307*lo*time)/zmix
bdrive_n out_n vcc i=v(envelope)*sin(6.283185307*lo*time)/zmix
iprobe out_n out_p dc 0 ac 1
xrload_p vcc out_p 0 rppd w=10u l=3.58u b=0
xrload_n vcc out_n 0 rppd w=10u l=3.58u b=0
cquad_p out_p 0 37f
cquad_n out_n 0 37f
xcrf_p out_p rf_p cap_cmim w=26u l=26u
xcrf_n out_n rf_n cap_cmim w=26u l=26u
xbalun rf_p rf_n 0 rf_out rf_balun
rrf rf_out 0 50

xdut vcc 0 en out_p out_n ib_det det_p det_n detector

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
.save v(det_p) v(det_n) v(out_p) v(out_n)

.control
set num_threads=1

* IMPEDANCE AT 40 GHZ
op
ac lin 1 40g 40g
let zdiff = abs(v(out_p) - v(out_n))
alterparam zmix = $&zdiff
reset

tran 5p 23n 0 1p
let diff = v(det_p) - v(det_n)

* LEVELS
* averaged over the last 0.4 ns of each step
let amplitude = vector(11)
let amplitude[1] = 0.3e-3
let amplitude[2] = 0.45e-3
let amplitude[3] = 0.6e-3
let amplitude[4] = 0.9e-3
let amplitude[5] = 1.5e-3
let amplitude[6] = 3e-3
let amplitude[7] = 6e-3
let amplitude[8] = 12e-3
let amplitude[9] = 24e-3
let amplitude[10] = 36e-3
let ends = vector(11)
let ends[0] = 1e-9
let ends[1] = 5e-9
let k = 2
while k < 11
  let ends[k] = 5e-9 + (k - 1)*2e-9
  let k = k + 1
end
let k = 0
while k < 11
  let wend = ends[k]
  let wbegin = wend - 0.4e-9
  let level = -1e3
  meas tran level avg diff from=$&wbegin to=$&wend
  if level < -1e2
    echo detector: error, no level $&k
    quit 1
  end
  let a = amplitude[k]
  echo "result amplitude_$&k = $&a"
  echo "result level_$&k = $&level"
  let k = k + 1
end

* STEP RESPONSE
* 0 to 0.3 mV at 1 ns, on a 5 ps grid
linearize diff
wrdata detector_step.txt diff
echo "result step_at = 1e-9"
echo "result step_end = 5e-9"
.endc
.end
