* cal_ctrl in Icarus for the Verilog-A model: XSPICE bridges with the delays of the transistor benches,
* and no kit cells, whose MOSFETs would cost more than the whole model.
.subckt cal_ctrl_model vdig gnd clk rst_n start fine load ci0 ci1 ci2 ci3 ci4 ci5 lower busy done c0 c1 c2 c3 c4 c5
+ az_a az_b lat_a lat_b

* INPUT BRIDGES
ain [%vd(clk gnd) %vd(rst_n gnd) %vd(start gnd) %vd(fine gnd) %vd(load gnd)
+    %vd(ci0 gnd) %vd(ci1 gnd) %vd(ci2 gnd) %vd(ci3 gnd) %vd(ci4 gnd) %vd(ci5 gnd)
+    %vd(lower gnd)]
+   [d_clk d_rst_n d_start d_fine d_load d_ci0 d_ci1 d_ci2 d_ci3 d_ci4 d_ci5 d_lower] cal_ctrl_in
.model cal_ctrl_in adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p

* LOGIC
* Pin order follows the wrapper's vectors, first pin on the MSB. The image is built into the run
* folder, because ngspice lowers the case of the path.
adut [d_clk d_rst_n d_start d_fine d_load d_ci0 d_ci1 d_ci2 d_ci3 d_ci4 d_ci5 d_lower]
+    [d_busy d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_az_a_n d_az_b_n d_lat_a d_lat_b] cal_ctrl_cosim
.model cal_ctrl_cosim d_cosim simulation="ivlng" sim_args=["cal_ctrl.vvp"] delay=10p

* PHASE INVERTERS
* The wrapper's auto-zero phases come inverted. One gate delay each, in place of the kit
* inverters of the transistor benches.
ainv_a d_az_a_n d_az_a phase_inverter
ainv_b d_az_b_n d_az_b phase_inverter
.model phase_inverter d_inverter rise_delay=20p fall_delay=20p

* OUTPUT BRIDGES
aout [d_busy d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_az_a d_az_b d_lat_a d_lat_b]
+    [%vd(busy gnd) %vd(done gnd) %vd(c0 gnd) %vd(c1 gnd) %vd(c2 gnd) %vd(c3 gnd)
+     %vd(c4 gnd) %vd(c5 gnd) %vd(az_a gnd) %vd(az_b gnd) %vd(lat_a gnd) %vd(lat_b gnd)]
+    cal_ctrl_out
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p

.ends
