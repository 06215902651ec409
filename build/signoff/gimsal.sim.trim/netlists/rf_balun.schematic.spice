* rf_balun
.subckt rf_balun rf_p rf_n gnd rf_out
.param q_l=15 f_rf=41e9
.param l_pri=350p l_sec=90p k_bal=0.8
lpri rf_p pri_r {l_pri}
rpri pri_r rf_n {2*3.14159265*f_rf*l_pri/q_l}
lsec rf_out sec_r {l_sec}
rsec sec_r gnd {2*3.14159265*f_rf*l_sec/q_l}
kbal lpri lsec {k_bal}
.ends rf_balun
