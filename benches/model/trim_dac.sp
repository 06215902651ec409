Model fit: DAC step from code 31 to -32 into the mixer core, its LSB and time constant

* SUPPLIES
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}

* IB_DAC
* A copy of the bias generator's PMOS mirror on a 100 uA bench reference
iref pref 0 100u
xmpref pref pref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpdac ib_dac pref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u

* CORE BIAS
* Replicas of one tail device and one gm unit on bench currents, as in the core bench
itref vcc tref 1m
xqtref tref tref tref_e 0 npn13G2 Nx=2
xrtref tref_e 0 0 rppd w=4u l=1.27u b=0
rtail tref vb_tail 100
xcbt vb_tail 0 cap_cmim w=20u l=20u

igref vcc gref 0.5m
xqgref gref gref gref_e 0 npn13G2 Nx=1
rgref gref_e 0 1.6k
rgm gref vb_gm 100
xcbg vb_gm 0 cap_cmim w=20u l=20u

vquad quad 0 {0.4*vdd + 1.28}
rquad quad vb_quad 100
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
* 31 until 10 ns, then -32: every bit flips, full scale
vhigh c_high 0 pwl(0 {vdig} 10n {vdig} 10.1n 0)
vsign c_sign 0 pwl(0 0 10n 0 10.1n {vdig})
rc0 c_high c0 50
rc1 c_high c1 50
rc2 c_high c2 50
rc3 c_high c3 50
rc4 c_high c4 50
rc5 c_sign c5 50

xdut vcc vdig 0 ib_dac c0 c1 c2 c3 c4 c5 inj_a inj_b trim_dac

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vsa) i(vsb)
tran 20p 20n
linearize i(vsa) i(vsb)
let idiff = i(vsa) - i(vsb)
wrdata trim_dac_step.txt idiff
echo "result step_at = 10e-9"
.endc
.end
