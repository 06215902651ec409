Gimsal stability: loop gain of the beta-helper references, opened at the helper base
* The loop is opened where it is high impedance: the helper base is fed its DC from
* the collector node through 1 GH and the test signal through 1 F.

* SUPPLIES
vcc vcc 0 {vdd}
vgfc gfc_src 0 {vdd-1.2}
rgfc gfc_src gfc 1k

* MAIN REFERENCE, 100 uA from the bench with its 1 Mohm
iref vcc col1 100u
rref vcc col1 1meg
xr1 col1 hb1 nb1 gfc 0 beta_ref re_l=3.58u re_w=1u
lbrk1 col1 hb1 1g
cinj1 inj1 hb1 1
vinj1 inj1 0 dc 0 ac 1
* its loads: the PMOS-mirror feed and the vb_gm sink
xqm1 m1c nb1 em1 0 npn13G2 Nx=1
xrm1 em1 0 0 rppd w=1u l=3.58u b=0
vm1 m1c 0 0.6
xqm2 m2c nb1 em2 0 npn13G2 Nx=1
xrm2 em2 0 0 rppd w=1u l=3.58u b=0
vm2 m2c 0 0.6

* TAIL REFERENCE, 0.5 mA from the PMOS mirror
it vcc col2 500u
rt vcc col2 200k
xr2 col2 hb2 vbt gfc 0 beta_ref re_l=1.27u re_w=2u ls_ng=8 cc_w=40u
lbrk2 col2 hb2 1g
cinj2 inj2 hb2 1
vinj2 inj2 0 dc 0 ac 1
xcdt vbt 0 cap_cmim w=20u l=20u
* ten Nx=2 tail devices at 0.6 V
xt0 tl vbt t0 0 npn13G2 Nx=2
xt1 tl vbt t1 0 npn13G2 Nx=2
xt2 tl vbt t2 0 npn13G2 Nx=2
xt3 tl vbt t3 0 npn13G2 Nx=2
xt4 tl vbt t4 0 npn13G2 Nx=2
xt5 tl vbt t5 0 npn13G2 Nx=2
xt6 tl vbt t6 0 npn13G2 Nx=2
xt7 tl vbt t7 0 npn13G2 Nx=2
xt8 tl vbt t8 0 npn13G2 Nx=2
xt9 tl vbt t9 0 npn13G2 Nx=2
xrt0 t0 0 0 rppd w=4u l=1.27u b=0
xrt1 t1 0 0 rppd w=4u l=1.27u b=0
xrt2 t2 0 0 rppd w=4u l=1.27u b=0
xrt3 t3 0 0 rppd w=4u l=1.27u b=0
xrt4 t4 0 0 rppd w=4u l=1.27u b=0
xrt5 t5 0 0 rppd w=4u l=1.27u b=0
xrt6 t6 0 0 rppd w=4u l=1.27u b=0
xrt7 t7 0 0 rppd w=4u l=1.27u b=0
xrt8 t8 0 0 rppd w=4u l=1.27u b=0
xrt9 t9 0 0 rppd w=4u l=1.27u b=0
vtl tl 0 0.6

.control
set num_threads=1
ac dec 50 1k 100g
let lg1 = -v(col1)/v(hb1)
let lg2 = -v(col2)/v(hb2)
let db1 = db(lg1)
let db2 = db(lg2)
let ph1 = 180/pi*cph(lg1)
let ph2 = 180/pi*cph(lg2)
meas ac fu1 when db1=0 fall=1
meas ac fu2 when db2=0 fall=1
meas ac p1 find ph1 at=fu1
meas ac p2 find ph2 at=fu2
let pm1 = 180 + p1
let pm2 = 180 + p2
let dc1 = db1[0]
let dc2 = db2[0]
compose pm_all values $&pm1 $&pm2
let pm = vecmin(pm_all)
echo "reference_loop_gain_db = $&dc1"
echo "reference_phase_margin_deg = $&pm1"
echo "tail_loop_gain_db = $&dc2"
echo "tail_phase_margin_deg = $&pm2"
echo "phase_margin_deg = $&pm"
.endc
.end
