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
