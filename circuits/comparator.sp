* Gimsal comparator, lv MOS and standard cells at vdig

* GAIN STAGE
* Resistor loads keep the output common mode defined without a CMFB loop. In auto-zero each input
* device is tied gate to drain, so the stage biases itself and the input common mode is that of the output.
.subckt comp_stage vdig gnd vbias in_p in_n out_p out_n win=4u lin=0.13u wtail=2u lload=10u wload=1u
xm1 out_p in_p tail gnd sg13_lv_nmos w={win} l={lin} ng=1 ad={win*0.34u} as={win*0.34u} pd={2*win+0.68u} ps={2*win+0.68u}
xm2 out_n in_n tail gnd sg13_lv_nmos w={win} l={lin} ng=1 ad={win*0.34u} as={win*0.34u} pd={2*win+0.68u} ps={2*win+0.68u}
xm3 tail vbias gnd gnd sg13_lv_nmos w={wtail} l=1u ng=1 ad={wtail*0.34u} as={wtail*0.34u} pd={2*wtail+0.68u} ps={2*wtail+0.68u}
xr1 vdig out_p gnd rhigh w={wload} l={lload} b=0 m=1
xr2 vdig out_n gnd rhigh w={wload} l={lload} b=0 m=1
.ends comp_stage

* AUTO-ZERO SWITCH
* The pMOS carries the switch, because the nodes sit near 0.8 V where the nMOS of a 1.08 V gate is almost off.
.subckt comp_switch vdig gnd a b on on_n wp=2u
xmn a on b gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp a on_n b vdig sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends comp_switch

* STRONGARM LATCH
* Outputs precharge high while clk_latch is low; one of them falls during evaluation.
.subckt comp_strongarm vdig gnd clk_latch in_p in_n out_p out_n
xmtail tail clk_latch gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmin1 node_x in_p tail gnd sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmin2 node_y in_n tail gnd sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn1 out_n out_p node_x gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn2 out_p out_n node_y gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp1 out_n out_p vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 out_p out_n vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr1 out_n clk_latch vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr2 out_p clk_latch vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr3 node_x clk_latch vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr4 node_y clk_latch vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends comp_strongarm

* PREAMPLIFIER
* Three auto-zeroed stages behind the sampling capacitors. Each auto-zero switch closes its stage from the
* drain back to a feedback node, and in normal use that node is the stage's own gate. The gate and feedback
* nodes are separate ports only so that the stability testbench can open one loop at a time.
.subckt comp_preamp vdig gnd vbias in_p in_n gate1_p gate1_n fb1_p fb1_n gate2_p gate2_n fb2_p fb2_n
+ gate3_p gate3_n fb3_p fb3_n out_p out_n az1 az1_n az2 az2_n az3 az3_n
* sampling capacitors, 0.4 pF each, a compromise of kT/C against settling through the detector's source
xcs1 in_p fb1_p cap_cmim w=16u l=16u
xcs2 in_n fb1_n cap_cmim w=16u l=16u

* first stage, fast loop because it carries the sampling capacitors
xa1 vdig gnd vbias gate1_p gate1_n d1_n d1_p comp_stage win=16u lin=0.13u wtail=16u lload=5.5u wload=2u
xsw1p vdig gnd d1_n fb1_p az1 az1_n comp_switch wp=10u
xsw1n vdig gnd d1_p fb1_n az1 az1_n comp_switch wp=10u
xcc1 d1_n fb2_p cap_cmim w=8u l=8u
xcc2 d1_p fb2_n cap_cmim w=8u l=8u

* second stage
xa2 vdig gnd vbias gate2_p gate2_n d2_n d2_p comp_stage win=4u lin=0.13u wtail=4u lload=11u wload=1u
xsw2p vdig gnd d2_n fb2_p az2 az2_n comp_switch wp=2u
xsw2n vdig gnd d2_p fb2_n az2 az2_n comp_switch wp=2u
xcc3 d2_n fb3_p cap_cmim w=10u l=10u
xcc4 d2_p fb3_n cap_cmim w=10u l=10u

* third stage, long input devices because its offset reaches the input divided by two stages only
xa3 vdig gnd vbias gate3_p gate3_n out_n out_p comp_stage win=8u lin=0.5u wtail=4u lload=11u wload=1u
xsw3p vdig gnd out_n fb3_p az3 az3_n comp_switch wp=2u
xsw3n vdig gnd out_p fb3_n az3 az3_n comp_switch wp=2u
.ends comp_preamp

* ONE HALF
* The input plates stay on in_p/in_n all the time. The sample is taken when az1 opens the first stage's
* loop, and the level one period later then reaches the latch as a step. Later stages open their loops
* after the first, so each stores the charge injection of the stage before it.
.subckt comp_half vdig gnd vbias in_p in_n az1 az1_n az2 az2_n az3 az3_n clk_latch dec_p dec_n
xpre vdig gnd vbias in_p in_n g1_p g1_n g1_p g1_n g2_p g2_n g2_p g2_n g3_p g3_n g3_p g3_n out_p out_n
+ az1 az1_n az2 az2_n az3 az3_n comp_preamp

