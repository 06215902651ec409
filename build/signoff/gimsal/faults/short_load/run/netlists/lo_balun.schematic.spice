* lo_balun
.subckt lo_balun lo_in gnd lo_p lo_n
.param q_l=15 f_lo=40e9
.param l_pri=200p l_sec=90p k_bal=0.8
xrterm lo_in gnd gnd rppd w=4u l=0.5u b=0
lpri lo_in pri_r {l_pri}
rpri pri_r gnd {2*3.14159265*f_lo*l_pri/q_l}
lsec lo_p sec_r {l_sec}
rsec sec_r lo_n {2*3.14159265*f_lo*l_sec/q_l}
kbal lpri lsec {k_bal}
.ends lo_balun
