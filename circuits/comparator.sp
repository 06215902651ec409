* Gimsal comparator, lv MOS at vdig

* GAIN STAGE
* pMOS pair on resistor loads to gnd. In auto-zero each input is tied to its own drain, so the stage
* biases itself at 0.3 to 0.65 V, where an nMOS switch driven to vdig still has overdrive at 1.08 V.
* Fingers stay at 10 um or less, because the kit's lv MOS carries no more current in one wider finger.
* The loads are rppd, whose mismatch is a quarter of rhigh's: the last stage's load mismatch is
* stored at its output and reaches the input divided only by the preamplifier's gain.
.subckt comp_stage vdig gnd vbias in_p in_n drain_p drain_n win=4u lin=0.13u ngin=1 wtail=4u ngtail=1
+ lload=30u wload=1u
xm1 drain_p in_p tail vdig sg13_lv_pmos w={win} l={lin} ng={ngin} ad={win*0.34u} as={win*0.34u} pd={2*win+0.68u} ps={2*win+0.68u}
xm2 drain_n in_n tail vdig sg13_lv_pmos w={win} l={lin} ng={ngin} ad={win*0.34u} as={win*0.34u} pd={2*win+0.68u} ps={2*win+0.68u}
xm3 tail vbias vdig vdig sg13_lv_pmos w={wtail} l=0.5u ng={ngtail} ad={wtail*0.34u} as={wtail*0.34u} pd={2*wtail+0.68u} ps={2*wtail+0.68u}
xr1 drain_p gnd gnd rppd w={wload} l={lload} b=0 m=1
xr2 drain_n gnd gnd rppd w={wload} l={lload} b=0 m=1
.ends comp_stage

* PREAMPLIFIER
* Three auto-zeroed stages behind the sampling capacitors, each opening after the one before, so
* that each stage stores the charge injection and sampled noise of the stage ahead of it. What the
* last stage leaves, and the latch's offset, reach the input divided by the gain of all three.
* Each switch closes a stage from its drain back to a feedback node, which in normal use is the
* stage's own gate. The gate and feedback nodes are separate ports only so that the stability
* testbench can open one loop.
.subckt comp_preamp vdig gnd vbias in_p in_n gate1_p gate1_n fb1_p fb1_n gate2_p gate2_n fb2_p fb2_n
+ gate3_p gate3_n fb3_p fb3_n out_p out_n az1 az2 az3
* sampling capacitors, 0.5 pF each, the most that settles from 1 kohm within the high phase
xcs1 in_p fb1_p cap_cmim w=18u l=18u
xcs2 in_n fb1_n cap_cmim w=18u l=18u

* first stage, about 330 uA, with a short input pair so that its gate capacitance takes little of
* the input; its switches are wide, because they carry the sampling capacitors' charge, and what
* they inject is stored by the second stage
xa1 vdig gnd vbias gate1_p gate1_n d1_p d1_n comp_stage win=48u lin=0.13u ngin=6 wtail=72u ngtail=9
+ lload=20u wload=1.5u
xsw1p d1_p az1 fb1_p gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsw1n d1_n az1 fb1_n gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcc1 d1_p fb2_p cap_cmim w=8u l=8u
xcc2 d1_n fb2_n cap_cmim w=8u l=8u

* second stage, about 95 uA. Coupling capacitors of 0.1 pF and this current let the stage recover
* within the high phase from the 0.8 V that the first stage swings after a large step.
xa2 vdig gnd vbias gate2_p gate2_n d2_p d2_n comp_stage win=16u lin=0.2u ngin=2 wtail=24u ngtail=4
+ lload=31u wload=1u
xsw2p d2_p az2 fb2_p gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw2n d2_n az2 fb2_n gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* crossed, so that the three inverting stages give pre_p the sign of in_p
xcc3 d2_p fb3_n cap_cmim w=8u l=8u
xcc4 d2_n fb3_p cap_cmim w=8u l=8u

* third stage; its switches are small, because their injection is the only one left uncorrected
xa3 vdig gnd vbias gate3_p gate3_n out_p out_n comp_stage win=16u lin=0.2u ngin=2 wtail=24u ngtail=4
+ lload=31u wload=1u
xsw3p out_p az3 fb3_p gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsw3n out_n az3 fb3_n gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends comp_preamp

* STRONGARM LATCH
* pMOS input, because the preamplifier output sits at 0.3 to 0.55 V. Both outputs are held low while
* clk_n is high; the output on the side of the lower input rises during evaluation. The input pair is
* 6 um2 a device, which puts the latch's offset near 2.6 mV at slow_hot.
.subckt comp_strongarm vdig gnd clk_n in_p in_n out_p out_n
xmtail tail clk_n vdig vdig sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmin1 node_x in_p tail vdig sg13_lv_pmos w=12u l=0.5u ng=2 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmin2 node_y in_n tail vdig sg13_lv_pmos w=12u l=0.5u ng=2 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmp1 out_p out_n node_x vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 out_n out_p node_y vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn1 out_p out_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn2 out_n out_p gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* node_x and node_y are reset as well, because a decision left on them acts as a hysteresis
xmr1 out_p clk_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr2 out_n clk_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr3 node_x clk_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr4 node_y clk_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends comp_strongarm

* BIAS
* The reference is a resistor of the same kind as the loads, so each stage's drop tracks the sheet
* corner; about 20 uA.
.subckt comp_bias vdig gnd vbias
xmbias vbias vbias vdig vdig sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrbias vbias gnd gnd rppd w=0.5u l=57u b=0 m=1
.ends comp_bias

* ONE HALF
* The input plates stay on in_p/in_n all the time. The first stage opens with az, which is the
* sampling instant. az_n rises slowly through a weak pull-up when az falls, and two inverters of
* different threshold turn that ramp into az2 and then az3, which close with az and open late.
* Each half has its own bias, so that neither half's switching moves the other's tail currents.
.subckt comp_half vdig gnd in_p in_n az lat lower higher
xbias vdig gnd vbias comp_bias
xpre vdig gnd vbias in_p in_n g1_p g1_n g1_p g1_n g2_p g2_n g2_p g2_n g3_p g3_n g3_p g3_n
+ pre_p pre_n az az2 az3 comp_preamp

* stage delays
xdn1 az_n az gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp1 az_n az vdig vdig sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn2 az2 az_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp2 az2 az_n vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* high threshold, so that az3 falls later on the same ramp
xdn3 az3 az_n gnd gnd sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdp3 az3 az_n vdig vdig sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* latch clock
xln lat_n lat gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlp lat_n lat vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pre_p carries the present level, so the p side wins when it is lower
xsa vdig gnd lat_n pre_p pre_n lower higher comp_strongarm
.ends comp_half

* COMPARATOR
.subckt comparator vdig gnd az_a az_b lat_a lat_b in_p in_n lower

* HALVES
xhalfa vdig gnd in_p in_n az_a lat_a lower_a higher_a comp_half
xhalfb vdig gnd in_p in_n az_b lat_b lower_b higher_b comp_half

* OUTPUT LATCH
* Either half sets or resets it. A half in reset holds both its lines low, so the decision stays
* until the other half decides.
xnorq lower higher_a higher_b lower_n vdig gnd sg13g2_nor3_1
xnorqn lower_n lower_a lower_b lower vdig gnd sg13g2_nor3_1
.ends comparator
