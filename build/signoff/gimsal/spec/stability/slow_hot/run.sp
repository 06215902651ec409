* run at ss, 3 V, 85 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 gmin=1e-11
.temp 85
.param vdd=3.0
.param vdig=1.08
.include cells.spice
vcc vcc 0 {vdd}
vgfc gfc_src 0 {vdd-1.2}
rgfc gfc_src gfc 1k
iref vcc col1 100u
rref vcc col1 1meg
xr1 col1 hb1 nb1 gfc 0 beta_ref re_l=3.58u re_w=1u
lbrk1 col1 hb1 1g
cinj1 inj1 hb1 1
vinj1 inj1 0 dc 0 ac 1
xqm1 m1c nb1 em1 0 npn13G2 Nx=1
xrm1 em1 0 0 rppd w=1u l=3.58u b=0
vm1 m1c 0 0.6
xqm2 m2c nb1 em2 0 npn13G2 Nx=1
xrm2 em2 0 0 rppd w=1u l=3.58u b=0
vm2 m2c 0 0.6
it vcc col2 500u
rt vcc col2 200k
xr2 col2 hb2 vbt gfc 0 beta_ref re_l=1.27u re_w=2u ls_ng=8 cc_w=40u
lbrk2 col2 hb2 1g
cinj2 inj2 hb2 1
vinj2 inj2 0 dc 0 ac 1
xcdt vbt 0 cap_cmim w=20u l=20u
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
.param vdd=3.0
.param vdig=1.08
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
