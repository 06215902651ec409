Model fit: output network at 40 and 41 GHz, the core at its operating point with the detector off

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

* detector current from a PMOS mirror on the bench reference, as in the detector bench
iref ib_ref 0 100u
xmref ib_ref ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmout ib_det ib_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u

* IF AND LO AT REST
* 50 ohm sources through the coupling capacitors of the top level
rsp pin_p vcm 50
rsn pin_n vcm 50
vcm vcm 0 1.5
xcifp pin_p if_p cap_cmim w=36.5u l=36.5u
xcifn pin_n if_n cap_cmim w=36.5u l=36.5u
rlo lo_in 0 50
xlob lo_in 0 lb_p lb_n lo_balun
xclop lb_p lo_p cap_cmim w=26u l=26u
xclon lb_n lo_n cap_cmim w=26u l=26u

* OUTPUT NETWORK
* 1 A differential into out_p/out_n; the detector taps, the RF coupling and the balun into 50 ohm
iprobe out_n out_p dc 0 ac 1
xcrfp out_p rf_p cap_cmim w=26u l=26u
xcrfn out_n rf_n cap_cmim w=26u l=26u
xrfb rf_p rf_n 0 rf_out rf_balun
rload rf_out 0 50
vden det_en 0 0
xdet vcc 0 det_en out_p out_n ib_det det_p det_n detector

* wire loads of the top level
cw_inja inj_a 0 15f
cw_injb inj_b 0 15f
cw_tapp out_p 0 10f
cw_tapn out_n 0 10f
cw_rfp rf_p 0 10f
cw_rfn rf_n 0 10f
cw_qbp lo_p 0 8f
cw_qbn lo_n 0 8f
cw_gmp if_p 0 10f
cw_gmn if_n 0 10f
cw_detp det_p 0 30f
cw_detn det_n 0 30f

xdut vcc 0 if_p if_n lo_p lo_n out_p out_n inj_a inj_b vb_tail vb_gm vb_quad mixer_core

.control
set num_threads=1
foreach f 40e9 41e9
  ac lin 1 $f $f
  let ghz = $f/1e9
  let zout_re = real(v(out_p) - v(out_n))
  let zout_im = imag(v(out_p) - v(out_n))
  let zrf_re = real(v(rf_out))
  let zrf_im = imag(v(rf_out))
  echo "result out_re_$&ghz = $&zout_re"
  echo "result out_im_$&ghz = $&zout_im"
  echo "result rf_re_$&ghz = $&zrf_re"
  echo "result rf_im_$&ghz = $&zrf_im"
end
.endc
.end
