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
