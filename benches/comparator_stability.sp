* Gimsal comparator stability: auto-zero loops of one half, each opened at its stage's gate

* SUPPLY AND PHASES
vcz_vdig cz_vdig 0 {vdig}
vcz_az cz_az 0 {vdig}
vcz_lat cz_lat_n 0 {vdig}

* DETECTOR OUTPUT AND REPLICA
* emitter-follower outputs as 1 kohm sources at mid common mode
vcz_in cz_in_src 0 0.6
rcz_inp cz_in_src cz_in_p 1k
rcz_inn cz_in_src cz_in_n 1k

* LOOP BREAKS
* A 1 GH choke carries the DC from the feedback node to the gate and opens the loop at every
* frequency of interest. The test signal reaches the gate through 1 F, differentially.
vcz_tp cz_test_p 0 dc 0 ac 0.5
vcz_tn cz_test_n 0 dc 0 ac 0.5 180

* first stage open
lcz_b1p cz_f1_p1 cz_g1_p1 1g
lcz_b1n cz_f1_n1 cz_g1_n1 1g
ccz_t1p cz_test_p cz_g1_p1 1
ccz_t1n cz_test_n cz_g1_n1 1
xcz_bias1 cz_vdig 0 cz_vbias1 comp_bias
xcz_pre1 cz_vdig 0 cz_vbias1 cz_in_p cz_in_n cz_g1_p1 cz_g1_n1 cz_f1_p1 cz_f1_n1 cz_g2_1p cz_g2_1n
+ cz_g2_1p cz_g2_1n cz_g3_1p cz_g3_1n cz_g3_1p cz_g3_1n cz_out1_p cz_out1_n cz_az cz_az cz_az comp_preamp
xcz_load1 cz_vdig 0 cz_lat_n cz_out1_p cz_out1_n cz_load1_p cz_load1_n comp_strongarm

* second stage open
lcz_b2p cz_f2_p2 cz_g2_p2 1g
lcz_b2n cz_f2_n2 cz_g2_n2 1g
ccz_t2p cz_test_p cz_g2_p2 1
ccz_t2n cz_test_n cz_g2_n2 1
xcz_bias2 cz_vdig 0 cz_vbias2 comp_bias
xcz_pre2 cz_vdig 0 cz_vbias2 cz_in_p cz_in_n cz_g1_2p cz_g1_2n cz_g1_2p cz_g1_2n cz_g2_p2 cz_g2_n2
+ cz_f2_p2 cz_f2_n2 cz_g3_2p cz_g3_2n cz_g3_2p cz_g3_2n cz_out2_p cz_out2_n cz_az cz_az cz_az comp_preamp
xcz_load2 cz_vdig 0 cz_lat_n cz_out2_p cz_out2_n cz_load2_p cz_load2_n comp_strongarm

* third stage open
lcz_b3p cz_f3_p3 cz_g3_p3 1g
lcz_b3n cz_f3_n3 cz_g3_n3 1g
ccz_t3p cz_test_p cz_g3_p3 1
ccz_t3n cz_test_n cz_g3_n3 1
xcz_bias3 cz_vdig 0 cz_vbias3 comp_bias
xcz_pre3 cz_vdig 0 cz_vbias3 cz_in_p cz_in_n cz_g1_3p cz_g1_3n cz_g1_3p cz_g1_3n cz_g2_3p cz_g2_3n
+ cz_g2_3p cz_g2_3n cz_g3_p3 cz_g3_n3 cz_f3_p3 cz_f3_n3 cz_out3_p cz_out3_n cz_az cz_az cz_az comp_preamp
xcz_load3 cz_vdig 0 cz_lat_n cz_out3_p cz_out3_n cz_load3_p cz_load3_n comp_strongarm

.control
set num_threads=1
op
print v(cz_vbias1) v(cz_g1_p1) v(cz_g2_p2) v(cz_g3_p3) v(cz_out3_p) i(vcz_vdig)
ac dec 40 1e4 1e11
let cz_loop1 = -(v(cz_f1_p1) - v(cz_f1_n1))/(v(cz_g1_p1) - v(cz_g1_n1))
let cz_loop2 = -(v(cz_f2_p2) - v(cz_f2_n2))/(v(cz_g2_p2) - v(cz_g2_n2))
let cz_loop3 = -(v(cz_f3_p3) - v(cz_f3_n3))/(v(cz_g3_p3) - v(cz_g3_n3))
let cz_worst = 360
let cz_n = 1
while cz_n le 3
  let cz_mag = db(cz_loop{$&cz_n})
  let cz_phase = 180/pi*cph(cz_loop{$&cz_n})
  meas ac cz_funity when cz_mag=0 fall=1
  meas ac cz_ph_unity find cz_phase at=cz_funity
  meas ac cz_dc_gain find cz_mag at=1e4
  let cz_margin = 180 + cz_ph_unity
  let cz_funity_mhz = cz_funity/1e6
  echo loop $&cz_n dc_gain_db $&cz_dc_gain unity_mhz $&cz_funity_mhz margin_deg $&cz_margin
  if cz_margin lt cz_worst
    let cz_worst = cz_margin
  end
  let cz_n = cz_n + 1
end
let phase_margin_deg = cz_worst
echo phase_margin_deg = $&phase_margin_deg
.endc
.end
