Gimsal headroom: largest HBT collector-emitter and quad base-collector voltages over the LO cycle
.include $ROOT/circuits/gimsal.sp

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref vcc iref 100u
rrefout vcc iref 1meg

* IF at -12 dBm, the largest drive of the specification
.param p_if_dbm=-12
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if} 1g)
vifn sn vcm sin(0 {-a_if} 1g)
vcm vcm 0 1.5
rsp sp if_p 50
rsn sn if_n 50

* LO, 0 dBm from 50 ohm
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g)
rlo los lo_in 50
xlob lo_in 0 lo_p lo_n lo_balun

* RF load
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50

* LOGIC SIDE IDLE
vclk clk 0 0
vrst rst_n 0 {vdig}
vden det_en 0 0
vcode code 0 0

xdut vcc vdig 0 if_p if_n lo_p lo_n rf_p rf_n iref clk rst_n det_en code code code code code code lower gimsal

.control
set num_threads=1
tran 0.5p 2n 1n 0.5p

* QUAD
let q1 = vecmax(v(xdut.out_p)-v(xdut.inj_a))
let q2 = vecmax(v(xdut.out_n)-v(xdut.inj_a))
let q3 = vecmax(v(xdut.out_n)-v(xdut.inj_b))
let q4 = vecmax(v(xdut.out_p)-v(xdut.inj_b))
let vbc1 = vecmax(v(xdut.qb_p)-v(xdut.out_p))
let vbc2 = vecmax(v(xdut.qb_n)-v(xdut.out_n))
let vbc3 = vecmax(v(xdut.qb_p)-v(xdut.out_n))
let vbc4 = vecmax(v(xdut.qb_n)-v(xdut.out_p))

* TRANSCONDUCTOR AND TAIL
let ga = vecmax(v(xdut.inj_a)-v(xdut.xcore.ga0))
let gb = vecmax(v(xdut.inj_b)-v(xdut.xcore.gb0))
let tl = vecmax(v(xdut.xcore.tail)-v(xdut.xcore.t0))

* BIAS GENERATOR
let b1 = vecmax(v(xdut.xbias.xref.rc)-v(xdut.xbias.xref.eref))
let b2 = vecmax(v(xdut.xbias.gfc)-v(xdut.xbias.nref))
let b3 = vecmax(v(xdut.xbias.m1c)-v(xdut.xbias.em1))
let b4 = vecmax(v(xdut.xbias.xtref.rc)-v(xdut.xbias.xtref.eref))
let b5 = vecmax(v(xdut.xbias.gfc)-v(xdut.vb_tail))
let b6 = vecmax(v(xdut.xbias.gfc)-v(xdut.vb_gm))
let b7 = vecmax(v(xdut.xbias.m2c)-v(xdut.xbias.em2))
let b8 = vecmax(v(xdut.xbias.ngy)-v(xdut.xbias.ngz))

* WORST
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
.end
