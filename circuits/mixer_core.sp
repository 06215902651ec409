* Gilbert cell: quad, degenerated gm pair, HBT tail, loads and base bias
.subckt mixer_core vcc gnd if_p if_n lo_p lo_n out_p out_n inj_a inj_b vb_tail vb_gm vb_quad

* LOADS
* 100 ohm a side, rppd, so gain tracks R_E over the sheet corner. rf_balun loads them
* further at 41 GHz.
xrl_p vcc out_p gnd rppd w=10u l=3.58u b=0
xrl_n vcc out_n gnd rppd w=10u l=3.58u b=0

* SWITCHING QUAD
* 8 units a device at 0.625 mA. The kit draws each instance's area, so the quad's
* mismatch, which sets the LO leakage across the DAC's direction and the IF's own
* 40 GHz term, falls as one over the root of the count.
xq1a out_p lo_p inj_a gnd npn13G2 Nx=1
xq1b out_p lo_p inj_a gnd npn13G2 Nx=1
xq1c out_p lo_p inj_a gnd npn13G2 Nx=1
xq1d out_p lo_p inj_a gnd npn13G2 Nx=1
xq1e out_p lo_p inj_a gnd npn13G2 Nx=1
xq1f out_p lo_p inj_a gnd npn13G2 Nx=1
xq1g out_p lo_p inj_a gnd npn13G2 Nx=1
xq1h out_p lo_p inj_a gnd npn13G2 Nx=1
xq2a out_n lo_n inj_a gnd npn13G2 Nx=1
xq2b out_n lo_n inj_a gnd npn13G2 Nx=1
xq2c out_n lo_n inj_a gnd npn13G2 Nx=1
xq2d out_n lo_n inj_a gnd npn13G2 Nx=1
xq2e out_n lo_n inj_a gnd npn13G2 Nx=1
xq2f out_n lo_n inj_a gnd npn13G2 Nx=1
xq2g out_n lo_n inj_a gnd npn13G2 Nx=1
xq2h out_n lo_n inj_a gnd npn13G2 Nx=1
xq3a out_n lo_p inj_b gnd npn13G2 Nx=1
xq3b out_n lo_p inj_b gnd npn13G2 Nx=1
xq3c out_n lo_p inj_b gnd npn13G2 Nx=1
xq3d out_n lo_p inj_b gnd npn13G2 Nx=1
xq3e out_n lo_p inj_b gnd npn13G2 Nx=1
xq3f out_n lo_p inj_b gnd npn13G2 Nx=1
xq3g out_n lo_p inj_b gnd npn13G2 Nx=1
xq3h out_n lo_p inj_b gnd npn13G2 Nx=1
xq4a out_p lo_n inj_b gnd npn13G2 Nx=1
xq4b out_p lo_n inj_b gnd npn13G2 Nx=1
xq4c out_p lo_n inj_b gnd npn13G2 Nx=1
xq4d out_p lo_n inj_b gnd npn13G2 Nx=1
xq4e out_p lo_n inj_b gnd npn13G2 Nx=1
xq4f out_p lo_n inj_b gnd npn13G2 Nx=1
xq4g out_p lo_n inj_b gnd npn13G2 Nx=1
xq4h out_p lo_n inj_b gnd npn13G2 Nx=1

* QUAD BASE BIAS
* 1 kohm keeps the bias network off the LO match.
xrq_p vb_quad lo_p gnd rppd w=1u l=3.58u b=0
xrq_n vb_quad lo_n gnd rppd w=1u l=3.58u b=0

* TRANSCONDUCTOR, side a
* 10 units at 0.5 mA with 200 ohm each: 20 ohm of R_E a side against 5.2 ohm of 1/gm
* and 2.9 ohm of card re, about 35 mS. Ten units also cut the offset to 1.8 mV.
xga0 inj_a if_p ga0 gnd npn13G2 Nx=1
xga1 inj_a if_p ga1 gnd npn13G2 Nx=1
xga2 inj_a if_p ga2 gnd npn13G2 Nx=1
xga3 inj_a if_p ga3 gnd npn13G2 Nx=1
xga4 inj_a if_p ga4 gnd npn13G2 Nx=1
xga5 inj_a if_p ga5 gnd npn13G2 Nx=1
xga6 inj_a if_p ga6 gnd npn13G2 Nx=1
xga7 inj_a if_p ga7 gnd npn13G2 Nx=1
xga8 inj_a if_p ga8 gnd npn13G2 Nx=1
xga9 inj_a if_p ga9 gnd npn13G2 Nx=1
xrga0 ga0 tail gnd rppd w=2u l=1.27u b=0
xrga1 ga1 tail gnd rppd w=2u l=1.27u b=0
xrga2 ga2 tail gnd rppd w=2u l=1.27u b=0
xrga3 ga3 tail gnd rppd w=2u l=1.27u b=0
xrga4 ga4 tail gnd rppd w=2u l=1.27u b=0
xrga5 ga5 tail gnd rppd w=2u l=1.27u b=0
xrga6 ga6 tail gnd rppd w=2u l=1.27u b=0
xrga7 ga7 tail gnd rppd w=2u l=1.27u b=0
xrga8 ga8 tail gnd rppd w=2u l=1.27u b=0
xrga9 ga9 tail gnd rppd w=2u l=1.27u b=0

