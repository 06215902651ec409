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
