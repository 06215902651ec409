* LO level detector for the calibration search: tuned preamplifier, limiter, Gilbert squarer, two-pole filter

.subckt detector vcc gnd en in_p in_n ib_det det_p det_n
* The kit has no inductor model. Loads are lumped L with the series loss of Q = 15 at 40 GHz.
.param lq=15 fq=40e9 lload=800p llimit=180p

* ENABLE
* en is at vdig. The pull-up draws 22 uA only while en is high.
xmon enable_bar en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1p as=1p pd=5u ps=5u
xrpull vcc enable_bar gnd rhigh w=0.5u l=55u b=0
xmi1p enable_hv enable_bar vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=2p as=2p pd=9u ps=9u
xmi1n enable_hv enable_bar gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1p as=1p pd=5u ps=5u
xmi2p supply_off enable_hv vcc vcc sg13_hv_pmos w=20u l=0.45u ng=2 ad=5p as=5p pd=25u ps=25u
* Weak on purpose: the supply switch turns on over a few ns, so the tail bias, which the
* clamp holds near the rail, keeps up with the rail and no tail sees the whole rail.
xmi2n supply_off enable_hv gnd gnd sg13_hv_nmos w=4u l=2u ng=1 ad=1p as=1p pd=5u ps=5u

* SUPPLY
* One Vbe and 8.5 ohm below vcc. Every pair sits at Vce = Vbe, so only the tails, the
* squarer's lower pair and the bias helper take the rail's movement with vcc.
xmsupply sw supply_off vcc vcc sg13_hv_pmos w=400u l=0.45u ng=40 ad=96p as=96p pd=480u ps=480u
xddrop sw sw rail_d gnd npn13G2 Nx=4   ; no matching needed, one device for 11 mA
xrdrop rail_d rail gnd rppd w=20u l=0.385u b=0   ; 8.5 ohm, keeps fast_cold tails under 1.5 V
xmoff rail enable_bar gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1p as=1p pd=5u ps=5u
xcrail rail gnd cap_cmim w=50u l=50u

* BIAS
* ib_det sets 0.49 V across the reference emitter resistor. Its rsil share (+3100 ppm/K)
* makes the preamplifier tails rise with temperature, so that gm, and the gain, move less
* over the corners. The helper feeds the tail bases, which would take a quarter of ib_det
* at slow_hot.
* The bias switch sits in its own well on ib_det, so that its junctions do not couple supply
* ripple into the helper. It is wide, so that ib_det keeps its headroom at slow_hot.
xmbias helper enable_bar ib_det ib_det sg13_hv_pmos w=20u l=0.45u ng=2 ad=5p as=5p pd=25u ps=25u
* The diode in the reference collector holds that device near one gate voltage of the
* helper, about 1 V.
xqdrop helper helper ref_c gnd npn13G2 Nx=1
xqbias ref_c vb vb_e gnd npn13G2 Nx=1
* The helper is an nMOS follower with its drain on sw, so vb can lead the rail at wake-up.
* An HBT helper with its collector on the rail tied vb to the rail, and every tail, pair and
* follower turned on together near a rail of 0.6 V, where the whole-circuit transient stopped
* at slow_hot with NaN in a follower's thermal node. The clamp keeps the helper within a
* threshold of the rail while the rail comes up, so that the reference collector stays under
* 1.5 V and vb does not overshoot once the tails start to draw.
xmhelp sw helper vb gnd sg13_hv_nmos w=40u l=0.45u ng=4 ad=10p as=10p pd=50u ps=50u
xmclamp helper helper rail gnd sg13_hv_nmos w=10u l=0.45u ng=1 ad=3p as=3p pd=11u ps=11u
xrvb vb gnd gnd rppd w=1u l=77.1u b=0   ; 20 kohm, keeps the helper on
xrref vb_e ref_m gnd rsil w=0.5u l=253.6u b=0   ; 3.5 kohm
xrref2 ref_m gnd gnd rppd w=1u l=5.53u b=0   ; 1.5 kohm
xcvb vb gnd cap_cmim w=7u l=7u

* INPUT TAPS
* Kit-minimum MIM in series with the first bases keeps the load on the mixer output small
xcin_p in_p b1_p cap_cmim w=7u l=7u
xcin_n in_n b1_n cap_cmim w=7u l=7u
xrin_p rail b1_p gnd rppd w=1u l=7.5u b=0
xrin_n rail b1_n gnd rppd w=1u l=7.5u b=0

