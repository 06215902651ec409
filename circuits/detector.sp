* LO level detector for the calibration search: tuned preamplifier, Gilbert squarer, two-pole filter

.subckt detector vcc gnd en in_p in_n ib_det det_p det_n
* The kit has no inductor model. Loads are lumped L with the series loss of Q = 15 at 40 GHz.
.param lq=15 fq=40e9 lload=800p

* ENABLE
* en is at vdig. The pull-up draws 22 uA only while en is high.
xmon enable_bar en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1p as=1p pd=5u ps=5u
xrpull vcc enable_bar gnd rhigh w=0.5u l=55u b=0
xmi1p enable_hv enable_bar vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=2p as=2p pd=9u ps=9u
xmi1n enable_hv enable_bar gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1p as=1p pd=5u ps=5u
xmi2p supply_off enable_hv vcc vcc sg13_hv_pmos w=20u l=0.45u ng=2 ad=5p as=5p pd=25u ps=25u
* Weak on purpose: the supply switch turns on slowly, so the tail bias is up before
* the rail and no pair sees the whole rail while its emitter is still low.
xmi2n supply_off enable_hv gnd gnd sg13_hv_nmos w=4u l=2u ng=1 ad=1p as=1p pd=5u ps=5u

* SUPPLY
* One Vbe and 15 ohm below vcc. The rail follows vcc, so every HBT is placed where its
* collector-emitter voltage is a Vbe or is absorbed by a tail.
xmsupply sw supply_off vcc vcc sg13_hv_pmos w=400u l=0.45u ng=40 ad=96p as=96p pd=480u ps=480u
xd1 sw sw rail_d gnd npn13G2 Nx=1
xd2 sw sw rail_d gnd npn13G2 Nx=1
xd3 sw sw rail_d gnd npn13G2 Nx=1
xd4 sw sw rail_d gnd npn13G2 Nx=1
xrdrop rail_d rail gnd rppd w=20u l=0.895u b=0   ; 15 ohm, takes 0.2 V off the rail at fast_cold
xmoff rail enable_bar gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1p as=1p pd=5u ps=5u
xcrail rail gnd cap_cmim w=50u l=50u

* BIAS
* Tails and the squarer's lower pair take their base voltage from ib_det: Vbe plus 0.5 V.
xmbias vb enable_bar ib_det vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=2p as=2p pd=9u ps=9u
xqbias vb vb vb_e gnd npn13G2 Nx=1
xrbias vb_e gnd gnd rppd w=1u l=19.2u b=0   ; 5 kohm
xcvb vb gnd cap_cmim w=7u l=7u

* INPUT TAPS
* Kit-minimum MIM in series with the first bases keeps the load on the mixer output small
xcin_p in_p b1_p cap_cmim w=7u l=7u
xcin_n in_n b1_n cap_cmim w=7u l=7u
xrin_p rail b1_p gnd rppd w=1u l=7.5u b=0
xrin_n rail b1_n gnd rppd w=1u l=7.5u b=0

* PREAMPLIFIER
* Four tuned stages, each pair at about 1 mA. Collectors sit on the rail through the
* inductors and feed the next bases directly, so every pair runs at Vce = Vbe.
* xn* are base-collector capacitors of dummy units, cross-coupled to cancel the
* Miller capacitance. Without them the first stage peaked by 6 dB at fast_cold.

* STAGE 1
* 600 ohm: its output stays small up to the largest level, so it carries most gain
xq1a s1_n b1_p e1 gnd npn13G2 Nx=1
xq1b s1_p b1_n e1 gnd npn13G2 Nx=1
xn1a s1_n b1_n b1_n gnd npn13G2 Nx=1
xn1b s1_p b1_p b1_p gnd npn13G2 Nx=1
xq1t e1 vb t1 gnd npn13G2 Nx=1
xr1t t1 gnd gnd rppd w=4u l=1.44u b=0   ; 110 ohm, about 2 mA
l1a rail l1a_r {lload}
r1a l1a_r s1_n {6.2832*fq*lload/lq}
xrp1a rail s1_n gnd rppd w=1u l=2.06u b=0
l1b rail l1b_r {lload}
r1b l1b_r s1_p {6.2832*fq*lload/lq}
xrp1b rail s1_p gnd rppd w=1u l=2.06u b=0

* STAGE 2
* 250 ohm loads from here on limit the swing that lifts the next tail
xq2a s2_n s1_p e2 gnd npn13G2 Nx=1
xq2b s2_p s1_n e2 gnd npn13G2 Nx=1
xn2a s2_n s1_n s1_n gnd npn13G2 Nx=1
xn2b s2_p s1_p s1_p gnd npn13G2 Nx=1
xq2t e2 vb t2 gnd npn13G2 Nx=1
xr2t t2 gnd gnd rppd w=4u l=1.44u b=0
l2a rail l2a_r {lload}
r2a l2a_r s2_n {6.2832*fq*lload/lq}
xrp2a rail s2_n gnd rppd w=2u l=1.67u b=0
l2b rail l2b_r {lload}
r2b l2b_r s2_p {6.2832*fq*lload/lq}
xrp2b rail s2_p gnd rppd w=2u l=1.67u b=0

