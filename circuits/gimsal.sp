.subckt gimsal vcc vdig gnd if_p if_n lo_p lo_n rf_p rf_n iref clk rst_n det_en c0 c1 c2 c3 c4 c5 lower

* COUPLING
* 2 pF against the 1 kohm IF bias is 80 ohm at 1 GHz
xcifp if_p gm_p cap_cmim w=36.5u l=36.5u
xcifn if_n gm_n cap_cmim w=36.5u l=36.5u
* 1 pF is 4 ohm at 40 GHz, small against the quad base and the balun
xclop lo_p qb_p cap_cmim w=26u l=26u
xclon lo_n qb_n cap_cmim w=26u l=26u
xcrfp out_p rf_p cap_cmim w=26u l=26u
xcrfn out_n rf_n cap_cmim w=26u l=26u

* CORE AND BIAS
xcore vcc gnd gm_p gm_n qb_p qb_n out_p out_n inj_a inj_b vb_tail vb_gm vb_quad mixer_core
xbias vcc gnd iref vb_tail vb_gm vb_quad ib_dac ib_det bias_gen

* TRIM
xdac vcc vdig gnd ib_dac c0 c1 c2 c3 c4 c5 inj_a inj_b trim_dac

* CALIBRATION SENSE
xdet vcc gnd det_en out_p out_n ib_det det_p det_n detector
xcmp vdig gnd clk rst_n det_p det_n lower comparator
.ends gimsal
