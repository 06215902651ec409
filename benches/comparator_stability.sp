* Gimsal comparator stability: auto-zero loops of one preamplifier, each opened at its stage's gate

* SUPPLY, BIAS AND AUTO-ZERO CONTROL
vvdig vdig 0 {vdig}
vaz az 0 {vdig}
vazn az_n 0 0
xbias vdig 0 vbias comp_bias

* DETECTOR OUTPUT AND REPLICA
* emitter-follower outputs modelled as 1 kohm sources at mid common mode
vin in_src 0 0.6
rinp in_src in_p 1k
rinn in_src in_n 1k

* LOOP BREAKS
* A 1 GH choke keeps the DC path from the feedback node to the gate and opens the loop at every
* frequency of interest. The test signal reaches the gate through 1 F, differentially.
vtp test_p 0 dc 0 ac 0.5
vtn test_n 0 dc 0 ac 0.5 180

* first stage loop open
lb1p f1_p1 g1_p1 1g
lb1n f1_n1 g1_n1 1g
ct1p test_p g1_p1 1
ct1n test_n g1_n1 1
xpre1 vdig 0 vbias in_p in_n g1_p1 g1_n1 f1_p1 f1_n1 g2_1p g2_1n g2_1p g2_1n g3_1p g3_1n g3_1p g3_1n
+ out1_p out1_n az az_n az az_n az az_n comp_preamp
xload1 vdig 0 az_n out1_p out1_n load1_p load1_n comp_strongarm

* second stage loop open
lb2p f2_p2 g2_p2 1g
lb2n f2_n2 g2_n2 1g
ct2p test_p g2_p2 1
ct2n test_n g2_n2 1
xpre2 vdig 0 vbias in_p in_n g1_2p g1_2n g1_2p g1_2n g2_p2 g2_n2 f2_p2 f2_n2 g3_2p g3_2n g3_2p g3_2n
+ out2_p out2_n az az_n az az_n az az_n comp_preamp
xload2 vdig 0 az_n out2_p out2_n load2_p load2_n comp_strongarm

* third stage loop open
lb3p f3_p3 g3_p3 1g
lb3n f3_n3 g3_n3 1g
ct3p test_p g3_p3 1
ct3n test_n g3_n3 1
xpre3 vdig 0 vbias in_p in_n g1_3p g1_3n g1_3p g1_3n g2_3p g2_3n g2_3p g2_3n g3_p3 g3_n3 f3_p3 f3_n3
+ out3_p out3_n az az_n az az_n az az_n comp_preamp
xload3 vdig 0 az_n out3_p out3_n load3_p load3_n comp_strongarm

.ac dec 40 1e4 1e11

.control
set num_threads=1
run
let lg1 = -(v(f1_p1) - v(f1_n1))/(v(g1_p1) - v(g1_n1))
let lg2 = -(v(f2_p2) - v(f2_n2))/(v(g2_p2) - v(g2_n2))
let lg3 = -(v(f3_p3) - v(f3_n3))/(v(g3_p3) - v(g3_n3))
let worst = 360
let n = 1
while n le 3
  let mag = db(lg{$&n})
  let phase = 180/pi*cph(lg{$&n})
  meas ac funity when mag=0 fall=1
  meas ac ph_unity find phase at=funity
  meas ac dc_gain find mag at=1e4
  let margin = 180 + ph_unity
  let funity_mhz = funity/1e6
  echo loop $&n dc_gain_db = $&dc_gain unity_mhz = $&funity_mhz margin_deg = $&margin
  if margin lt worst
    let worst = margin
  end
  let n = n + 1
end
let phase_margin_deg = worst
echo phase_margin_deg = $&phase_margin_deg
.endc
.end
