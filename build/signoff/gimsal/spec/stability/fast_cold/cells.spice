* The cells of bench stability
* beta_ref
.subckt beta_ref col hb nb gfc gnd re_l=3.58u re_w=1u ls_ng=2 cc_w=12u
xqref rc nb eref gnd npn13G2 nx=1
xrref eref gnd gnd rppd w={re_w} l={re_l} b=0
xmls col col rc gnd sg13_hv_nmos w={5u*ls_ng} l=0.5u ng={ls_ng} ad={1.35p*ls_ng} as={1.35p*ls_ng} pd={7u*ls_ng} ps={7u*ls_ng}
xqhlp gfc hb nb gnd npn13G2 nx=1
xrhlp nb gnd gnd rhigh w=1u l=22u b=0
xccol col gnd cap_cmim w={cc_w} l={cc_w}
.ends beta_ref
