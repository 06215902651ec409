Gimsal stability: loop gain of the beta-helper references, the detector's bias loop and the comparator's auto-zero loops
* The loop is opened where it is high impedance: the helper base is fed its DC from
* the collector node through 1 GH and the test signal through 1 F.

* SUPPLIES
vcc vcc 0 {vdd}
* each helper's collector follower, 1/gm at 30 to 60 uA, and its decoupling
vhc hc_src 0 1.6
rhcr hc_src hcr 860
rhc hc_src hc 430
xcdhr hcr 0 cap_cmim w=7u l=7u
xcdhc hc 0 cap_cmim w=7u l=7u

* MAIN REFERENCE, 100 uA from the bench with its 1 Mohm
iref vcc col1 100u
rref vcc col1 1meg
xr1 col1 hb1 nb1 hcr 0 beta_ref re_l=3.58u re_w=1u
lbrk1 col1 hb1 1g
cinj1 inj1 hb1 1
vinj1 inj1 0 dc 0 ac 1
* its loads: the PMOS-mirror feed and the vb_gm sink
xqm1 m1c nb1 em1 0 npn13G2 Nx=1
xrm1 em1 0 0 rppd w=1u l=3.58u b=0
vm1 m1c 0 0.6
xqm2 m2c nb1 em2 0 npn13G2 Nx=1
xrm2 em2 0 0 rppd w=1u l=3.58u b=0
vm2 m2c 0 0.6

* TAIL REFERENCE, 0.5 mA from the PMOS mirror
it vcc col2 500u
rt vcc col2 200k
xr2 col2 hb2 vbt hc 0 beta_ref re_l=1.27u re_w=2u ls_ng=8 cc_w=40u
lbrk2 col2 hb2 1g
cinj2 inj2 hb2 1
vinj2 inj2 0 dc 0 ac 1
xcdt vbt 0 cap_cmim w=20u l=20u
* ten Nx=2 tail devices at 0.6 V
xt0 tl vbt t0 0 npn13G2 Nx=2
xt1 tl vbt t1 0 npn13G2 Nx=2
xt2 tl vbt t2 0 npn13G2 Nx=2
xt3 tl vbt t3 0 npn13G2 Nx=2
xt4 tl vbt t4 0 npn13G2 Nx=2
xt5 tl vbt t5 0 npn13G2 Nx=2
xt6 tl vbt t6 0 npn13G2 Nx=2
xt7 tl vbt t7 0 npn13G2 Nx=2
xt8 tl vbt t8 0 npn13G2 Nx=2
xt9 tl vbt t9 0 npn13G2 Nx=2
xrt0 t0 0 0 rppd w=4u l=1.27u b=0
xrt1 t1 0 0 rppd w=4u l=1.27u b=0
xrt2 t2 0 0 rppd w=4u l=1.27u b=0
xrt3 t3 0 0 rppd w=4u l=1.27u b=0
xrt4 t4 0 0 rppd w=4u l=1.27u b=0
xrt5 t5 0 0 rppd w=4u l=1.27u b=0
xrt6 t6 0 0 rppd w=4u l=1.27u b=0
xrt7 t7 0 0 rppd w=4u l=1.27u b=0
xrt8 t8 0 0 rppd w=4u l=1.27u b=0
xrt9 t9 0 0 rppd w=4u l=1.27u b=0
vtl tl 0 0.6