* PREAMPLIFIER
* Four tuned stages, each pair at about 1 mA a side. Collectors sit on the rail through the
* inductors and feed the next bases directly, so every pair runs at Vce = Vbe.
* xn* are base-collector capacitors of dummy units, cross-coupled to cancel the
* Miller capacitance. Without them the first stage peaked by 6 dB at fast_cold.

* STAGE 1
xq1a s1_n b1_p e1 gnd npn13G2 Nx=1
xq1b s1_p b1_n e1 gnd npn13G2 Nx=1
xn1a s1_n b1_n b1_n gnd npn13G2 Nx=1
xn1b s1_p b1_p b1_p gnd npn13G2 Nx=1
xq1t e1 vb t1 gnd npn13G2 Nx=2
xr1t t1 gnd gnd rppd w=4u l=2.89u b=0   ; 205 ohm, 2 mA at typical
l1a rail l1a_r {lload}
r1a l1a_r s1_n {6.2832*fq*lload/lq}
xrp1a rail s1_n gnd rppd w=2u l=1.66u b=0   ; 250 ohm
l1b rail l1b_r {lload}
r1b l1b_r s1_p {6.2832*fq*lload/lq}
xrp1b rail s1_p gnd rppd w=2u l=1.66u b=0

* STAGE 2
xq2a s2_n s1_p e2 gnd npn13G2 Nx=1
xq2b s2_p s1_n e2 gnd npn13G2 Nx=1
xn2a s2_n s1_n s1_n gnd npn13G2 Nx=1
xn2b s2_p s1_p s1_p gnd npn13G2 Nx=1
xq2t e2 vb t2 gnd npn13G2 Nx=2
xr2t t2 gnd gnd rppd w=4u l=2.89u b=0
l2a rail l2a_r {lload}
r2a l2a_r s2_n {6.2832*fq*lload/lq}
xrp2a rail s2_n gnd rppd w=2u l=1.66u b=0
l2b rail l2b_r {lload}
r2b l2b_r s2_p {6.2832*fq*lload/lq}
xrp2b rail s2_p gnd rppd w=2u l=1.66u b=0

* STAGE 3
xq3a s3_n s2_p e3 gnd npn13G2 Nx=1
xq3b s3_p s2_n e3 gnd npn13G2 Nx=1
xn3a s3_n s2_n s2_n gnd npn13G2 Nx=1
xn3b s3_p s2_p s2_p gnd npn13G2 Nx=1
xq3t e3 vb t3 gnd npn13G2 Nx=2
xr3t t3 gnd gnd rppd w=4u l=2.89u b=0
l3a rail l3a_r {lload}
r3a l3a_r s3_n {6.2832*fq*lload/lq}
xrp3a rail s3_n gnd rppd w=2u l=1.66u b=0
l3b rail l3b_r {lload}
r3b l3b_r s3_p {6.2832*fq*lload/lq}
xrp3b rail s3_p gnd rppd w=2u l=1.66u b=0

* STAGE 4
* 150 ohm loads hold its swing near 0.4 V, so that the limiter is not overdriven further
xq4a s4_n s3_p e4 gnd npn13G2 Nx=1
xq4b s4_p s3_n e4 gnd npn13G2 Nx=1
xn4a s4_n s3_n s3_n gnd npn13G2 Nx=1
xn4b s4_p s3_p s3_p gnd npn13G2 Nx=1
xq4t e4 vb t4 gnd npn13G2 Nx=2
xr4t t4 gnd gnd rppd w=4u l=2.89u b=0
l4a rail l4a_r {lload}
r4a l4a_r s4_n {6.2832*fq*lload/lq}
xrp4a rail s4_n gnd rppd w=2u l=0.887u b=0   ; 150 ohm
l4b rail l4b_r {lload}
r4b l4b_r s4_p {6.2832*fq*lload/lq}
xrp4b rail s4_p gnd rppd w=2u l=0.887u b=0

