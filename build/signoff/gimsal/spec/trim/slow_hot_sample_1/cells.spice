* The cells of bench trim
* lo_balun
.subckt lo_balun lo_in gnd lo_p lo_n
.param q_l=15 f_lo=40e9
.param l_pri=200p l_sec=90p k_bal=0.8
xrterm lo_in gnd gnd rppd w=4u l=0.5u b=0
lpri lo_in pri_r {l_pri}
rpri pri_r gnd {2*3.14159265*f_lo*l_pri/q_l}
lsec lo_p sec_r {l_sec}
rsec sec_r lo_n {2*3.14159265*f_lo*l_sec/q_l}
kbal lpri lsec {k_bal}
.ends lo_balun

* rf_balun
.subckt rf_balun rf_p rf_n gnd rf_out
.param q_l=15 f_rf=41e9
.param l_pri=350p l_sec=90p k_bal=0.8
lpri rf_p pri_r {l_pri}
rpri pri_r rf_n {2*3.14159265*f_rf*l_pri/q_l}
lsec rf_out sec_r {l_sec}
rsec sec_r gnd {2*3.14159265*f_rf*l_sec/q_l}
kbal lpri lsec {k_bal}
.ends rf_balun

* mixer_core
.subckt mixer_core vcc gnd if_p if_n lo_p lo_n out_p out_n inj_a inj_b vb_tail vb_gm vb_quad
xrl_p vcc out_p gnd rppd w=10u l=3.58u b=0
xrl_n vcc out_n gnd rppd w=10u l=3.58u b=0
xq1a out_p lo_p inj_a gnd npn13G2 nx=1
xq1b out_p lo_p inj_a gnd npn13G2 nx=1
xq1c out_p lo_p inj_a gnd npn13G2 nx=1
xq1d out_p lo_p inj_a gnd npn13G2 nx=1
xq2a out_n lo_n inj_a gnd npn13G2 nx=1
xq2b out_n lo_n inj_a gnd npn13G2 nx=1
xq2c out_n lo_n inj_a gnd npn13G2 nx=1
xq2d out_n lo_n inj_a gnd npn13G2 nx=1
xq3a out_n lo_p inj_b gnd npn13G2 nx=1
xq3b out_n lo_p inj_b gnd npn13G2 nx=1
xq3c out_n lo_p inj_b gnd npn13G2 nx=1
xq3d out_n lo_p inj_b gnd npn13G2 nx=1
xq4a out_p lo_n inj_b gnd npn13G2 nx=1
xq4b out_p lo_n inj_b gnd npn13G2 nx=1
xq4c out_p lo_n inj_b gnd npn13G2 nx=1
xq4d out_p lo_n inj_b gnd npn13G2 nx=1
xrq_p vb_quad lo_p gnd rppd w=1u l=3.58u b=0
xrq_n vb_quad lo_n gnd rppd w=1u l=3.58u b=0
xga0 inj_a if_p ga0 gnd npn13G2 nx=1
xga1 inj_a if_p ga1 gnd npn13G2 nx=1
xga2 inj_a if_p ga2 gnd npn13G2 nx=1
xga3 inj_a if_p ga3 gnd npn13G2 nx=1
xga4 inj_a if_p ga4 gnd npn13G2 nx=1
xga5 inj_a if_p ga5 gnd npn13G2 nx=1
xga6 inj_a if_p ga6 gnd npn13G2 nx=1
xga7 inj_a if_p ga7 gnd npn13G2 nx=1
xga8 inj_a if_p ga8 gnd npn13G2 nx=1
xga9 inj_a if_p ga9 gnd npn13G2 nx=1
xrga0 ga0 tail gnd rppd w=2u l=1.27u b=0
xrga1 ga1 tail gnd rppd w=2u l=1.27u b=0
xrga2 ga2 tail gnd rppd w=2u l=1.27u b=0
xrga3 ga3 tail gnd rppd w=2u l=1.27u b=0
xrga4 ga4 tail gnd rppd w=2u l=1.27u b=0
xrga5 ga5 tail gnd rppd w=2u l=1.27u b=0
xrga6 ga6 tail gnd rppd w=2u l=1.27u b=0
xrga7 ga7 tail gnd rppd w=2u l=1.27u b=0
xrga8 ga8 tail gnd rppd w=2u l=1.27u b=0
xrga9 ga9 tail gnd rppd w=2u l=1.27u b=0
xgb0 inj_b if_n gb0 gnd npn13G2 nx=1
xgb1 inj_b if_n gb1 gnd npn13G2 nx=1
xgb2 inj_b if_n gb2 gnd npn13G2 nx=1
xgb3 inj_b if_n gb3 gnd npn13G2 nx=1
xgb4 inj_b if_n gb4 gnd npn13G2 nx=1
xgb5 inj_b if_n gb5 gnd npn13G2 nx=1
xgb6 inj_b if_n gb6 gnd npn13G2 nx=1
xgb7 inj_b if_n gb7 gnd npn13G2 nx=1
xgb8 inj_b if_n gb8 gnd npn13G2 nx=1
xgb9 inj_b if_n gb9 gnd npn13G2 nx=1
xrgb0 gb0 tail gnd rppd w=2u l=1.27u b=0
xrgb1 gb1 tail gnd rppd w=2u l=1.27u b=0
xrgb2 gb2 tail gnd rppd w=2u l=1.27u b=0
xrgb3 gb3 tail gnd rppd w=2u l=1.27u b=0
xrgb4 gb4 tail gnd rppd w=2u l=1.27u b=0
xrgb5 gb5 tail gnd rppd w=2u l=1.27u b=0
xrgb6 gb6 tail gnd rppd w=2u l=1.27u b=0
xrgb7 gb7 tail gnd rppd w=2u l=1.27u b=0
xrgb8 gb8 tail gnd rppd w=2u l=1.27u b=0
xrgb9 gb9 tail gnd rppd w=2u l=1.27u b=0
xrif_p vb_gm if_p gnd rppd w=1u l=3.58u b=0
xrif_n vb_gm if_n gnd rppd w=1u l=3.58u b=0
xt0 tail vb_tail t0 gnd npn13G2 nx=2
xt1 tail vb_tail t1 gnd npn13G2 nx=2
xt2 tail vb_tail t2 gnd npn13G2 nx=2
xt3 tail vb_tail t3 gnd npn13G2 nx=2
xt4 tail vb_tail t4 gnd npn13G2 nx=2
xt5 tail vb_tail t5 gnd npn13G2 nx=2
xt6 tail vb_tail t6 gnd npn13G2 nx=2
xt7 tail vb_tail t7 gnd npn13G2 nx=2
xt8 tail vb_tail t8 gnd npn13G2 nx=2
xt9 tail vb_tail t9 gnd npn13G2 nx=2
xrt0 t0 gnd gnd rppd w=4u l=1.27u b=0
xrt1 t1 gnd gnd rppd w=4u l=1.27u b=0
xrt2 t2 gnd gnd rppd w=4u l=1.27u b=0
xrt3 t3 gnd gnd rppd w=4u l=1.27u b=0
xrt4 t4 gnd gnd rppd w=4u l=1.27u b=0
xrt5 t5 gnd gnd rppd w=4u l=1.27u b=0
xrt6 t6 gnd gnd rppd w=4u l=1.27u b=0
xrt7 t7 gnd gnd rppd w=4u l=1.27u b=0
xrt8 t8 gnd gnd rppd w=4u l=1.27u b=0
xrt9 t9 gnd gnd rppd w=4u l=1.27u b=0
cw_outp out_p gnd 8f
cw_outn out_n gnd 8f
cw_lop lo_p gnd 5f
cw_lon lo_n gnd 5f
cw_inja inj_a gnd 6f
cw_injb inj_b gnd 6f
cw_tail tail gnd 10f
.ends mixer_core

