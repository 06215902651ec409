.subckt cal_ctrl_xspice vdig gnd clk rst_n start fine load ci0 ci1 ci2 ci3 ci4 ci5 lower busy done c0 c1 c2 c3 c4 c5

* INPUT BUFFERS
* Each pin drives a kit buffer, so the source sees a real gate and the bridge sees CMOS edges.
xbi_clk   clk_b   clk   vdig gnd sg13g2_buf_1
xbi_rst   rst_n_b rst_n vdig gnd sg13g2_buf_1
xbi_start start_b start vdig gnd sg13g2_buf_1
xbi_fine  fine_b  fine  vdig gnd sg13g2_buf_1
xbi_load  load_b  load  vdig gnd sg13g2_buf_1
xbi_ci0   ci0_b   ci0   vdig gnd sg13g2_buf_1
xbi_ci1   ci1_b   ci1   vdig gnd sg13g2_buf_1
xbi_ci2   ci2_b   ci2   vdig gnd sg13g2_buf_1
xbi_ci3   ci3_b   ci3   vdig gnd sg13g2_buf_1
xbi_ci4   ci4_b   ci4   vdig gnd sg13g2_buf_1
xbi_ci5   ci5_b   ci5   vdig gnd sg13g2_buf_1
xbi_lower lower_b lower vdig gnd sg13g2_buf_1

* INPUT BRIDGES
ain [%vd(clk_b gnd) %vd(rst_n_b gnd) %vd(start_b gnd) %vd(fine_b gnd) %vd(load_b gnd)
+    %vd(ci0_b gnd) %vd(ci1_b gnd) %vd(ci2_b gnd) %vd(ci3_b gnd) %vd(ci4_b gnd) %vd(ci5_b gnd)
+    %vd(lower_b gnd)]
+   [d_clk d_rst_n d_start d_fine d_load d_ci0 d_ci1 d_ci2 d_ci3 d_ci4 d_ci5 d_lower] cal_ctrl_in
.model cal_ctrl_in adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p

* LOGIC
* Pin order must follow the wrapper's vectors, first pin on the MSB.
* The sign-off tool puts the project root in place of $ROOT and links the file into the run folder,
* because ngspice lowers the case of the path. Substitute $ROOT when running by hand. Build the .vvp
* first (benches/cosim/build.tcl), since a missing file can hang ngspice or leave every output at 0.
adut [d_clk d_rst_n d_start d_fine d_load d_ci0 d_ci1 d_ci2 d_ci3 d_ci4 d_ci5 d_lower]
+    [d_busy d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5] cal_ctrl_cosim
.model cal_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_ctrl.vvp"] delay=10p

* OUTPUT BRIDGES
aout [d_busy d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5]
+    [%vd(busy_a gnd) %vd(done_a gnd) %vd(c0_a gnd) %vd(c1_a gnd) %vd(c2_a gnd) %vd(c3_a gnd)
+     %vd(c4_a gnd) %vd(c5_a gnd)] cal_ctrl_out
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbo_busy busy busy_a vdig gnd sg13g2_buf_1
xbo_done done done_a vdig gnd sg13g2_buf_1
xbo_c0   c0   c0_a   vdig gnd sg13g2_buf_1
xbo_c1   c1   c1_a   vdig gnd sg13g2_buf_1
xbo_c2   c2   c2_a   vdig gnd sg13g2_buf_1
xbo_c3   c3   c3_a   vdig gnd sg13g2_buf_1
xbo_c4   c4   c4_a   vdig gnd sg13g2_buf_1
xbo_c5   c5   c5_a   vdig gnd sg13g2_buf_1

.ends