* LIMITER
* The squarer never sees more than this stage's swing, 1 mA into 110 ohm, about 0.11 V peak
* differential at slow_hot and at fast_cold. A quad driven beyond about 0.15 V makes
* the output fall as the level rises, because its emitter node then slews at 80 GHz faster
* than the lower pair's current can follow. The load is a real tank (180 pH with a MIM
* capacitor), so that the harmonics of the limited wave, which reach the two squarer ports
* with different phases, are filtered. The capacitor on e5 holds the emitter node, so that
* the overdriven pair does not starve its own tail.
xq5a s5_n s4_p e5 gnd npn13G2 Nx=1
xq5b s5_p s4_n e5 gnd npn13G2 Nx=1
xn5a s5_n s4_n s4_n gnd npn13G2 Nx=1
xn5b s5_p s4_p s4_p gnd npn13G2 Nx=1
xq5t e5 vb t5 gnd npn13G2 Nx=1
xr5t t5 gnd gnd rppd w=4u l=5.89u b=0   ; 400 ohm, 1 mA at typical
xce5 e5 gnd cap_cmim w=7u l=7u
l5a rail l5a_r {llimit}
r5a l5a_r s5_n {6.2832*fq*llimit/lq}
xrp5a rail s5_n gnd rppd w=2u l=0.579u b=0   ; 110 ohm
xc5a s5_n rail cap_cmim w=7u l=7u
l5b rail l5b_r {llimit}
r5b l5b_r s5_p {6.2832*fq*llimit/lq}
xrp5b rail s5_p gnd rppd w=2u l=0.579u b=0
xc5b s5_p rail cap_cmim w=7u l=7u

* SQUARER
* Gilbert cell with both ports on the limiter's output. The lower pair is AC-coupled down to
* the tail bias line and runs at 0.4 mA. The low current keeps the heating of the quad, which
* is what the output remembers after a large level, small.
xcx_p s5_p x_p cap_cmim w=7u l=7u
xcx_n s5_n x_n cap_cmim w=7u l=7u
xrx_p vb x_p gnd rppd w=1u l=7.5u b=0
xrx_n vb x_n gnd rppd w=1u l=7.5u b=0
xqla qa x_p lower_e gnd npn13G2 Nx=1
xqlb qb x_n lower_e gnd npn13G2 Nx=1
xrlt lower_e gnd gnd rppd w=1u l=4.37u b=0   ; 1.2 kohm
xcle lower_e gnd cap_cmim w=7u l=7u
xqua sq_a s5_p qa gnd npn13G2 Nx=1
xqub sq_b s5_n qa gnd npn13G2 Nx=1
xquc sq_b s5_p qb gnd npn13G2 Nx=1
xqud sq_a s5_n qb gnd npn13G2 Nx=1

* FILTER
* First pole at the quad collectors, 1.8 kohm and 0.18 pF, 0.42 ns at slow_hot; second pole
* 2 kohm against the 4 kohm of the slope path, and 0.12 pF. The capacitors return to the
* rail, so supply ripple stays common mode.
xrsa rail sq_a gnd rppd w=1u l=6.70u b=0   ; 1.8 kohm
xrsb rail sq_b gnd rppd w=1u l=6.70u b=0
xc1a sq_a rail cap_cmim w=11u l=11u
xc1b sq_b rail cap_cmim w=11u l=11u
xr2p sq_b f_p gnd rppd w=1u l=7.47u b=0
xr2n sq_a f_n gnd rppd w=1u l=7.47u b=0
xc2p f_p rail cap_cmim w=9u l=9u
xc2n f_n rail cap_cmim w=9u l=9u

* SATURATION SLOPE
* The squarer's output sags by up to 2 % once the limiter saturates. The emitter node of
* stage 3 rises with the swing of stage 2, which keeps growing up to the largest level, and
* a third of that rise is added to det_p. Stage 2's emitter node does the same for det_n
* with less swing, so the rail, the warm-up and the tail bias cancel between the two.
xrslope_p f_p e3 gnd rppd w=1u l=15.21u b=0   ; 4 kohm
xrslope_n f_n e2 gnd rppd w=1u l=15.21u b=0

* OUTPUT FOLLOWERS
* det_n is the complement of det_p, so the level is referred to the squarer's own balance
* The slope path pulls f_p and f_n down, and the outputs sit low (0.26 V at slow_cold).
* The collector resistors keep the followers under 1.5 V collector-emitter at every corner.
xrcp rail col_p gnd rppd w=1u l=1.66u b=0   ; 500 ohm
xrcn rail col_n gnd rppd w=1u l=1.66u b=0
xqfp col_p f_p det_p gnd npn13G2 Nx=1
xqfn col_n f_n det_n gnd npn13G2 Nx=1
xrfp det_p gnd gnd rppd w=1u l=2.83u b=0   ; 800 ohm, 0.3 to 1.3 mA into the sampling capacitors
xrfn det_n gnd gnd rppd w=1u l=2.83u b=0
.ends detector
