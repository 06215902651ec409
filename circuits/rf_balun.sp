* Lumped RF balun: differential collectors to 50 ohm single-ended, off the drawn core
.subckt rf_balun rf_p rf_n gnd rf_out
.param q_l=15 f_rf=41e9
.param l_pri=350p l_sec=180p k_bal=0.8

* PRIMARY
* resonates the collector and substrate capacitance of the quad at 41 GHz
lpri rf_p pri_r {l_pri}
rpri pri_r rf_n {2*3.14159265*f_rf*l_pri/q_l}

* SECONDARY
* 180 pH reflects about 100 ohm differential across the 200 ohm of the loads. The 8-unit
* quad gives a third more 41 GHz current than 4 units did, and the heavier load keeps its
* collector swing, and with it the quad's forward bias at 3.0 V and -40 C, near the 4-unit one.
lsec rf_out sec_r {l_sec}
rsec sec_r gnd {2*3.14159265*f_rf*l_sec/q_l}
kbal lpri lsec {k_bal}
.ends rf_balun