* STAGE 3
xq3a s3_n s2_p e3 gnd npn13G2 Nx=1
xq3b s3_p s2_n e3 gnd npn13G2 Nx=1
xn3a s3_n s2_n s2_n gnd npn13G2 Nx=1
xn3b s3_p s2_p s2_p gnd npn13G2 Nx=1
xq3t e3 vb t3 gnd npn13G2 Nx=1
xr3t t3 gnd gnd rppd w=4u l=1.44u b=0
l3a rail l3a_r {lload}
r3a l3a_r s3_n {6.2832*fq*lload/lq}
xrp3a rail s3_n gnd rppd w=2u l=1.67u b=0
l3b rail l3b_r {lload}
r3b l3b_r s3_p {6.2832*fq*lload/lq}
xrp3b rail s3_p gnd rppd w=2u l=1.67u b=0

* STAGE 4
* The quad bases take 0.3 of the swing from a tap in the load. A quad driven beyond
* about 0.2 V peak differential makes the output fall as the level rises.
xq4a s4_n s3_p e4 gnd npn13G2 Nx=1
xq4b s4_p s3_n e4 gnd npn13G2 Nx=1
xn4a s4_n s3_n s3_n gnd npn13G2 Nx=1
xn4b s4_p s3_p s3_p gnd npn13G2 Nx=1
xq4t e4 vb t4 gnd npn13G2 Nx=1
xr4t t4 gnd gnd rppd w=4u l=1.44u b=0
l4a rail l4a_r {lload}
r4a l4a_r s4_n {6.2832*fq*lload/lq}
xrp4a rail q4_n gnd rppd w=2u l=0.311u b=0   ; 75 ohm
xrq4a q4_n s4_n gnd rppd w=2u l=1.09u b=0   ; 175 ohm
l4b rail l4b_r {lload}
r4b l4b_r s4_p {6.2832*fq*lload/lq}
xrp4b rail q4_p gnd rppd w=2u l=0.311u b=0
xrq4b q4_p s4_p gnd rppd w=2u l=1.09u b=0

* SQUARER
* Gilbert cell with both ports on the same signal. The lower pair is AC-coupled
* down to its own bias. 0.5 mA keeps the card's 28 ohm emitter resistance from
* degenerating the product and halves the heating of the quad.
xcx_p s4_p x_p cap_cmim w=7u l=7u
xcx_n s4_n x_n cap_cmim w=7u l=7u
xrx_p vb x_p gnd rppd w=1u l=11.4u b=0
xrx_n vb x_n gnd rppd w=1u l=11.4u b=0
xqla qa x_p lower_e gnd npn13G2 Nx=1
xqlb qb x_n lower_e gnd npn13G2 Nx=1
xrlt lower_e gnd gnd rppd w=1u l=2.6u b=0   ; 740 ohm
xqua sq_a q4_p qa gnd npn13G2 Nx=1
xqub sq_b q4_n qa gnd npn13G2 Nx=1
xquc sq_b q4_p qb gnd npn13G2 Nx=1
xqud sq_a q4_n qb gnd npn13G2 Nx=1

* FILTER
* First pole at the quad collectors, 700 ohm and 0.38 pF; second pole 2.4 kohm and 0.12 pF.
* The filter capacitors return to the rail, so supply ripple stays common mode.
xrla rail sq_a gnd rppd w=1u l=2.45u b=0
xrlb rail sq_b gnd rppd w=1u l=2.45u b=0
xc1a sq_a rail cap_cmim w=16u l=16u
xc1b sq_b rail cap_cmim w=16u l=16u
xr2p sq_b f_p gnd rppd w=1u l=9.1u b=0
xr2n sq_a f_n gnd rppd w=1u l=9.1u b=0
xc2p f_p rail cap_cmim w=9u l=9u
xc2n f_n rail cap_cmim w=9u l=9u

* OUTPUT FOLLOWERS
* det_n is the complement of det_p, so the level is referred to the squarer's own balance
xqfp rail f_p det_p gnd npn13G2 Nx=1
xqfn rail f_n det_n gnd npn13G2 Nx=1
xrfp det_p gnd gnd rppd w=1u l=3.4u b=0   ; about 1 mA into the sampling capacitors
xrfn det_n gnd gnd rppd w=1u l=3.4u b=0
.ends detector
