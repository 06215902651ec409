* Gimsal trim DAC, 6-bit signed current steering into the quad emitters
.subckt trim_dac vcc vdig gnd ib_dac c0 c1 c2 c3 c4 c5 inj_a inj_b
* vdig is not connected inside, because the switch drivers run from the DAC's own rail.

* DRIVER RAIL
* Two Vbe, 1.48 V hot to 1.71 V cold. A 1.08 V code bit still turns the input pMOS off,
* and the sinks keep 0.48 V at slow_hot. The diodes take about 100 uA, because the rail's
* recovery after a code change sets the slow part of the settling through the sinks' output
* conductance.
* The rail capacitor is small on purpose: a code change droops the rail by up to 170 mV, but it
* recovers in about 3 ns. With 1.8 pF the slower recovery dragged the tails and, through the
* sinks' gate-drain capacitance, nbias, and left 0.39 % of a step at 5 ns at slow_hot.
xrr vcc rail gnd rppd w=1u l=60u b=0
xqr1 rail rail rail_mid gnd npn13G2 Nx=1
xqr2 rail_mid rail_mid gnd gnd npn13G2 Nx=1
xcr rail gnd cap_cmim w=21u l=21u

* PTAT REFERENCE
* Widlar cell with a degenerated diode. The 70 mV that ib_dac drops on xr1 is the constant
* share and Vt ln(50) is the PTAT share, so the 16 uA on xr2 rises 21 % from -40 to 85 C,
* as the offset current of the gm pair does.
xq1 ib_dac ib_dac q1_e gnd npn13G2 Nx=1
xr1 q1_e gnd gnd rppd w=1u l=2.4u b=0
xq2 q2_c ib_dac q2_e gnd npn13G2 Nx=8
xr2 q2_e gnd gnd rppd w=1u l=42.2u b=0
xmc pmir rail q2_c gnd sg13_hv_nmos w=32u l=0.45u ng=4 ad=8p as=12p pd=2u ps=19u  $ holds xq2 under 1 V collector-emitter

* The mirror runs from vcc, not from the rail, so the drivers' charge never reaches the reference.
xmp1 pmir pmir vcc vcc sg13_hv_pmos w=8u l=1u ng=1 ad=4p as=4p pd=9u ps=9u
xmp2 nref pmir vcc vcc sg13_hv_pmos w=16u l=1u ng=2 ad=4p as=8p pd=1u ps=18u  $ 32 uA
xmref nref nbias gnd gnd sg13_hv_nmos w=32u l=2u ng=4 ad=8p as=12p pd=2u ps=19u  $ eight sink units

* A tail node collapses for about 0.3 ns while its switches cross, and the sinks' gate-drain
* charge kicks nbias by up to 7 mV. A larger capacitor lowers the kick but slows the last
* millivolts after power-up, which the boost below leaves to the diode.
xcn nbias gnd cap_cmim w=50u l=50u

* START-UP BOOST
* The reference diode closes through xrs, so a shortfall of its current lifts nref above nbias.
* xms takes part of that shortfall and xmb returns 14 times as much from vcc, which brings nbias
* up in about 10 ns instead of 300 ns. Once the mirror balances, xrs carries no current and both
* devices sit at zero Vgs, so the boost changes neither the mirror ratio nor the LSB.
xrs nref nbias gnd rhigh w=0.5u l=100u b=0  $ 270 kohm
xms nref nref nbias gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.25p as=0.25p pd=1.5u ps=1.5u
xmb vcc nref nbias gnd sg13_hv_nmos w=7u l=0.45u ng=1 ad=3.5p as=3.5p pd=8u ps=8u

* BITS
* Sinks are 4 uA units of 4u/2u (Vov about 0.2 V), one device of the summed area a bit.
* Switches carry 8 uA/um in every bit, so every tail node sits at the same voltage.
* Each first inverter takes the 1.08 to 1.32 V code bit on a wide nMOS, because that gate
* sees only vdig.

* BIT 0, 4 UA
xmn1_0 in0_n c0 gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.75p as=0.75p pd=2.5u ps=2.5u
xmp1_0 in0_n c0 rail rail sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=2u ps=2u
xmn2_0 in0_b in0_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.25p as=0.25p pd=1.5u ps=1.5u
xmp2_0 in0_b in0_n rail rail sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=2u ps=2u
xsa0 inj_a in0_b tail0 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.25p as=0.25p pd=1.5u ps=1.5u
xsb0 inj_b in0_n tail0 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.25p as=0.25p pd=1.5u ps=1.5u
xmk0 tail0 nbias gnd gnd sg13_hv_nmos w=4u l=2u ng=1 ad=2p as=2p pd=5u ps=5u

