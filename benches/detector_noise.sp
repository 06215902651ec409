* Detector noise: preamplifier input noise near 40 GHz and output noise in the filter band

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
iref ib_ref 0 100u
xmref ib_ref ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmout ib_det ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
ven en 0 {vdig}

* MIXER OUTPUT
* The same network as the detector testbench, but noiseless: the mixer's own output noise,
* loads and balun included, is counted by hand, so this run gives the detector's share.
iprobe out_n out_p dc 0 ac 1
rload_p vcc out_p 100 noisy=0
rload_n vcc out_n 100 noisy=0
cquad_p out_p 0 37f
cquad_n out_n 0 37f
xcrf_p out_p rf_p cap_cmim w=26u l=26u
xcrf_n out_n rf_n cap_cmim w=26u l=26u
lpri rf_p pri_r 350p
rpri pri_r rf_n {6.2832*41e9*350p/15} noisy=0
lsec rf_out sec_r 90p
rsec sec_r 0 {6.2832*41e9*90p/15} noisy=0
kbal lpri lsec 0.8
rrf rf_out 0 50 noisy=0
* DC path for the primary, which the coupling capacitors leave floating
rfloat rf_n 0 1meg noisy=0

xdut vcc 0 en out_p out_n ib_det det_p det_n detector

* COMPARATOR SAMPLING CAPACITORS
xcsa_p det_p sa_p cap_cmim w=16.3u l=16.3u
xcsb_p det_p sb_p cap_cmim w=16.3u l=16.3u
xcsa_n det_n sa_n cap_cmim w=16.3u l=16.3u
xcsb_n det_n sb_n cap_cmim w=16.3u l=16.3u
rsa_p sa_p vaz 1k noisy=0
rsb_p sb_p vaz 1k noisy=0
rsa_n sa_n vaz 1k noisy=0
rsb_n sb_n vaz 1k noisy=0
vaz vaz 0 0.6

.options method=gear reltol=1e-4
.control
set num_threads=1
op

* PREAMPLIFIER GAIN, 36 TO 44 GHZ
ac lin 81 36g 44g
let gain = abs((v(xdut.s4_p) - v(xdut.s4_n)) / (v(out_p) - v(out_n)))
let gain40 = gain[40]

* PREAMPLIFIER NOISE AT THE SQUARER INPUT
* Input-referred density at 40 GHz, and the bandwidth W = (int S)^2 / int S^2 of the
* output noise from 2 to 120 GHz, which sets how the noise beats with itself.
noise v(xdut.s4_p, xdut.s4_n) iprobe lin 81 36g 44g
setplot noise1
let en40 = onoise_spectrum[40] / ac1.gain40 * 1e9
noise v(xdut.s4_p, xdut.s4_n) iprobe lin 119 2g 120g
setplot noise3
let density = onoise_spectrum^2
let power = mean(density)*length(density)
let power2 = mean(density^2)*length(density)
let band = power^2/power2

* OUTPUT NOISE IN THE FILTER BAND
noise v(det_p, det_n) iprobe dec 40 1meg 3g
setplot noise6
let out_noise = onoise_total*1e6

let gain_db = 20*log10(ac1.gain40)
echo "preamp_gain_db = $&gain_db"
echo "preamp_noise_nv = $&noise1.en40"
echo "preamp_noise_band_ghz = $&noise3.band"
echo "out_noise_uv = $&out_noise"
.endc
.end