* bias_gen
.subckt beta_ref col hb nb gfc gnd re_l=3.58u re_w=1u ls_ng=2 cc_w=12u
xqref rc nb eref gnd npn13G2 nx=1
xrref eref gnd gnd rppd w={re_w} l={re_l} b=0
xmls col col rc gnd sg13_hv_nmos w={5u*ls_ng} l=0.5u ng={ls_ng} ad={1.35p*ls_ng} as={1.35p*ls_ng} pd={7u*ls_ng} ps={7u*ls_ng}
xqhlp gfc hb nb gnd npn13G2 nx=1
xrhlp nb gnd gnd rhigh w=1u l=22u b=0
xccol col gnd cap_cmim w={cc_w} l={cc_w}
.ends beta_ref

.subckt bias_gen vcc gnd iref vb_tail vb_gm vb_quad ib_dac ib_det
xref iref iref nref gfc gnd beta_ref re_l=3.58u re_w=1u
xqm1 m1c nref em1 gnd npn13G2 nx=1
xrm1 em1 gnd gnd rppd w=1u l=3.58u b=0
xmcm1 pd vb_gm m1c gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.7p as=2.7p pd=14u ps=14u
xmpd pd pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpt0 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpt1 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpt2 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpt3 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpt4 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpg ngx pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpdac ib_dac pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpdet ib_det pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xtref nt nt vb_tail gfc gnd beta_ref re_l=1.27u re_w=2u ls_ng=8 cc_w=40u
xcdt vb_tail gnd cap_cmim w=20u l=20u
xrgx ngx ngy gnd rppd w=1u l=30.5u b=0
xqd1 ngy ngy ngz gnd npn13G2 nx=1
xqd2 ngz ngz gnd gnd npn13G2 nx=1
xqgf gfc ngx vb_gm gnd npn13G2 nx=1
xmcgf vcc vcc gfc gnd sg13_hv_nmos w=20u l=0.5u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xqm2 m2c nref em2 gnd npn13G2 nx=1
xrm2 em2 gnd gnd rppd w=1u l=3.58u b=0
xmcm2 vb_gm vb_gm m2c gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.7p as=2.7p pd=14u ps=14u
xcdg vb_gm gnd cap_cmim w=20u l=20u
xrqa vcc qx gnd rhigh w=1u l=87u b=0
xrqb qx gnd gnd rhigh w=1u l=63u b=0
xmpq vb_quad pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmfq gnd qx vb_quad vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xcdq vb_quad gnd cap_cmim w=20u l=20u
.ends bias_gen

