* Gimsal comparator, lv MOS at vdig

* GAIN STAGE
* pMOS pair on resistor loads to gnd. In auto-zero each input is tied to its own drain, so the stage
* biases itself at 0.4 to 0.5 V, where an nMOS switch driven to vdig still has overdrive at 1.08 V.
* Fingers stay at 10 um or less, because the kit's lv MOS carries no more current in one wider finger.
.subckt comp_stage vdig gnd vbias in_p in_n drain_p drain_n win=4u lin=0.13u ngin=1 wtail=4u ngtail=1
+ lload=6u wload=0.5u
xm1 drain_p in_p tail vdig sg13_lv_pmos w={win} l={lin} ng={ngin} ad={win*0.34u} as={win*0.34u} pd={2*win+0.68u} ps={2*win+0.68u}
xm2 drain_n in_n tail vdig sg13_lv_pmos w={win} l={lin} ng={ngin} ad={win*0.34u} as={win*0.34u} pd={2*win+0.68u} ps={2*win+0.68u}
xm3 tail vbias vdig vdig sg13_lv_pmos w={wtail} l=0.5u ng={ngtail} ad={wtail*0.34u} as={wtail*0.34u} pd={2*wtail+0.68u} ps={2*wtail+0.68u}
xr1 drain_p gnd gnd rhigh w={wload} l={lload} b=0 m=1
xr2 drain_n gnd gnd rhigh w={wload} l={lload} b=0 m=1
.ends comp_stage

* PREAMPLIFIER
* Two auto-zeroed stages behind the sampling capacitors. The second stage opens its loop after the
* first has settled, so it stores the charge injection and sampled noise of the first. Each switch
* closes a stage from its drain back to a feedback node, which in normal use is the stage's own gate.
* The gate and feedback nodes are separate ports only so that the stability testbench can open one loop.
.subckt comp_preamp vdig gnd vbias in_p in_n gate1_p gate1_n fb1_p fb1_n gate2_p gate2_n fb2_p fb2_n
+ out_p out_n az1 az2
* sampling capacitors, 0.2 pF each, small enough to follow the detector through 1 kohm within a phase
xcs1 in_p fb1_p cap_cmim w=11.5u l=11.5u
xcs2 in_n fb1_n cap_cmim w=11.5u l=11.5u

* first stage, about 150 uA, for a fast auto-zero loop and low noise behind the sampling capacitors
xa1 vdig gnd vbias gate1_p gate1_n d1_p d1_n comp_stage win=32u lin=0.13u ngin=4 wtail=40u ngtail=4
+ lload=4.6u wload=1u
* the second stage stores the charge that these switches inject
xsw1p d1_p az1 fb1_p gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsw1n d1_n az1 fb1_n gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcc1 d1_p fb2_p cap_cmim w=7u l=7u
xcc2 d1_n fb2_n cap_cmim w=7u l=7u

* second stage, about 45 uA; its charge injection reaches the input divided by the first stage's gain
xa2 vdig gnd vbias gate2_p gate2_n out_p out_n comp_stage win=12u lin=0.13u ngin=2 wtail=12u ngtail=2
+ lload=5.3u wload=0.5u
xsw2p out_p az2 fb2_p gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsw2n out_n az2 fb2_n gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends comp_preamp

* STRONGARM LATCH
* pMOS input, because the preamplifier output sits at 0.3 to 0.5 V. Both outputs are held low while
* clk_n is high; the output on the side of the lower input rises during evaluation.
.subckt comp_strongarm vdig gnd clk_n in_p in_n out_p out_n
xmtail tail clk_n vdig vdig sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input pair, 2.4 um2 a device, because its offset is divided only by the preamplifier's gain
xmin1 node_x in_p tail vdig sg13_lv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmin2 node_y in_n tail vdig sg13_lv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp1 out_p out_n node_x vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 out_n out_p node_y vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn1 out_p out_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn2 out_n out_p gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* node_x and node_y are reset as well, because a decision left on them outweighs a few mV at the input
xmr1 out_p clk_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr2 out_n clk_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr3 node_x clk_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr4 node_y clk_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends comp_strongarm

* ONE HALF
* The input plates stay on in_p/in_n all the time. The first stage opens with az, which is the
* sampling instant, and the second opens with az2 once the first has settled. az2 is made from az
* by two inverters, the first with a weak pull-up, so that it closes with az and opens late.
.subckt comp_half vdig gnd vbias in_p in_n az lat lower higher
xpre vdig gnd vbias in_p in_n g1_p g1_n g1_p g1_n g2_p g2_n g2_p g2_n pre_p pre_n az az2 comp_preamp

* second-stage delay
xdn1 az_n az gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp1 az_n az vdig vdig sg13_lv_pmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn2 az2 az_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdp2 az2 az_n vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch clock
xln lat_n lat gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlp lat_n lat vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pre_p carries the present level, so the p side wins when it is lower
xsa vdig gnd lat_n pre_p pre_n lower higher comp_strongarm
.ends comp_half

* BIAS
* The reference is a resistor of the same kind as the loads, so each stage's drop tracks the sheet
* corner; about 20 uA at 1.08 V.
.subckt comp_bias vdig gnd vbias
xmbias vbias vbias vdig vdig sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrbias vbias gnd gnd rhigh w=0.5u l=11u b=0 m=1
.ends comp_bias

* COMPARATOR
.subckt comparator vdig gnd az_a az_b lat_a lat_b in_p in_n lower
xbias vdig gnd vbias comp_bias

* HALVES
xhalfa vdig gnd vbias in_p in_n az_a lat_a lower_a higher_a comp_half
xhalfb vdig gnd vbias in_p in_n az_b lat_b lower_b higher_b comp_half

* OUTPUT LATCH
* Either half sets or resets it. A half in reset holds both its lines low, so the decision stays
* until the other half decides.
xnorq lower higher_a higher_b lower_n vdig gnd sg13g2_nor3_1
xnorqn lower_n lower_a lower_b lower vdig gnd sg13g2_nor3_1
.ends comparator
