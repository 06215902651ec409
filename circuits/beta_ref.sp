* Beta-helper reference unit of the bias generator
* hb is the helper base, joined to col by the parent; the stability bench opens it there.
* The helper puts two Vbe on the reference collector, 2 V cold, above the 1.5 V
* that every HBT must keep. An hv nMOS diode in series takes one Vgs back off.
.subckt beta_ref col hb nb hc gnd re_l=3.58u re_w=1u ls_ng=2 cc_w=12u
xqref rc nb eref gnd npn13G2 Nx=1
xrref eref gnd gnd rppd w={re_w} l={re_l} b=0
xmls col col rc gnd sg13_hv_nmos w={5u*ls_ng} l=0.5u ng={ls_ng} ad={1.35p*ls_ng} as={1.35p*ls_ng} pd={7u*ls_ng} ps={7u*ls_ng}
xqhlp hc hb nb gnd npn13G2 Nx=1
* 30 uA of helper current is ample for the mirror bases
xrhlp nb gnd gnd rhigh w=1u l=22u b=0
* Compensation of the helper loop at the high-impedance collector node
xccol col gnd cap_cmim w={cc_w} l={cc_w}
.ends beta_ref