* trim_dac
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt dac_level_shift vdig rail gnd in out out_n
xinv1 in_n in vdig gnd sg13g2_inv_1
xinv2 in_b in_n vdig gnd sg13g2_inv_1
xmn1 latch_n in_b gnd gnd sg13_hv_nmos w=8u l=0.45u ng=1 ad=4p as=4p pd=17u ps=17u
xmn2 latch in_n gnd gnd sg13_hv_nmos w=8u l=0.45u ng=1 ad=4p as=4p pd=17u ps=17u
xmp1 latch_n latch rail rail sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=3u ps=3u
xmp2 latch latch_n rail rail sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=3u ps=3u
xmpo1 out latch_n rail rail sg13_hv_pmos w=2u l=0.45u ng=1 ad=1p as=1p pd=5u ps=5u
xmno1 out latch_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=3u ps=3u
xmpo2 out_n latch rail rail sg13_hv_pmos w=2u l=0.45u ng=1 ad=1p as=1p pd=5u ps=5u
xmno2 out_n latch gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=3u ps=3u
.ends dac_level_shift

.subckt trim_dac vcc vdig gnd ib_dac c0 c1 c2 c3 c4 c5 inj_a inj_b
xmref ib_dac ib_dac nb gnd sg13_hv_nmos w=8u l=0.45u ng=1 ad=4p as=4p pd=17u ps=17u
xqref00 nb nb eref00 gnd npn13G2 nx=1
xrref00 eref00 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref01 nb nb eref01 gnd npn13G2 nx=1
xrref01 eref01 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref02 nb nb eref02 gnd npn13G2 nx=1
xrref02 eref02 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref03 nb nb eref03 gnd npn13G2 nx=1
xrref03 eref03 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref04 nb nb eref04 gnd npn13G2 nx=1
xrref04 eref04 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref05 nb nb eref05 gnd npn13G2 nx=1
xrref05 eref05 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref06 nb nb eref06 gnd npn13G2 nx=1
xrref06 eref06 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref07 nb nb eref07 gnd npn13G2 nx=1
xrref07 eref07 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref08 nb nb eref08 gnd npn13G2 nx=1
xrref08 eref08 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref09 nb nb eref09 gnd npn13G2 nx=1
xrref09 eref09 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref10 nb nb eref10 gnd npn13G2 nx=1
xrref10 eref10 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref11 nb nb eref11 gnd npn13G2 nx=1
xrref11 eref11 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref12 nb nb eref12 gnd npn13G2 nx=1
xrref12 eref12 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref13 nb nb eref13 gnd npn13G2 nx=1
xrref13 eref13 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref14 nb nb eref14 gnd npn13G2 nx=1
xrref14 eref14 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref15 nb nb eref15 gnd npn13G2 nx=1
xrref15 eref15 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref16 nb nb eref16 gnd npn13G2 nx=1
xrref16 eref16 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref17 nb nb eref17 gnd npn13G2 nx=1
xrref17 eref17 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref18 nb nb eref18 gnd npn13G2 nx=1
xrref18 eref18 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref19 nb nb eref19 gnd npn13G2 nx=1
xrref19 eref19 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref20 nb nb eref20 gnd npn13G2 nx=1
xrref20 eref20 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref21 nb nb eref21 gnd npn13G2 nx=1
xrref21 eref21 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref22 nb nb eref22 gnd npn13G2 nx=1
xrref22 eref22 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref23 nb nb eref23 gnd npn13G2 nx=1
xrref23 eref23 gnd gnd rhigh w=1u l=22u b=0 m=1
xqref24 nb nb eref24 gnd npn13G2 nx=1
xrref24 eref24 gnd gnd rhigh w=1u l=22u b=0 m=1
xcnb nb gnd cap_cmim w=25u l=25u
xcrail ib_dac gnd cap_cmim w=25u l=25u
xls0 vdig ib_dac gnd c0 gate0 gate0_n dac_level_shift
xls1 vdig ib_dac gnd c1 gate1 gate1_n dac_level_shift
xls2 vdig ib_dac gnd c2 gate2 gate2_n dac_level_shift
xls3 vdig ib_dac gnd c3 gate3 gate3_n dac_level_shift
xls4 vdig ib_dac gnd c4 gate4 gate4_n dac_level_shift
xls5 vdig ib_dac gnd c5 gate5 gate5_n dac_level_shift
xmsa0 inj_a gate0 sink0 gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.2u ps=2.2u
xmsb0 inj_b gate0_n sink0 gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.2u ps=2.2u
xq0_00 sink0 nb e0_00 gnd npn13G2 nx=1
xr0_00 e0_00 gnd gnd rhigh w=1u l=22u b=0 m=1
xmsa1 inj_a gate1 sink1 gnd sg13_hv_nmos w=1.3u l=0.45u ng=1 ad=0.65p as=0.65p pd=3.6u ps=3.6u
xmsb1 inj_b gate1_n sink1 gnd sg13_hv_nmos w=1.3u l=0.45u ng=1 ad=0.65p as=0.65p pd=3.6u ps=3.6u
xq1_00 sink1 nb e1_00 gnd npn13G2 nx=1
xr1_00 e1_00 gnd gnd rhigh w=1u l=22u b=0 m=1
xq1_01 sink1 nb e1_01 gnd npn13G2 nx=1
xr1_01 e1_01 gnd gnd rhigh w=1u l=22u b=0 m=1
xmsa2 inj_a gate2 sink2 gnd sg13_hv_nmos w=2.6u l=0.45u ng=1 ad=1.3p as=1.3p pd=6.2u ps=6.2u
xmsb2 inj_b gate2_n sink2 gnd sg13_hv_nmos w=2.6u l=0.45u ng=1 ad=1.3p as=1.3p pd=6.2u ps=6.2u
xq2_00 sink2 nb e2_00 gnd npn13G2 nx=1
xr2_00 e2_00 gnd gnd rhigh w=1u l=22u b=0 m=1
xq2_01 sink2 nb e2_01 gnd npn13G2 nx=1
xr2_01 e2_01 gnd gnd rhigh w=1u l=22u b=0 m=1
xq2_02 sink2 nb e2_02 gnd npn13G2 nx=1
xr2_02 e2_02 gnd gnd rhigh w=1u l=22u b=0 m=1
xq2_03 sink2 nb e2_03 gnd npn13G2 nx=1
xr2_03 e2_03 gnd gnd rhigh w=1u l=22u b=0 m=1
xmsa3 inj_a gate3 sink3 gnd sg13_hv_nmos w=5.1u l=0.45u ng=1 ad=2.55p as=2.55p pd=11.2u ps=11.2u
xmsb3 inj_b gate3_n sink3 gnd sg13_hv_nmos w=5.1u l=0.45u ng=1 ad=2.55p as=2.55p pd=11.2u ps=11.2u
xq3_00 sink3 nb e3_00 gnd npn13G2 nx=1
xr3_00 e3_00 gnd gnd rhigh w=1u l=22u b=0 m=1
xq3_01 sink3 nb e3_01 gnd npn13G2 nx=1
xr3_01 e3_01 gnd gnd rhigh w=1u l=22u b=0 m=1
xq3_02 sink3 nb e3_02 gnd npn13G2 nx=1
xr3_02 e3_02 gnd gnd rhigh w=1u l=22u b=0 m=1
xq3_03 sink3 nb e3_03 gnd npn13G2 nx=1
xr3_03 e3_03 gnd gnd rhigh w=1u l=22u b=0 m=1
xq3_04 sink3 nb e3_04 gnd npn13G2 nx=1
xr3_04 e3_04 gnd gnd rhigh w=1u l=22u b=0 m=1
xq3_05 sink3 nb e3_05 gnd npn13G2 nx=1
xr3_05 e3_05 gnd gnd rhigh w=1u l=22u b=0 m=1
xq3_06 sink3 nb e3_06 gnd npn13G2 nx=1
xr3_06 e3_06 gnd gnd rhigh w=1u l=22u b=0 m=1
xq3_07 sink3 nb e3_07 gnd npn13G2 nx=1
xr3_07 e3_07 gnd gnd rhigh w=1u l=22u b=0 m=1
xmsa4 inj_a gate4 sink4 gnd sg13_hv_nmos w=10.2u l=0.45u ng=1 ad=5.1p as=5.1p pd=21.4u ps=21.4u
xmsb4 inj_b gate4_n sink4 gnd sg13_hv_nmos w=10.2u l=0.45u ng=1 ad=5.1p as=5.1p pd=21.4u ps=21.4u
xq4_00 sink4 nb e4_00 gnd npn13G2 nx=1
xr4_00 e4_00 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_01 sink4 nb e4_01 gnd npn13G2 nx=1
xr4_01 e4_01 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_02 sink4 nb e4_02 gnd npn13G2 nx=1
xr4_02 e4_02 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_03 sink4 nb e4_03 gnd npn13G2 nx=1
xr4_03 e4_03 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_04 sink4 nb e4_04 gnd npn13G2 nx=1
xr4_04 e4_04 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_05 sink4 nb e4_05 gnd npn13G2 nx=1
xr4_05 e4_05 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_06 sink4 nb e4_06 gnd npn13G2 nx=1
xr4_06 e4_06 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_07 sink4 nb e4_07 gnd npn13G2 nx=1
xr4_07 e4_07 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_08 sink4 nb e4_08 gnd npn13G2 nx=1
xr4_08 e4_08 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_09 sink4 nb e4_09 gnd npn13G2 nx=1
xr4_09 e4_09 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_10 sink4 nb e4_10 gnd npn13G2 nx=1
xr4_10 e4_10 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_11 sink4 nb e4_11 gnd npn13G2 nx=1
xr4_11 e4_11 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_12 sink4 nb e4_12 gnd npn13G2 nx=1
xr4_12 e4_12 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_13 sink4 nb e4_13 gnd npn13G2 nx=1
xr4_13 e4_13 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_14 sink4 nb e4_14 gnd npn13G2 nx=1
xr4_14 e4_14 gnd gnd rhigh w=1u l=22u b=0 m=1
xq4_15 sink4 nb e4_15 gnd npn13G2 nx=1
xr4_15 e4_15 gnd gnd rhigh w=1u l=22u b=0 m=1
xmsa5 inj_a gate5_n sink5 gnd sg13_hv_nmos w=20.5u l=0.45u ng=1 ad=10.25p as=10.25p pd=42u ps=42u
xmsb5 inj_b gate5 sink5 gnd sg13_hv_nmos w=20.5u l=0.45u ng=1 ad=10.25p as=10.25p pd=42u ps=42u
xq5_00 sink5 nb e5_00 gnd npn13G2 nx=1
xr5_00 e5_00 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_01 sink5 nb e5_01 gnd npn13G2 nx=1
xr5_01 e5_01 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_02 sink5 nb e5_02 gnd npn13G2 nx=1
xr5_02 e5_02 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_03 sink5 nb e5_03 gnd npn13G2 nx=1
xr5_03 e5_03 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_04 sink5 nb e5_04 gnd npn13G2 nx=1
xr5_04 e5_04 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_05 sink5 nb e5_05 gnd npn13G2 nx=1
xr5_05 e5_05 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_06 sink5 nb e5_06 gnd npn13G2 nx=1
xr5_06 e5_06 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_07 sink5 nb e5_07 gnd npn13G2 nx=1
xr5_07 e5_07 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_08 sink5 nb e5_08 gnd npn13G2 nx=1
xr5_08 e5_08 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_09 sink5 nb e5_09 gnd npn13G2 nx=1
xr5_09 e5_09 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_10 sink5 nb e5_10 gnd npn13G2 nx=1
xr5_10 e5_10 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_11 sink5 nb e5_11 gnd npn13G2 nx=1
xr5_11 e5_11 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_12 sink5 nb e5_12 gnd npn13G2 nx=1
xr5_12 e5_12 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_13 sink5 nb e5_13 gnd npn13G2 nx=1
xr5_13 e5_13 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_14 sink5 nb e5_14 gnd npn13G2 nx=1
xr5_14 e5_14 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_15 sink5 nb e5_15 gnd npn13G2 nx=1
xr5_15 e5_15 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_16 sink5 nb e5_16 gnd npn13G2 nx=1
xr5_16 e5_16 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_17 sink5 nb e5_17 gnd npn13G2 nx=1
xr5_17 e5_17 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_18 sink5 nb e5_18 gnd npn13G2 nx=1
xr5_18 e5_18 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_19 sink5 nb e5_19 gnd npn13G2 nx=1
xr5_19 e5_19 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_20 sink5 nb e5_20 gnd npn13G2 nx=1
xr5_20 e5_20 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_21 sink5 nb e5_21 gnd npn13G2 nx=1
xr5_21 e5_21 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_22 sink5 nb e5_22 gnd npn13G2 nx=1
xr5_22 e5_22 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_23 sink5 nb e5_23 gnd npn13G2 nx=1
xr5_23 e5_23 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_24 sink5 nb e5_24 gnd npn13G2 nx=1
xr5_24 e5_24 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_25 sink5 nb e5_25 gnd npn13G2 nx=1
xr5_25 e5_25 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_26 sink5 nb e5_26 gnd npn13G2 nx=1
xr5_26 e5_26 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_27 sink5 nb e5_27 gnd npn13G2 nx=1
xr5_27 e5_27 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_28 sink5 nb e5_28 gnd npn13G2 nx=1
xr5_28 e5_28 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_29 sink5 nb e5_29 gnd npn13G2 nx=1
xr5_29 e5_29 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_30 sink5 nb e5_30 gnd npn13G2 nx=1
xr5_30 e5_30 gnd gnd rhigh w=1u l=22u b=0 m=1
xq5_31 sink5 nb e5_31 gnd npn13G2 nx=1
xr5_31 e5_31 gnd gnd rhigh w=1u l=22u b=0 m=1
.ends trim_dac