* DETECTOR BIAS LOOP
* The detector's reference as drawn in circuits/detector.sp, switched on, with its loads on vb:
* four Nx=2 tails, the Nx=1 limiter tail and the squarer's lower pair. ib_det comes from a pMOS
* mirror on 100 uA, as in bias_gen. The loop opens between the helper node and the follower's gate.
vdsw dsw 0 {vdd}
vdrail drail 0 {vdd-0.9}
vdcol dcol 0 {vdd-1.8}
idref dib_ref 0 100u
xdmref dib_ref dib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xdmout dib dib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xdmbias dhelp 0 dib dib sg13_hv_pmos w=20u l=0.45u ng=2 ad=5p as=5p pd=25u ps=25u
xdqdrop dhelp dhelp dref_c 0 npn13G2 Nx=1
xdqbias dref_c dvb dvb_e 0 npn13G2 Nx=1
xdmhelp dsw dgate dvb 0 sg13_hv_nmos w=40u l=0.45u ng=4 ad=10p as=10p pd=50u ps=50u
xdmclamp dhelp dhelp drail 0 sg13_hv_nmos w=10u l=0.45u ng=1 ad=3p as=3p pd=11u ps=11u
xdrvb dvb 0 0 rppd w=1u l=77.1u b=0
xdrref dvb_e dref_m 0 rsil w=0.5u l=253.6u b=0
xdrref2 dref_m 0 0 rppd w=1u l=5.53u b=0
xdcvb dvb 0 cap_cmim w=7u l=7u
lbrkd dhelp dgate 1g
cinjd injd dgate 1
vinjd injd 0 dc 0 ac 1
xdq1t dcol dvb dt1 0 npn13G2 Nx=2
xdr1t dt1 0 0 rppd w=4u l=2.89u b=0
xdq2t dcol dvb dt2 0 npn13G2 Nx=2
xdr2t dt2 0 0 rppd w=4u l=2.89u b=0
xdq3t dcol dvb dt3 0 npn13G2 Nx=2
xdr3t dt3 0 0 rppd w=4u l=2.89u b=0
xdq4t dcol dvb dt4 0 npn13G2 Nx=2
xdr4t dt4 0 0 rppd w=4u l=2.89u b=0
xdq5t dcol dvb dt5 0 npn13G2 Nx=1
xdr5t dt5 0 0 rppd w=4u l=5.89u b=0
xdrx_p dvb dx_p 0 rppd w=1u l=7.5u b=0
xdrx_n dvb dx_n 0 rppd w=1u l=7.5u b=0
xdqla dcol dx_p dlower_e 0 npn13G2 Nx=1
xdqlb dcol dx_n dlower_e 0 npn13G2 Nx=1
xdrlt dlower_e 0 0 rppd w=1u l=4.37u b=0
xdcle dlower_e 0 cap_cmim w=7u l=7u

* COMPARATOR AUTO-ZERO LOOPS
* comparator supply and phases
vcz_vdig cz_vdig 0 {vdig}
vcz_az cz_az 0 {vdig}
vcz_lat cz_lat_n 0 {vdig}

* DETECTOR OUTPUT AND REPLICA
* emitter-follower outputs as 1 kohm sources at mid common mode
vcz_in cz_in_src 0 0.6
rcz_inp cz_in_src cz_in_p 1k
rcz_inn cz_in_src cz_in_n 1k

* LOOP BREAKS
* A 1 GH choke carries the DC from the feedback node to the gate and opens the loop at every
* frequency of interest. The test signal reaches the gate through 1 F, differentially.
vcz_tp cz_test_p 0 dc 0 ac 0.5
vcz_tn cz_test_n 0 dc 0 ac 0.5 180

* first stage open
lcz_b1p cz_f1_p1 cz_g1_p1 1g
lcz_b1n cz_f1_n1 cz_g1_n1 1g
ccz_t1p cz_test_p cz_g1_p1 1
ccz_t1n cz_test_n cz_g1_n1 1
xcz_bias1 cz_vdig 0 cz_vbias1 comp_bias
xcz_pre1 cz_vdig 0 cz_vbias1 cz_in_p cz_in_n cz_g1_p1 cz_g1_n1 cz_f1_p1 cz_f1_n1 cz_g2_1p cz_g2_1n
+ cz_g2_1p cz_g2_1n cz_g3_1p cz_g3_1n cz_g3_1p cz_g3_1n cz_out1_p cz_out1_n cz_az cz_az cz_az comp_preamp
xcz_load1 cz_vdig 0 cz_lat_n cz_out1_p cz_out1_n cz_load1_p cz_load1_n comp_strongarm