* latch, outputs buffered so both sides see one inverter
xsa vdig gnd clk_latch out_p out_n sa_p sa_n comp_strongarm
xinvp dec_p sa_p vdig gnd sg13g2_inv_1
xinvn dec_n sa_n vdig gnd sg13g2_inv_1
.ends comp_half

* BIAS
* 20 uA reference from a resistor of the same kind as the loads, so the load drop tracks the sheet corner.
.subckt comp_bias vdig gnd vbias
xrbias vdig vbias gnd rhigh w=0.5u l=13u b=0 m=1
xmbias vbias vbias gnd gnd sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends comp_bias

* COMPARATOR
.subckt comparator vdig gnd clk rst_n in_p in_n lower

xbias vdig gnd vbias comp_bias

* CLOCK AND HALF SELECT
* sel toggles at the falling edge and gates the auto-zero phases, which start well after that edge.
* sel_late is sel retimed at the rising edge and gates the latch clocks, which change at the falling
* edge. Each gate therefore sees its select input settled at the clock edge that it passes, so no
* half gets a glitch.
xckb clk_b clk vdig gnd sg13g2_buf_2
xcki clk_n clk_b vdig gnd sg13g2_inv_2
xtoggle sel sel_n clk_n sel_n rst_n vdig gnd sg13g2_dfrbp_1
xretime sel_late sel_late_n clk_b sel rst_n vdig gnd sg13g2_dfrbp_1

* The auto-zero window opens about 1.5 ns after the falling edge, once the latch has resolved, and closes
* at the next falling edge. The extra time lets a half recover from a large step that drove it into limiting.
xdlyw1 clk_d1 clk_b vdig gnd sg13g2_dlygate4sd3_1
xdlyw2 clk_d clk_d1 vdig gnd sg13g2_dlygate4sd3_1
xwindow az_window clk_n clk_d vdig gnd sg13g2_nand2_2

* auto-zero phases, half a where sel = 1, half b where sel = 0, both during reset
xsela sel_a sel_n rst_n vdig gnd sg13g2_nand2_1
xselb sel_b sel rst_n vdig gnd sg13g2_nand2_1
xaza1 aza1 sel_a az_window vdig gnd sg13g2_and2_1
xaza1n aza1_n sel_a az_window vdig gnd sg13g2_nand2_1
xdlya2 aza1_d aza1 vdig gnd sg13g2_dlygate4sd1_1
xaza2 aza2 aza1 aza1_d vdig gnd sg13g2_or2_1
xaza2n aza2_n aza1 aza1_d vdig gnd sg13g2_nor2_1
xdlya3 aza2_d aza2 vdig gnd sg13g2_dlygate4sd1_1
xaza3 aza3 aza2 aza2_d vdig gnd sg13g2_or2_1
xaza3n aza3_n aza2 aza2_d vdig gnd sg13g2_nor2_1

xazb1 azb1 sel_b az_window vdig gnd sg13g2_and2_1
xazb1n azb1_n sel_b az_window vdig gnd sg13g2_nand2_1
xdlyb2 azb1_d azb1 vdig gnd sg13g2_dlygate4sd1_1
xazb2 azb2 azb1 azb1_d vdig gnd sg13g2_or2_1
xazb2n azb2_n azb1 azb1_d vdig gnd sg13g2_nor2_1
xdlyb3 azb2_d azb2 vdig gnd sg13g2_dlygate4sd1_1
xazb3 azb3 azb2 azb2_d vdig gnd sg13g2_or2_1
xazb3n azb3_n azb2 azb2_d vdig gnd sg13g2_nor2_1

* latch clocks in the low phase, half a where sel_late = 0, half b where sel_late = 1
xlata lat_a sel_late_n clk_n vdig gnd sg13g2_and2_1
xlatb lat_b sel_late clk_n vdig gnd sg13g2_and2_1

* HALVES
xhalfa vdig gnd vbias in_p in_n aza1 aza1_n aza2 aza2_n aza3 aza3_n lat_a lower_a higher_a comp_half
xhalfb vdig gnd vbias in_p in_n azb1 azb1_n azb2 azb2_n azb3 azb3_n lat_b lower_b higher_b comp_half

* OUTPUT LATCH
* Both halves set or reset one NOR latch; a half in precharge holds both its lines low.
xnorq q higher_a higher_b q_n vdig gnd sg13g2_nor3_1
xnorqn q_n lower_a lower_b q vdig gnd sg13g2_nor3_1
xbufout lower q vdig gnd sg13g2_buf_2
.ends comparator
