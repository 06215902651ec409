Model fit: differential transfer of the gm pair, with the quad held switched

* SUPPLY
vcc vcc 0 {vdd}

* BIAS
* Replicas of one tail device and one gm unit on bench currents, as in the core bench
itref vcc tref 1m
xqtref tref tref tref_e 0 npn13G2 Nx=2
xrtref tref_e 0 0 rppd w=4u l=1.27u b=0
rtail tref vb_tail 100
xcbt vb_tail 0 cap_cmim w=20u l=20u

igref vcc gref 0.5m
xqgref gref gref gref_e 0 npn13G2 Nx=1
rgref gref_e 0 1.6k
rgm gref vb_gm 100
xcbg vb_gm 0 cap_cmim w=20u l=20u

vquad quad 0 {0.4*vdd + 1.28}
rquad quad vb_quad 100
xcbq vb_quad 0 cap_cmim w=20u l=20u

* QUAD
* 0.4 V across the quad bases steers inj_a to out_p and inj_b to out_n.
vlop lo_p quad 0.2
vlon lo_n quad -0.2

* IF
* Differential around the bias that vb_gm sets through the core's 1 kohm resistors
vd vd 0 0
egp if_p vb_gm vd 0 0.5
egn if_n vb_gm vd 0 -0.5

* OUTPUTS
* Held at their operating point, so the difference of the two source currents is the pair's
vocm ocm 0 {vdd - 0.5}
vop out_p ocm 0
von out_n ocm 0

* wire loads of the top level
cw_inja inj_a 0 15f
cw_injb inj_b 0 15f

xdut vcc 0 if_p if_n lo_p lo_n out_p out_n inj_a inj_b vb_tail vb_gm vb_quad mixer_core

.control
set num_threads=1
dc vd -0.8 0.8 0.01
let idiff = i(von) - i(vop)
wrdata gm_pair.txt idiff
let points = length(idiff)
echo "result points = $&points"
.endc
.end