* detector
.subckt detector vcc gnd en in_p in_n ib_det det_p det_n
xmon enable_bar en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1e-12 as=1e-12 pd=5u ps=5u
xrpull vcc enable_bar gnd rhigh w=0.5u l=55u b=0 m=1
xminvp enable_hv enable_bar vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=1e-12 as=1e-12 pd=5u ps=5u
xminvn enable_hv enable_bar gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.5e-12 as=0.5e-12 pd=3u ps=3u
xmswitch ib_det enable_hv bias gnd sg13_hv_nmos w=10u l=0.45u ng=1 ad=5e-12 as=5e-12 pd=21u ps=21u
xmpulldown bias enable_bar gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1e-12 as=1e-12 pd=5u ps=5u
xqref bias bias ref_e gnd npn13G2 nx=1
xrref ref_e gnd gnd rppd w=1u l=7.7u b=0 m=1
xcin_p in_p tap_p cap_cmim w=7u l=7u
xcin_n in_n tap_n cap_cmim w=7u l=7u
xrb_p input_bias tap_p gnd rppd w=1u l=11.5u b=0 m=1
xrb_n input_bias tap_n gnd rppd w=1u l=11.5u b=0 m=1
xrib vcc input_bias gnd rppd w=1u l=3.85u b=0 m=1
xqib input_bias bias ib_e gnd npn13G2 nx=1
xrib_e ib_e gnd gnd rppd w=1u l=7.7u b=0 m=1
xq1a s1_n tap_p s1_e gnd npn13G2 nx=1
xq1b s1_p tap_n s1_e gnd npn13G2 nx=1
xrl1a vcc s1_n gnd rppd w=1u l=1.92u b=0 m=1
xrl1b vcc s1_p gnd rppd w=1u l=1.92u b=0 m=1
xqt1 s1_e bias t1_e gnd npn13G2 nx=1
xrt1 t1_e gnd gnd rppd w=2u l=3.15u b=0 m=1
xq2a s2_n s1_p s2_e gnd npn13G2 nx=1
xq2b s2_p s1_n s2_e gnd npn13G2 nx=1
xrl2a vcc s2_n gnd rppd w=1u l=1.92u b=0 m=1
xrl2b vcc s2_p gnd rppd w=1u l=1.92u b=0 m=1
xqt2 s2_e bias t2_e gnd npn13G2 nx=1
xrt2 t2_e gnd gnd rppd w=2u l=3.15u b=0 m=1
xq3a s3_n s2_p s3_e gnd npn13G2 nx=1
xq3b s3_p s2_n s3_e gnd npn13G2 nx=1
xrl3a vcc s3_n gnd rppd w=1u l=1.92u b=0 m=1
xrl3b vcc s3_p gnd rppd w=1u l=1.92u b=0 m=1
xqt3 s3_e bias t3_e gnd npn13G2 nx=1
xrt3 t3_e gnd gnd rppd w=2u l=3.15u b=0 m=1
xqf_p vcc s3_p f_p gnd npn13G2 nx=1
xqf_n vcc s3_n f_n gnd npn13G2 nx=1
xrs_p f_p sq_p gnd rppd w=1u l=3.85u b=0 m=1
xrs_n f_n sq_n gnd rppd w=1u l=3.85u b=0 m=1
xcs_p f_p sq_p cap_cmim w=7u l=7u
xcs_n f_n sq_n cap_cmim w=7u l=7u
xqfs_p sq_p bias fs_p_e gnd npn13G2 nx=1
xqfs_n sq_n bias fs_n_e gnd npn13G2 nx=1
xrfs_p fs_p_e gnd gnd rppd w=1u l=3.5u b=0 m=1
xrfs_n fs_n_e gnd gnd rppd w=1u l=3.5u b=0 m=1
xqa1 square sq_p sqa_e gnd npn13G2 nx=1
xqa2 vcc sq_n sqa_e gnd npn13G2 nx=1
xqa3 vcc sq_n sqa_e gnd npn13G2 nx=1
xqb1 square sq_n sqb_e gnd npn13G2 nx=1
xqb2 vcc sq_p sqb_e gnd npn13G2 nx=1
xqb3 vcc sq_p sqb_e gnd npn13G2 nx=1
xqta sqa_e bias ta_e gnd npn13G2 nx=1
xrta ta_e gnd gnd rppd w=1u l=7.7u b=0 m=1
xqtb sqb_e bias tb_e gnd npn13G2 nx=1
xrtb tb_e gnd gnd rppd w=1u l=7.7u b=0 m=1
xmd square square vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=2e-12 as=3e-12 pd=9u ps=13u
xmo fold square vcc vcc sg13_hv_pmos w=6u l=0.5u ng=2 ad=1.5e-12 as=2.3e-12 pd=7u ps=10u
xro fold fold_d gnd rppd w=1u l=30u b=0 m=1
xqd fold_d fold_d gnd gnd npn13G2 nx=1
xc1 fold gnd cap_cmim w=7u l=7u
xr2 fold filter gnd rppd w=1u l=12.7u b=0 m=1
xc2 filter gnd cap_cmim w=7u l=7u
xqo vcc filter det_p gnd npn13G2 nx=1
xqos det_p bias os_e gnd npn13G2 nx=1
xros os_e gnd gnd rppd w=1u l=7.7u b=0 m=1
xrcm_p sq_p replica_in gnd rppd w=1u l=19.2u b=0 m=1
xrcm_n sq_n replica_in gnd rppd w=1u l=19.2u b=0 m=1
xra1 rsquare replica_in ra_e gnd npn13G2 nx=1
xra2 vcc replica_in ra_e gnd npn13G2 nx=1
xra3 vcc replica_in ra_e gnd npn13G2 nx=1
xrb1 rsquare replica_in rb_e gnd npn13G2 nx=1
xrb2 vcc replica_in rb_e gnd npn13G2 nx=1
xrb3 vcc replica_in rb_e gnd npn13G2 nx=1
xqrta ra_e bias rta_e gnd npn13G2 nx=1
xrrta rta_e gnd gnd rppd w=1u l=7.7u b=0 m=1
xqrtb rb_e bias rtb_e gnd npn13G2 nx=1
xrrtb rtb_e gnd gnd rppd w=1u l=7.7u b=0 m=1
xmrd rsquare rsquare vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=2e-12 as=3e-12 pd=9u ps=13u
xmro rfold rsquare vcc vcc sg13_hv_pmos w=6u l=0.5u ng=2 ad=1.5e-12 as=2.3e-12 pd=7u ps=10u
xrro rfold rfold_d gnd rppd w=1u l=30u b=0 m=1
xqrd rfold_d rfold_d gnd gnd npn13G2 nx=1
xrc1 rfold gnd cap_cmim w=7u l=7u
xrr2 rfold rfilter gnd rppd w=1u l=12.7u b=0 m=1
xrc2 rfilter gnd cap_cmim w=7u l=7u
xqro vcc rfilter det_n gnd npn13G2 nx=1
xqros det_n bias ros_e gnd npn13G2 nx=1
xrros ros_e gnd gnd rppd w=1u l=7.7u b=0 m=1
.ends detector

