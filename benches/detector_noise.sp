* Detector noise: preamplifier noise near 40 GHz, output noise in the filter band, and the noise of one comparison at the null

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
iref ib_ref 0 100u
xmref ib_ref ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmout ib_det ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
ven en 0 {vdig}

* MIXER OUTPUT
* The same network as the detector testbench, but noiseless. The mixer's own output noise is
* added by hand below from its density, so the analyses give the detector's share.
.param zmix=85 lo=40e9
venv envelope 0 pwl(0 0.3m 6n 0.3m 6.001n {sqrt(0.09+0.1296)*1m})
bdrive_p vcc out_p i=v(envelope)*sin(6.283185307*lo*time)/zmix
bdrive_n out_n vcc i=v(envelope)*sin(6.283185307*lo*time)/zmix
iprobe out_n out_p dc 0 ac 1
rload_p vcc out_p 100 noisy=0
rload_n vcc out_n 100 noisy=0
cquad_p out_p 0 74f
cquad_n out_n 0 74f
xcrf_p out_p rf_p cap_cmim w=26u l=26u
xcrf_n out_n rf_n cap_cmim w=26u l=26u
lpri rf_p pri_r 350p
rpri pri_r rf_n {6.2832*41e9*350p/15} noisy=0
lsec rf_out sec_r 180p
rsec sec_r 0 {6.2832*41e9*180p/15} noisy=0
kbal lpri lsec 0.8
rrf rf_out 0 50 noisy=0
* DC path for the primary, which the coupling capacitors leave floating
rfloat rf_n 0 1meg noisy=0

xdut vcc 0 en out_p out_n ib_det det_p det_n detector

* COMPARATOR SAMPLING CAPACITORS
* Two halves of 0.49 pF a side behind their auto-zero switches
xcsa_p det_p sa_p cap_cmim w=18u l=18u
xcsb_p det_p sb_p cap_cmim w=18u l=18u
xcsa_n det_n sa_n cap_cmim w=18u l=18u
xcsb_n det_n sb_n cap_cmim w=18u l=18u
rsa_p sa_p vaz 1k noisy=0
rsb_p sb_p vaz 1k noisy=0
rsa_n sa_n vaz 1k noisy=0
rsb_n sb_n vaz 1k noisy=0
vaz vaz 0 0.6

.options method=gear reltol=1e-4

.control
set num_threads=1

* INPUTS OF THE BUDGET
* Mixer output noise at out_p/out_n, sampling capacitor of one half, one code (S) and the
* residual quadrature leakage. kT/C is taken at 85 C, the binding corner, everywhere. The deciding pair of the search lies half a code and two and
* a half codes from the null.
let mixer_density = 2.5e-9
let csample = 0.486e-12
let code_step = 0.36e-3
let residual = 0.3e-3
let a_near = sqrt(residual^2 + (0.5*code_step)^2)
let a_far = sqrt(residual^2 + (2.5*code_step)^2)
let s2 = code_step^2

* IMPEDANCE AT 40 GHZ
op
ac lin 1 40g 40g
let zdiff = abs(v(out_p) - v(out_n))
alterparam zmix = $&zdiff
reset

* PREAMPLIFIER GAIN, 2 TO 120 GHZ
op
ac lin 119 2g 120g
let gain = abs((v(xdut.s5_p) - v(xdut.s5_n)) / (v(out_p) - v(out_n)))
let gain40 = gain[38]

* NOISE AT THE SQUARER INPUT
* The mixer's density is shaped by the preamplifier's gain and added to the detector's own.
* Input density at 40 GHz sets the beat with the leakage; the integral of the squared
* density sets the beat of the noise with itself.
noise v(xdut.s5_p, xdut.s5_n) iprobe lin 119 2g 120g
setplot noise2
let density = onoise_spectrum^2 + (const.mixer_density*ac2.gain)^2
let n0 = density[38] / ac2.gain40^2
let power2 = mean(density^2)*length(density)*1e9
let band = (mean(density)*length(density)*1e9)^2 / power2
let own40 = onoise_spectrum[38] / ac2.gain40

* OUTPUT NOISE IN THE FILTER BAND
* The filter's noise bandwidth is the integral over the density at 10 MHz, which is still
* below both poles.
noise v(det_p, det_n) iprobe dec 40 1meg 3g
setplot noise4
let out_noise = noise5.onoise_total
let filter_band = noise5.onoise_total^2 / onoise_spectrum[40]^2

* STEP PER CODE
* 0.3 mV of residual leakage, then one code more, each level averaged over its last ns
tran 0.5p 12n 0 0.5p
let diff = v(det_p) - v(det_n)
let near_level = -1e3
let far_level = -1e3
meas tran near_level avg diff from=5n to=6n
meas tran far_level avg diff from=11n to=12n
let step = far_level - near_level

* ONE COMPARISON
* Both levels of a comparison are independent samples, each in units of the step per code
let beat = sqrt(8*noise2.n0*noise4.filter_band*(a_near^2 + a_far^2)) / s2
let self = sqrt(2*8*noise2.power2*noise4.filter_band) / (ac2.gain40^2*s2)
let own = sqrt(2)*noise4.out_noise / step
let ktc = sqrt(2)*sqrt(2*1.380649e-23*358.15/csample) / step
let total = sqrt(beat^2 + self^2 + own^2 + ktc^2)
let budget_share = total/6

let gain_db = 20*log10(ac2.gain40)
let own_nv = noise2.own40*1e9
let band_ghz = noise2.band/1e9
let band_mhz = noise4.filter_band/1e6
let out_uv = noise4.out_noise*1e6
let step_uv = step*1e6
if near_level < -1e2
  echo "a level measurement failed"
  let total = 1e6
  let budget_share = 1e6
end
if far_level < -1e2
  echo "a level measurement failed"
  let total = 1e6
  let budget_share = 1e6
end
echo "preamp_gain_db = $&gain_db"
echo "preamp_noise_nv = $&own_nv"
echo "preamp_noise_band_ghz = $&band_ghz"
echo "filter_noise_band_mhz = $&band_mhz"
echo "out_noise_uv = $&out_uv"
echo "noise_step_uv_per_code = $&step_uv"
echo "beat_noise_steps = $&beat"
echo "self_beat_noise_steps = $&self"
echo "own_noise_steps = $&own"
echo "ktc_noise_steps = $&ktc"
echo "comparison_noise_steps = $&total"
echo "comparison_noise_share_6s2 = $&budget_share"
.endc
.end
