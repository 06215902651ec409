* bias_gen
.subckt bias_gen vcc gnd iref vb_tail vb_gm vb_quad ib_dac ib_det
xqref rc nref eref gnd npn13G2 nx=1
xrref eref gnd gnd rppd w=1u l=3.58u b=0
xmlsr iref iref rc gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.7p as=2.7p pd=14u ps=14u
xqhlp gfc iref nref gnd npn13G2 nx=1
xrhlp nref gnd gnd rhigh w=1u l=22u b=0
xccref iref gnd cap_cmim w=12u l=12u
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
xqt tc nbt et gnd npn13G2 nx=1
xrt et gnd gnd rppd w=2u l=1.27u b=0
xmlst nt nt tc gnd sg13_hv_nmos w=20u l=0.5u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xqth gfc nt vb_tail gnd npn13G2 nx=1
xrth vb_tail gnd gnd rhigh w=1u l=22u b=0
xrtb vb_tail nbt gnd rppd w=1u l=0.5u b=0
xcct nt gnd cap_cmim w=12u l=12u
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
