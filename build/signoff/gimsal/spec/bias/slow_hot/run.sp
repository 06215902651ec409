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
.subckt gimsal vcc vdig gnd if_p if_n lo_p lo_n rf_p rf_n iref clk rst_n det_en c0 c1 c2 c3 c4 c5 lower
xcifp if_p gm_p cap_cmim w=36.5u l=36.5u
xcifn if_n gm_n cap_cmim w=36.5u l=36.5u
xclop lo_p qb_p cap_cmim w=26u l=26u
xclon lo_n qb_n cap_cmim w=26u l=26u
xcrfp out_p rf_p cap_cmim w=26u l=26u
xcrfn out_n rf_n cap_cmim w=26u l=26u
xcore vcc gnd gm_p gm_n qb_p qb_n out_p out_n inj_a inj_b vb_tail vb_gm vb_quad mixer_core
xbias vcc gnd iref vb_tail vb_gm vb_quad ib_dac ib_det bias_gen
xdac vcc vdig gnd ib_dac c0 c1 c2 c3 c4 c5 inj_a inj_b trim_dac
xdet vcc gnd det_en out_p out_n ib_det det_p det_n detector
xcmp vdig gnd clk rst_n det_p det_n lower comparator
.ends gimsal
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref vcc iref 100u
rrefout vcc iref 1meg
.param p_if_dbm=-12
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if} 1g)
vifn sn vcm sin(0 {-a_if} 1g)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50
vclk clk 0 0
vrst rst_n 0 {vdig}
vden det_en 0 0
vcode code 0 0
xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref clk rst_n det_en code code code code code code lower gimsal
.control
set num_threads=1
tran 0.5p 2n 1n 0.5p
let q1 = vecmax(v(xdut.out_p)-v(xdut.inj_a))
let q2 = vecmax(v(xdut.out_n)-v(xdut.inj_a))
let q3 = vecmax(v(xdut.out_n)-v(xdut.inj_b))
let q4 = vecmax(v(xdut.out_p)-v(xdut.inj_b))
let vbc1 = vecmax(v(xdut.qb_p)-v(xdut.out_p))
let vbc2 = vecmax(v(xdut.qb_n)-v(xdut.out_n))
let vbc3 = vecmax(v(xdut.qb_p)-v(xdut.out_n))
let vbc4 = vecmax(v(xdut.qb_n)-v(xdut.out_p))
let ga = vecmax(v(xdut.inj_a)-v(xdut.xcore.ga0))
let gb = vecmax(v(xdut.inj_b)-v(xdut.xcore.gb0))
let tl = vecmax(v(xdut.xcore.tail)-v(xdut.xcore.t0))
let b1 = vecmax(v(xdut.xbias.xref.rc)-v(xdut.xbias.xref.eref))
let b2 = vecmax(v(xdut.xbias.gfc)-v(xdut.xbias.nref))
let b3 = vecmax(v(xdut.xbias.m1c)-v(xdut.xbias.em1))
let b4 = vecmax(v(xdut.xbias.xtref.rc)-v(xdut.xbias.xtref.eref))
let b5 = vecmax(v(xdut.xbias.gfc)-v(xdut.vb_tail))
let b6 = vecmax(v(xdut.xbias.gfc)-v(xdut.vb_gm))
let b7 = vecmax(v(xdut.xbias.m2c)-v(xdut.xbias.em2))
let b8 = vecmax(v(xdut.xbias.ngy)-v(xdut.xbias.ngz))
compose vce_quad values $&q1 $&q2 $&q3 $&q4
compose vce_core values $&ga $&gb $&tl
compose vce_bias values $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8
compose vbc_quad values $&vbc1 $&vbc2 $&vbc3 $&vbc4
let quad_max = vecmax(vce_quad)
let core_max = vecmax(vce_core)
let bias_max = vecmax(vce_bias)
compose vce_all values $&quad_max $&core_max $&bias_max
let vce_max = vecmax(vce_all)
let vbc_max = vecmax(vbc_quad)
echo "vce_max_v = $&vce_max"
echo "quad_vbc_max_v = $&vbc_max"
echo "vce_quad_v = $&quad_max"
echo "vce_gm_tail_v = $&core_max"
echo "vce_bias_v = $&bias_max"
.endc
.param vdd=3.0
.param vdig=1.08
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
