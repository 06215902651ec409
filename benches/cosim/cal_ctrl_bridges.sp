.subckt cal_ctrl_xspice vdig gnd clk rst_n start fine load ci0 ci1 ci2 ci3 ci4 ci5 lower busy done c0 c1 c2 c3 c4 c5
+ az_a az_b lat_a lat_b

* INPUT BRIDGES
* lower passes a kit buffer, so the comparator's output latch drives the input of a real gate.
* The other inputs come from bench sources, which a bridge reads without loading.
xbi_lower lower_b lower vdig gnd sg13g2_buf_1
ain [%vd(clk gnd) %vd(rst_n gnd) %vd(start gnd) %vd(fine gnd) %vd(load gnd)
+    %vd(ci0 gnd) %vd(ci1 gnd) %vd(ci2 gnd) %vd(ci3 gnd) %vd(ci4 gnd) %vd(ci5 gnd)
+    %vd(lower_b gnd)]
+   [d_clk d_rst_n d_start d_fine d_load d_ci0 d_ci1 d_ci2 d_ci3 d_ci4 d_ci5 d_lower] cal_ctrl_in
.model cal_ctrl_in adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p

* LOGIC
* Pin order must follow the wrapper's vectors, first pin on the MSB.
* The sign-off tool puts the project root in place of $ROOT and links the file into the run folder,
* because ngspice lowers the case of the path. Substitute $ROOT when running by hand. Build the .vvp
* first (benches/cosim/build.tcl), since a missing file can hang ngspice or leave every output at 0.
adut [d_clk d_rst_n d_start d_fine d_load d_ci0 d_ci1 d_ci2 d_ci3 d_ci4 d_ci5 d_lower]
+    [d_busy d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_az_a_n d_az_b_n d_lat_a d_lat_b] cal_ctrl_cosim
.model cal_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_ctrl.vvp"] delay=10p

* OUTPUT BRIDGES
* The code and busy lines end on gates inside the DAC and the detector, which a 100 ps ramp drives
* as a logic cell would.
aout [d_busy d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_az_a_n d_az_b_n d_lat_a d_lat_b]
+    [%vd(busy gnd) %vd(done gnd) %vd(c0 gnd) %vd(c1 gnd) %vd(c2 gnd) %vd(c3 gnd)
+     %vd(c4 gnd) %vd(c5 gnd) %vd(az_a_n gnd) %vd(az_b_n gnd) %vd(lat_a gnd) %vd(lat_b gnd)]
+    cal_ctrl_out
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p

* PHASE INVERTERS
* The auto-zero phases come inverted from the shim and drive the comparator's switch gates, whose
* charge must come from a real driver for the injection to be right. Each latch phase ends on one
* inverter inside the comparator and needs none.
xbo_az_a az_a az_a_n vdig gnd sg13g2_inv_1
xbo_az_b az_b az_b_n vdig gnd sg13g2_inv_1

.ends