* BIT 1, 8 UA
xmn1_1 in1_n c1 gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.75p as=0.75p pd=2.5u ps=2.5u
xmp1_1 in1_n c1 rail rail sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=2u ps=2u
xmn2_1 in1_b in1_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.25p as=0.25p pd=1.5u ps=1.5u
xmp2_1 in1_b in1_n rail rail sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=2u ps=2u
xsa1 inj_a in1_b tail1 gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=2u ps=2u
xsb1 inj_b in1_n tail1 gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=2u ps=2u
xmk1 tail1 nbias gnd gnd sg13_hv_nmos w=8u l=2u ng=1 ad=4p as=4p pd=9u ps=9u

* BIT 2, 16 UA
xmn1_2 in2_n c2 gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.75p as=0.75p pd=2.5u ps=2.5u
xmp1_2 in2_n c2 rail rail sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=2u ps=2u
xmn2_2 in2_b in2_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.25p as=0.25p pd=1.5u ps=1.5u
xmp2_2 in2_b in2_n rail rail sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.5p as=0.5p pd=2u ps=2u
xsa2 inj_a in2_b tail2 gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1p as=1p pd=3u ps=3u
xsb2 inj_b in2_n tail2 gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1p as=1p pd=3u ps=3u
xmk2 tail2 nbias gnd gnd sg13_hv_nmos w=16u l=2u ng=2 ad=4p as=8p pd=1u ps=18u

* BIT 3, 32 UA
xmn1_3 in3_n c3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=1p as=1p pd=3u ps=3u
xmp1_3 in3_n c3 rail rail sg13_hv_pmos w=1.5u l=0.45u ng=1 ad=0.75p as=0.75p pd=2.5u ps=2.5u
xmn2_3 in3_b in3_n gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 ad=0.35p as=0.35p pd=1.7u ps=1.7u
xmp2_3 in3_b in3_n rail rail sg13_hv_pmos w=1.5u l=0.45u ng=1 ad=0.75p as=0.75p pd=2.5u ps=2.5u
xsa3 inj_a in3_b tail3 gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=2p as=2p pd=5u ps=5u
xsb3 inj_b in3_n tail3 gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=2p as=2p pd=5u ps=5u
xmk3 tail3 nbias gnd gnd sg13_hv_nmos w=32u l=2u ng=4 ad=8p as=12p pd=2u ps=19u

* BIT 4, 64 UA
xmn1_4 in4_n c4 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=2p as=2p pd=5u ps=5u
xmp1_4 in4_n c4 rail rail sg13_hv_pmos w=3u l=0.45u ng=1 ad=1.5p as=1.5p pd=4u ps=4u
xmn2_4 in4_b in4_n gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 ad=0.7p as=0.7p pd=2.4u ps=2.4u
xmp2_4 in4_b in4_n rail rail sg13_hv_pmos w=3u l=0.45u ng=1 ad=1.5p as=1.5p pd=4u ps=4u
xsa4 inj_a in4_b tail4 gnd sg13_hv_nmos w=8u l=0.45u ng=2 ad=2p as=4p pd=1u ps=10u
xsb4 inj_b in4_n tail4 gnd sg13_hv_nmos w=8u l=0.45u ng=2 ad=2p as=4p pd=1u ps=10u
xmk4 tail4 nbias gnd gnd sg13_hv_nmos w=64u l=2u ng=8 ad=16p as=20p pd=4u ps=21u

* BIT 5, 128 UA
* The sign bit steers to inj_b when set, which turns two's complement into offset binary.
xmn1_5 in5_n c5 gnd gnd sg13_hv_nmos w=8u l=0.45u ng=1 ad=4p as=4p pd=9u ps=9u
xmp1_5 in5_n c5 rail rail sg13_hv_pmos w=6u l=0.45u ng=1 ad=3p as=3p pd=7u ps=7u
xmn2_5 in5_b in5_n gnd gnd sg13_hv_nmos w=2.8u l=0.45u ng=1 ad=1.4p as=1.4p pd=3.8u ps=3.8u
xmp2_5 in5_b in5_n rail rail sg13_hv_pmos w=6u l=0.45u ng=1 ad=3p as=3p pd=7u ps=7u
xsa5 inj_a in5_n tail5 gnd sg13_hv_nmos w=16u l=0.45u ng=4 ad=4p as=6p pd=2u ps=11u
xsb5 inj_b in5_b tail5 gnd sg13_hv_nmos w=16u l=0.45u ng=4 ad=4p as=6p pd=2u ps=11u
xmk5 tail5 nbias gnd gnd sg13_hv_nmos w=128u l=2u ng=16 ad=32p as=36p pd=8u ps=25u

.ends trim_dac
