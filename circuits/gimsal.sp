* The whole circuit: the LO path with its calibration sense, and the comparator.
.subckt gimsal vcc vdig gnd if_p if_n lo_p lo_n rf_p rf_n iref det_en az_a az_b lat_a lat_b
+ c0 c1 c2 c3 c4 c5 lower
xrf vcc vdig gnd if_p if_n lo_p lo_n rf_p rf_n iref det_en c0 c1 c2 c3 c4 c5 det_p det_n gimsal_rf
xcmp vdig gnd az_a az_b lat_a lat_b det_p det_n lower comparator
.ends gimsal

* The LO path: couplings, core, bias, DAC and detector, with the wire loads between them. The
* comparator samples det_p/det_n and is the only block it leaves out; benches of the RF port,
* which the idle comparator does not reach, take this cell and save the comparator's MOSFETs.
.subckt gimsal_rf vcc vdig gnd if_p if_n lo_p lo_n rf_p rf_n iref det_en c0 c1 c2 c3 c4 c5
+ det_p det_n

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

* ESTIMATED WIRE LOAD
* Nets between blocks, about 0.1 fF/um of Metal3 to substrate over the lengths of the floor plan.
* The DAC and detector sit beside the core, so inj_a/inj_b and the detector taps are short.
cw_inja inj_a gnd 15f
cw_injb inj_b gnd 15f
cw_tapp out_p gnd 10f
cw_tapn out_n gnd 10f
cw_rfp rf_p gnd 10f
cw_rfn rf_n gnd 10f
cw_qbp qb_p gnd 8f
cw_qbn qb_n gnd 8f
cw_gmp gm_p gnd 10f
cw_gmn gm_n gnd 10f
cw_vbt vb_tail gnd 20f
cw_vbg vb_gm gnd 20f
cw_vbq vb_quad gnd 20f
cw_ibdac ib_dac gnd 20f
cw_ibdet ib_det gnd 30f
cw_detp det_p gnd 30f
cw_detn det_n gnd 30f
.ends gimsal_rf