* comparator
.subckt comp_bias vdig gnd vbias
xrbias vdig vbias gnd rhigh w=0.5u l=13u b=0 m=1
xmbias vbias vbias gnd gnd sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends comp_bias

.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
.ends sg13g2_buf_2

.subckt sg13g2_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
.ends sg13g2_inv_2

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN10 net5 clkneg net12 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN12 net2 net5 net11 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN13 net11 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN14 Q_N net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Db D net10 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN1 net10 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN4 Db clkneg net6 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN5 net6 clkpos net9 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN6 net9 net4 net8 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN7 net8 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN8 net4 net6 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN9 net4 clkpos net5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN3 clkpos clkneg VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN16 Q net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN15 net1 net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP11 net5 clkpos net3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP12 net2 net5 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP13 net2 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP14 Q_N net5 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP4 Db clkpos net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP0 Db RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP1 Db D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP5 net7 net4 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP6 net6 clkneg net7 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP7 net6 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 clkpos clkneg VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP8 net4 net6 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP9 net4 clkneg net5 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP16 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP10 net3 net2 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP15 net1 net5 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_dfrbp_1

.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
XP3 X net3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 net3 net2 VDD VDD sg13_lv_pmos w=1.000u l=500.0n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP1 net2 net1 VDD VDD sg13_lv_pmos w=1.000u l=500.0n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN3 X net3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net3 net2 VSS VSS sg13_lv_nmos w=420.00n l=500.0n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN1 net2 net1 VSS VSS sg13_lv_nmos w=420.00n l=500.0n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN0 net1 A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
.ends sg13g2_dlygate4sd3_1