* second stage open
lcz_b2p cz_f2_p2 cz_g2_p2 1g
lcz_b2n cz_f2_n2 cz_g2_n2 1g
ccz_t2p cz_test_p cz_g2_p2 1
ccz_t2n cz_test_n cz_g2_n2 1
xcz_bias2 cz_vdig 0 cz_vbias2 comp_bias
xcz_pre2 cz_vdig 0 cz_vbias2 cz_in_p cz_in_n cz_g1_2p cz_g1_2n cz_g1_2p cz_g1_2n cz_g2_p2 cz_g2_n2
+ cz_f2_p2 cz_f2_n2 cz_g3_2p cz_g3_2n cz_g3_2p cz_g3_2n cz_out2_p cz_out2_n cz_az cz_az cz_az comp_preamp
xcz_load2 cz_vdig 0 cz_lat_n cz_out2_p cz_out2_n cz_load2_p cz_load2_n comp_strongarm

* third stage open
lcz_b3p cz_f3_p3 cz_g3_p3 1g
lcz_b3n cz_f3_n3 cz_g3_n3 1g
ccz_t3p cz_test_p cz_g3_p3 1
ccz_t3n cz_test_n cz_g3_n3 1
xcz_bias3 cz_vdig 0 cz_vbias3 comp_bias
xcz_pre3 cz_vdig 0 cz_vbias3 cz_in_p cz_in_n cz_g1_3p cz_g1_3n cz_g1_3p cz_g1_3n cz_g2_3p cz_g2_3n
+ cz_g2_3p cz_g2_3n cz_g3_p3 cz_g3_n3 cz_f3_p3 cz_f3_n3 cz_out3_p cz_out3_n cz_az cz_az cz_az comp_preamp
xcz_load3 cz_vdig 0 cz_lat_n cz_out3_p cz_out3_n cz_load3_p cz_load3_n comp_strongarm

.control
set num_threads=1
ac dec 50 1k 100g
let lg1 = -v(col1)/v(hb1)
let lg2 = -v(col2)/v(hb2)
let db1 = db(lg1)
let db2 = db(lg2)
let ph1 = 180/pi*cph(lg1)
let ph2 = 180/pi*cph(lg2)
meas ac fu1 when db1=0 fall=1
meas ac fu2 when db2=0 fall=1
meas ac p1 find ph1 at=fu1
meas ac p2 find ph2 at=fu2
let pm1 = 180 + p1
let pm2 = 180 + p2
let dc1 = db1[0]
let dc2 = db2[0]
let lgd = -v(dhelp)/v(dgate)
let dbd = db(lgd)
let phd = 180/pi*cph(lgd)
meas ac fud when dbd=0 fall=1
meas ac pd find phd at=fud
let pmd = 180 + pd
let dcd = dbd[0]
* comparator loops, one half, each stage opened at its gate
let cz_loop1 = -(v(cz_f1_p1) - v(cz_f1_n1))/(v(cz_g1_p1) - v(cz_g1_n1))
let cz_loop2 = -(v(cz_f2_p2) - v(cz_f2_n2))/(v(cz_g2_p2) - v(cz_g2_n2))
let cz_loop3 = -(v(cz_f3_p3) - v(cz_f3_n3))/(v(cz_g3_p3) - v(cz_g3_n3))
let cz_worst = 360
let cz_n = 1
while cz_n le 3
  let cz_mag = db(cz_loop{$&cz_n})
  let cz_phase = 180/pi*cph(cz_loop{$&cz_n})
  meas ac cz_funity when cz_mag=0 fall=1
  meas ac cz_ph_unity find cz_phase at=cz_funity
  meas ac cz_dc_gain find cz_mag at=1e4
  let cz_margin = 180 + cz_ph_unity
  let cz_funity_mhz = cz_funity/1e6
  echo loop $&cz_n dc_gain_db $&cz_dc_gain unity_mhz $&cz_funity_mhz margin_deg $&cz_margin
  if cz_margin lt cz_worst
    let cz_worst = cz_margin
  end
  let cz_n = cz_n + 1
end
compose pm_all values $&pm1 $&pm2 $&pmd $&cz_worst
let pm = vecmin(pm_all)
echo "reference_loop_gain_db = $&dc1"
echo "reference_phase_margin_deg = $&pm1"
echo "tail_loop_gain_db = $&dc2"
echo "tail_phase_margin_deg = $&pm2"
echo "detector_loop_gain_db = $&dcd"
echo "detector_phase_margin_deg = $&pmd"
echo "comparator_phase_margin_deg = $&cz_worst"
echo "phase_margin_deg = $&pm"
.endc
.end