* TRANSCONDUCTOR, side b
xgb0 inj_b if_n gb0 gnd npn13G2 Nx=1
xgb1 inj_b if_n gb1 gnd npn13G2 Nx=1
xgb2 inj_b if_n gb2 gnd npn13G2 Nx=1
xgb3 inj_b if_n gb3 gnd npn13G2 Nx=1
xgb4 inj_b if_n gb4 gnd npn13G2 Nx=1
xgb5 inj_b if_n gb5 gnd npn13G2 Nx=1
xgb6 inj_b if_n gb6 gnd npn13G2 Nx=1
xgb7 inj_b if_n gb7 gnd npn13G2 Nx=1
xgb8 inj_b if_n gb8 gnd npn13G2 Nx=1
xgb9 inj_b if_n gb9 gnd npn13G2 Nx=1
xrgb0 gb0 tail gnd rppd w=2u l=1.27u b=0
xrgb1 gb1 tail gnd rppd w=2u l=1.27u b=0
xrgb2 gb2 tail gnd rppd w=2u l=1.27u b=0
xrgb3 gb3 tail gnd rppd w=2u l=1.27u b=0
xrgb4 gb4 tail gnd rppd w=2u l=1.27u b=0
xrgb5 gb5 tail gnd rppd w=2u l=1.27u b=0
xrgb6 gb6 tail gnd rppd w=2u l=1.27u b=0
xrgb7 gb7 tail gnd rppd w=2u l=1.27u b=0
xrgb8 gb8 tail gnd rppd w=2u l=1.27u b=0
xrgb9 gb9 tail gnd rppd w=2u l=1.27u b=0

* IF BASE BIAS
* 1 kohm a side keeps the IF port high impedance against the 100 ohm source.
xrif_p vb_gm if_p gnd rppd w=1u l=3.58u b=0
xrif_n vb_gm if_n gnd rppd w=1u l=3.58u b=0

* TAIL
* 10 mA in ten Nx=2 devices, the same current density as the 0.5 mA reference in bias_gen.
* 0.1 V of degeneration is all the headroom at 3.0 V and -40 C allows.
xt0 tail vb_tail t0 gnd npn13G2 Nx=2
xt1 tail vb_tail t1 gnd npn13G2 Nx=2
xt2 tail vb_tail t2 gnd npn13G2 Nx=2
xt3 tail vb_tail t3 gnd npn13G2 Nx=2
xt4 tail vb_tail t4 gnd npn13G2 Nx=2
xt5 tail vb_tail t5 gnd npn13G2 Nx=2
xt6 tail vb_tail t6 gnd npn13G2 Nx=2
xt7 tail vb_tail t7 gnd npn13G2 Nx=2
xt8 tail vb_tail t8 gnd npn13G2 Nx=2
xt9 tail vb_tail t9 gnd npn13G2 Nx=2
xrt0 t0 gnd gnd rppd w=4u l=1.27u b=0
xrt1 t1 gnd gnd rppd w=4u l=1.27u b=0
xrt2 t2 gnd gnd rppd w=4u l=1.27u b=0
xrt3 t3 gnd gnd rppd w=4u l=1.27u b=0
xrt4 t4 gnd gnd rppd w=4u l=1.27u b=0
xrt5 t5 gnd gnd rppd w=4u l=1.27u b=0
xrt6 t6 gnd gnd rppd w=4u l=1.27u b=0
xrt7 t7 gnd gnd rppd w=4u l=1.27u b=0
xrt8 t8 gnd gnd rppd w=4u l=1.27u b=0
xrt9 t9 gnd gnd rppd w=4u l=1.27u b=0

.ends mixer_core
