* detector testbench: LO level steps through the mixer output impedance

.param lo=40e9 resid=0.3m lsb=0.36m
.param a0={resid} a1={sqrt(resid*resid+lsb*lsb)} a2={sqrt(resid*resid+4*lsb*lsb)}
.param a4={sqrt(resid*resid+16*lsb*lsb)} a8={sqrt(resid*resid+64*lsb*lsb)}
.param a64={64*lsb} amax=30m

* SUPPLIES
vcc vcc 0 {vdd}
vsense vcc vcc_det 0
vibsense ib_src ib_det 0

* BIAS CURRENT FROM A PMOS MIRROR
iref ib_ref 0 100u
xmref ib_ref ib_ref vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ad=5e-12 as=5e-12 pd=21u ps=21u
xmout ib_src ib_ref vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ad=5e-12 as=5e-12 pd=21u ps=21u

* ENABLE
ven en_src 0 pwl(0 0 1n 0 1.1n {vdig})
ren en_src en 50

* MIXER OUTPUT MODEL
* Norton drive into 100 ohm and 100 fF a side; 74 ohm is the differential load magnitude at 40 GHz.
venv envelope 0 pwl(0 {a0} 22n {a0} 22.01n {a1} 27n {a1} 27.01n {a2} 32n {a2} 32.01n {a4} 37n {a4}
+ 37.01n {a8} 42n {a8} 42.01n {a64} 47n {a64} 47.01n {amax} 52n {amax})
bdrive_p vcc in_p i=v(envelope)*sin(2*3.14159265*lo*time)/74
bdrive_n vcc in_n i=-v(envelope)*sin(2*3.14159265*lo*time)/74
rmix_p vcc in_p 100
rmix_n vcc in_n 100
cmix_p in_p 0 100f
cmix_n in_n 0 100f

xdet vcc_det 0 en in_p in_n ib_det det_p det_n detector

* COMPARATOR SAMPLING LOAD
rsw_p det_p smp_p 1k
rsw_n det_n smp_n 1k
csmp_p smp_p 0 200f
csmp_n smp_n 0 200f

.options method=gear reltol=1e-4
.save v(det_p) v(det_n) i(vsense) i(vibsense) v(in_p) v(in_n)

.control
set num_threads=1
tran 0.5p 52n 0 0.5p
let diff = v(det_p) - v(det_n)
let supply = i(vsense) + i(vibsense)
meas tran ioff avg supply from=0.2n to=0.9n
meas tran ion avg supply from=20n to=22n
meas tran cm avg v(det_n) from=20n to=22n
meas tran l0 avg diff from=21n to=22n
meas tran l1 avg diff from=26n to=27n
meas tran l2 avg diff from=31n to=32n
meas tran l4 avg diff from=36n to=37n
meas tran l8 avg diff from=41n to=42n
meas tran l64 avg diff from=46n to=47n
meas tran lmax avg diff from=51n to=52n
meas tran inpk max v(in_p) from=21n to=22n
meas tran inmin min v(in_p) from=21n to=22n
let s1 = l1 - l0
let s2 = l2 - l1
let s4 = (l4 - l2) / 2
let s8 = (l8 - l4) / 4
let target = l1 + 0.9 * s2
meas tran tcross when diff=target cross=last from=27n to=32n
let settle = (tcross - 27e-9) * 1e9
let step1 = s1 * 1e6
let step2 = s2 * 1e6
let step4 = s4 * 1e6
let step8 = s8 * 1e6
let on_ma = ion * 1e3
let off_ua = ioff * 1e6
let rise64 = (lmax - l64) * 1e3
let lev0 = l0 * 1e3
let levmax = lmax * 1e3
print step1 step2 step4 step8 lev0 levmax rise64
echo "step_uv_per_code = $&step1"
echo "step2_uv_per_code = $&step2"
echo "step4_uv_per_code = $&step4"
echo "step8_uv_per_code = $&step8"
echo "settle_ns = $&settle"
echo "current_on_ma = $&on_ma"
echo "current_off_ua = $&off_ua"
echo "out_cm_v = $&cm"
echo "swing_max_mv = $&levmax"
echo "rise_64_to_max_mv = $&rise64"
.endc
.end