.subckt sg13g2_nand2_2 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=1.44u l=130.00n ng=2 ad=2.736e-13 as=4.896e-13 pd=2.2e-06 ps=4.24e-06 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=1.44u l=130.00n ng=2 ad=2.736e-13 as=4.896e-13 pd=2.2e-06 ps=4.24e-06 m=1
.ends sg13g2_nand2_2

.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_nand2_1

.subckt sg13g2_and2_1 X A B VDD VSS
XN0 net4 A net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN2 X net4 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 net2 B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XP0 net4 B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP2 X net4 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 net4 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
.ends sg13g2_and2_1

.subckt sg13g2_dlygate4sd1_1 X A VDD VSS
XP3 X net3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 net3 net2 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP1 net2 net1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN3 X net3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net3 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN1 net2 net1 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN0 net1 A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
.ends sg13g2_dlygate4sd1_1

.subckt sg13g2_or2_1 X A B VDD VSS
XP1 net2 B net3 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP0 net3 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP2 X net2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net2 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN0 net2 B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN2 X net2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_or2_1

.subckt sg13g2_nor2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_nor2_1

.subckt comp_stage vdig gnd vbias in_p in_n out_p out_n win=4u lin=0.13u wtail=2u lload=10u wload=1u
xm1 out_p in_p tail gnd sg13_lv_nmos w={win} l={lin} ng=1 ad={win*0.34u} as={win*0.34u} pd={2*win+0.68u} ps={2*win+0.68u}
xm2 out_n in_n tail gnd sg13_lv_nmos w={win} l={lin} ng=1 ad={win*0.34u} as={win*0.34u} pd={2*win+0.68u} ps={2*win+0.68u}
xm3 tail vbias gnd gnd sg13_lv_nmos w={wtail} l=1u ng=1 ad={wtail*0.34u} as={wtail*0.34u} pd={2*wtail+0.68u} ps={2*wtail+0.68u}
xr1 vdig out_p gnd rhigh w={wload} l={lload} b=0 m=1
xr2 vdig out_n gnd rhigh w={wload} l={lload} b=0 m=1
.ends comp_stage

