* run at ff, 3.6 V, -40 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=3 reltol=1e-4 gmin=1e-11
.temp -40
.param vdd=3.6
.param vdig=1.32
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
.param if_on=0
.param p_if_dbm=-12
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if*if_on} 1g)
vifn sn vcm sin(0 {-a_if*if_on} 1g)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
vb0 s0 0 {b0*vdig}
vb1 s1 0 {b1*vdig}
vb2 s2 0 {b2*vdig}
vb3 s3 0 {b3*vdig}
vb4 s4 0 {b4*vdig}
vb5 s5 0 {b5*vdig}
rb0 s0 c0 50
rb1 s1 c1 50
rb2 s2 c2 50
rb3 s3 c3 50
rb4 s4 c4 50
rb5 s5 c5 50
vclk clk 0 0
vrst rst_n 0 {vdig}
vden det_en 0 0
xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref clk rst_n det_en c0 c1 c2 c3 c4 c5 lower gimsal
.control
set num_threads=1
save v(rf_out)
foreach code -16 0 16
let t = $code + 64*($code lt 0)
let k = 0
while k < 6
let bit = floor(t/2^k) - 2*floor(t/2^(k+1))
alterparam b$&k = $&bit
let k = k + 1
end
alterparam if_on = 0
reset
tran 0.5p 1n 0.5n 0.5p
linearize v(rf_out)
let tt = time - time[0]
let lre = mean(v(rf_out)*cos(2*pi*40e9*tt))*2
let lim = mean(v(rf_out)*sin(2*pi*40e9*tt))*2
set lre_{$code} = $&lre
set lim_{$code} = $&lim
end
let l0r = $lre_0
let l0i = $lim_0
let sr = ($lre_16 - $lre_-16)/32
let si = ($lim_16 - $lim_-16)/32
let c_best = -(l0r*sr + l0i*si)/(sr^2 + si^2)
let floor_amp = abs(l0r*si - l0i*sr)/sqrt(sr^2 + si^2)
let code_best = floor(c_best + 0.5)
if code_best gt 31
let code_best = 31
end
if code_best lt -32
let code_best = -32
end
let untrim_amp = sqrt(l0r^2 + l0i^2)
let lsb_amp = sqrt(sr^2 + si^2)
let t = code_best + 64*(code_best lt 0)
let k = 0
while k < 6
let bit = floor(t/2^k) - 2*floor(t/2^(k+1))
alterparam b$&k = $&bit
let k = k + 1
end
alterparam if_on = 1
reset
tran 0.5p 2n 1n 0.5p
linearize v(rf_out)
let tt = time - time[0]
let ur = mean(v(rf_out)*cos(2*pi*41e9*tt))*2
let ui = mean(v(rf_out)*sin(2*pi*41e9*tt))*2
let lr = mean(v(rf_out)*cos(2*pi*40e9*tt))*2
let li = mean(v(rf_out)*sin(2*pi*40e9*tt))*2
let usb = sqrt(ur^2 + ui^2)
let lo_trim = sqrt(lr^2 + li^2)
let supp = 20*log10(usb/lo_trim)
let untrim = 20*log10(usb/untrim_amp)
let floor_db = 20*log10(usb/floor_amp)
echo "best_code = $&code_best"
let lsb_uv = lsb_amp*1e6
echo "leak_per_code_uv = $&lsb_uv"
echo "quad_floor_db = $&floor_db"
echo "untrimmed_db = $&untrim"
echo "lo_suppression_db = $&supp"
.endc
.param vdd=3.6
.param vdig=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
