* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 gmin=1e-11
.temp 27
.param vdd=3.3
.param vdig=1.2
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
vcc vcc_src 0 dc {vdd} sin({vdd} 20m 100meg)
rvcc vcc_src vcc 0.1
vdig vdig 0 {vdig}
iref vcc iref 100u
rrefout vcc iref 1meg
.param p_if_dbm=-20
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
save v(rf_out)
tran 0.5p 12n 2n 0.5p
linearize v(rf_out)
let tt = time - time[0]
let vr = v(rf_out)
let fusb = 41e9
let a_re = mean(vr*cos(2*pi*fusb*tt))
let a_im = mean(vr*sin(2*pi*fusb*tt))
let usb = sqrt(a_re^2+a_im^2)
let worst = -200
foreach fs 40.9e9 41.1e9 39.9e9 40.1e9 38.9e9 39.1e9
let s_re = mean(vr*cos(2*pi*$fs*tt))
let s_im = mean(vr*sin(2*pi*$fs*tt))
let spur = 20*log10(sqrt(s_re^2+s_im^2)/usb)
if spur > worst
let worst = spur
end
end
echo "spur_dbc = $&worst"
.endc
.param vdd=3.3
.param vdig=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