.subckt comp_switch vdig gnd a b on on_n wp=2u
xmn a on b gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp a on_n b vdig sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends comp_switch

.subckt comp_preamp vdig gnd vbias in_p in_n gate1_p gate1_n fb1_p fb1_n gate2_p gate2_n fb2_p fb2_n gate3_p gate3_n fb3_p fb3_n out_p out_n az1 az1_n az2 az2_n az3 az3_n
xcs1 in_p fb1_p cap_cmim w=16u l=16u
xcs2 in_n fb1_n cap_cmim w=16u l=16u
xa1 vdig gnd vbias gate1_p gate1_n d1_n d1_p comp_stage win=16u lin=0.13u wtail=16u lload=5.5u wload=2u
xsw1p vdig gnd d1_n fb1_p az1 az1_n comp_switch wp=10u
xsw1n vdig gnd d1_p fb1_n az1 az1_n comp_switch wp=10u
xcc1 d1_n fb2_p cap_cmim w=8u l=8u
xcc2 d1_p fb2_n cap_cmim w=8u l=8u
xa2 vdig gnd vbias gate2_p gate2_n d2_n d2_p comp_stage win=4u lin=0.13u wtail=4u lload=11u wload=1u
xsw2p vdig gnd d2_n fb2_p az2 az2_n comp_switch wp=2u
xsw2n vdig gnd d2_p fb2_n az2 az2_n comp_switch wp=2u
xcc3 d2_n fb3_p cap_cmim w=10u l=10u
xcc4 d2_p fb3_n cap_cmim w=10u l=10u
xa3 vdig gnd vbias gate3_p gate3_n out_n out_p comp_stage win=8u lin=0.5u wtail=4u lload=11u wload=1u
xsw3p vdig gnd out_n fb3_p az3 az3_n comp_switch wp=2u
xsw3n vdig gnd out_p fb3_n az3 az3_n comp_switch wp=2u
.ends comp_preamp

