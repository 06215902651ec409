* bias_gen
.subckt bias_gen vcc gnd iref vb_tail vb_gm vb_quad ib_dac ib_det
xqref iref nref eref gnd npn13G2 nx=1
xrref eref gnd gnd rppd w=1u l=3.58u b=0
xqhlp vcc iref nref gnd npn13G2 nx=1
xrhlp nref gnd gnd rppd w=1u l=30u b=0
xccref iref gnd cap_cmim w=12u l=12u
xqm1 pd nref em1 gnd npn13G2 nx=1
xrm1 em1 gnd gnd rppd w=1u l=3.58u b=0
xmpd pd pd vcc vcc sg13_hv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=12u ps=12u
xmpt0 nt pd vcc vcc sg13_hv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=12u ps=12u
xmpt1 nt pd vcc vcc sg13_hv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=12u ps=12u
xmpt2 nt pd vcc vcc sg13_hv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=12u ps=12u
xmpt3 nt pd vcc vcc sg13_hv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=12u ps=12u
xmpt4 nt pd vcc vcc sg13_hv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=12u ps=12u
xmpg ngx pd vcc vcc sg13_hv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=12u ps=12u
xmpdac ib_dac pd vcc vcc sg13_hv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=12u ps=12u
xmpdet ib_det pd vcc vcc sg13_hv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=12u ps=12u
xqt nt nbt et gnd npn13G2 nx=1
xrt et gnd gnd rppd w=2u l=1.27u b=0
xqth vcc nt vb_tail gnd npn13G2 nx=1
xrth vb_tail gnd gnd rppd w=1u l=30u b=0
xrtb vb_tail nbt gnd rppd w=1u l=0.5u b=0
xcct nt gnd cap_cmim w=12u l=12u
xcdt vb_tail gnd cap_cmim w=20u l=20u
xrgx ngx ngy gnd rppd w=1u l=30.5u b=0
xqd1 ngy ngy ngz gnd npn13G2 nx=1
xqd2 ngz ngz gnd gnd npn13G2 nx=1
xqgf vcc ngx vb_gm gnd npn13G2 nx=1
xqm2 vb_gm nref em2 gnd npn13G2 nx=1
xrm2 em2 gnd gnd rppd w=1u l=3.58u b=0
xcdg vb_gm gnd cap_cmim w=20u l=20u
xrqa vcc vb_quad gnd rppd w=1u l=10.5u b=0
xrqb vb_quad gnd gnd rppd w=1u l=66u b=0
xcdq vb_quad gnd cap_cmim w=20u l=20u
.ends bias_gen
