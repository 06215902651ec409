Model fit: switching efficiency of the quad and the IF port, outputs held at AC ground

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

* IF
* -20 dBm from 100 ohm differential through the 2 pF of the top level, started at the phase of
* its steady state
.param p_if_dbm=-20
.param a_if={sqrt(8*100*1e-3*10**(p_if_dbm/10))/2}
vifp sp vcm sin(0 {a_if} 1g 0 0 -4.5)
vifn sn vcm sin(0 {-a_if} 1g 0 0 -4.5)
vcm vcm 0 1.5
rsp sp pin_p 50
rsn sn pin_n 50
xcifp pin_p if_p cap_cmim w=36.5u l=36.5u
xcifn pin_n if_n cap_cmim w=36.5u l=36.5u

* LO
* 0 dBm from 50 ohm through the balun and the 1 pF of the top level
.param a_lo={sqrt(8*50*1e-3)}
vlo los 0 sin(0 {a_lo} 40g)
rlo los lo_in 50
xlob lo_in 0 lb_p lb_n lo_balun
xclop lb_p lo_p cap_cmim w=26u l=26u
xclon lb_n lo_n cap_cmim w=26u l=26u

* OUTPUTS
* 10 nF to ground through a probe source on each side: the quad's current into AC ground
vsp out_p sink_p 0
vsn out_n sink_n 0
csp sink_p 0 10n
csn sink_n 0 10n

* wire loads of the top level
cw_inja inj_a 0 15f
cw_injb inj_b 0 15f
cw_qbp lo_p 0 8f
cw_qbn lo_n 0 8f
cw_gmp if_p 0 10f
cw_gmn if_n 0 10f

xdut vcc 0 if_p if_n lo_p lo_n out_p out_n inj_a inj_b vb_tail vb_gm vb_quad mixer_core

.control
set num_threads=1
set measure = $ROOT/benches/measure
save v(pin_p) v(pin_n) v(sp) v(sn) v(if_p) v(if_n) v(lo_p) v(lo_n) i(vsp) i(vsn)
tran 0.5p 3n 2n 0.5p
source $measure/window.ngs
linearize v(pin_p) v(pin_n) v(sp) v(if_p) v(if_n) v(lo_p) v(lo_n) i(vsp) i(vsn)

* IF at the pins and at the gm bases, and the current into pin_p
set tone_f = 1e9
let tone_in = v(pin_p) - v(pin_n)
source $measure/tone.ngs
echo "result pin_re = $tone_re"
echo "result pin_im = $tone_im"
let tone_in = v(if_p) - v(if_n)
source $measure/tone.ngs
echo "result base_re = $tone_re"
echo "result base_im = $tone_im"
let tone_in = (v(sp) - v(pin_p))/50
source $measure/tone.ngs
echo "result current_re = $tone_re"
echo "result current_im = $tone_im"

* LO at the quad bases
set tone_f = 40e9
let tone_in = v(lo_p) - v(lo_n)
source $measure/tone.ngs
echo "result lo_amp = $tone_amp"

* Norton current of the upper sideband, (i_p - i_n)/2
set tone_f = 41e9
let tone_in = (i(vsn) - i(vsp))/2
source $measure/tone.ngs
echo "result usb_amp = $tone_amp"
.endc
.end