.subckt comp_strongarm vdig gnd clk_latch in_p in_n out_p out_n
xmtail tail clk_latch gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmin1 node_x in_p tail gnd sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmin2 node_y in_n tail gnd sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn1 out_n out_p node_x gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn2 out_p out_n node_y gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp1 out_n out_p vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 out_p out_n vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr1 out_n clk_latch vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr2 out_p clk_latch vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr3 node_x clk_latch vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr4 node_y clk_latch vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends comp_strongarm

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt comp_half vdig gnd vbias in_p in_n az1 az1_n az2 az2_n az3 az3_n clk_latch dec_p dec_n
xpre vdig gnd vbias in_p in_n g1_p g1_n g1_p g1_n g2_p g2_n g2_p g2_n g3_p g3_n g3_p g3_n out_p out_n az1 az1_n az2 az2_n az3 az3_n comp_preamp
xsa vdig gnd clk_latch out_p out_n sa_p sa_n comp_strongarm
xinvp dec_p sa_p vdig gnd sg13g2_inv_1
xinvn dec_n sa_n vdig gnd sg13g2_inv_1
.ends comp_half

.subckt sg13g2_nor3_1 Y A B C VDD VSS
XP2 Y C net2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 net2 B net3 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net3 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1 ad=2.618e-13 as=2.618e-13 pd=2.22e-06 ps=2.22e-06 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1 ad=2.618e-13 as=2.618e-13 pd=2.22e-06 ps=2.22e-06 m=1
XN2 Y C VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1 ad=2.618e-13 as=2.618e-13 pd=2.22e-06 ps=2.22e-06 m=1
.ends sg13g2_nor3_1

.subckt comparator vdig gnd clk rst_n in_p in_n lower
xbias vdig gnd vbias comp_bias
xckb clk_b clk vdig gnd sg13g2_buf_2
xcki clk_n clk_b vdig gnd sg13g2_inv_2
xtoggle sel sel_n clk_n sel_n rst_n vdig gnd sg13g2_dfrbp_1
xretime sel_late sel_late_n clk_b sel rst_n vdig gnd sg13g2_dfrbp_1
xdlyw1 clk_d1 clk_b vdig gnd sg13g2_dlygate4sd3_1
xdlyw2 clk_d clk_d1 vdig gnd sg13g2_dlygate4sd3_1
xwindow az_window clk_n clk_d vdig gnd sg13g2_nand2_2
xsela sel_a sel_n rst_n vdig gnd sg13g2_nand2_1
xselb sel_b sel rst_n vdig gnd sg13g2_nand2_1
xaza1 aza1 sel_a az_window vdig gnd sg13g2_and2_1
xaza1n aza1_n sel_a az_window vdig gnd sg13g2_nand2_1
xdlya2 aza1_d aza1 vdig gnd sg13g2_dlygate4sd1_1
xaza2 aza2 aza1 aza1_d vdig gnd sg13g2_or2_1
xaza2n aza2_n aza1 aza1_d vdig gnd sg13g2_nor2_1
xdlya3 aza2_d aza2 vdig gnd sg13g2_dlygate4sd1_1
xaza3 aza3 aza2 aza2_d vdig gnd sg13g2_or2_1
xaza3n aza3_n aza2 aza2_d vdig gnd sg13g2_nor2_1
xazb1 azb1 sel_b az_window vdig gnd sg13g2_and2_1
xazb1n azb1_n sel_b az_window vdig gnd sg13g2_nand2_1
xdlyb2 azb1_d azb1 vdig gnd sg13g2_dlygate4sd1_1
xazb2 azb2 azb1 azb1_d vdig gnd sg13g2_or2_1
xazb2n azb2_n azb1 azb1_d vdig gnd sg13g2_nor2_1
xdlyb3 azb2_d azb2 vdig gnd sg13g2_dlygate4sd1_1
xazb3 azb3 azb2 azb2_d vdig gnd sg13g2_or2_1
xazb3n azb3_n azb2 azb2_d vdig gnd sg13g2_nor2_1
xlata lat_a sel_late_n clk_n vdig gnd sg13g2_and2_1
xlatb lat_b sel_late clk_n vdig gnd sg13g2_and2_1
xhalfa vdig gnd vbias in_p in_n aza1 aza1_n aza2 aza2_n aza3 aza3_n lat_a lower_a higher_a comp_half
xhalfb vdig gnd vbias in_p in_n azb1 azb1_n azb2 azb2_n azb3 azb3_n lat_b lower_b higher_b comp_half
xnorq q higher_a higher_b q_n vdig gnd sg13g2_nor3_1
xnorqn q_n lower_a lower_b q vdig gnd sg13g2_nor3_1
xbufout lower q vdig gnd sg13g2_buf_2
.ends comparator
