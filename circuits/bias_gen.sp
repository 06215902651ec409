* Beta-helper mirror bias from the bench reference current

.subckt bias_gen vcc gnd iref vb_tail vb_gm vb_quad ib_dac ib_det

* REFERENCE
xref iref iref nref hcr gnd beta_ref re_l=3.58u re_w=1u

* PMOS MIRROR
* 1 kohm units at 100 uA, the reference's own density, feed the PMOS diode
* through a cascode that holds their collectors near 0.6 V.
xqm1 m1c nref em1 gnd npn13G2 Nx=1
xrm1 em1 gnd gnd rppd w=1u l=3.58u b=0
xmcm1 pd vb_gm m1c gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.7p as=2.7p pd=14u ps=14u
xmpd pd pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
* five separate units for the 0.5 mA tail reference
xmpt0 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpt1 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpt2 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpt3 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpt4 nt pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpg ngx pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpdac ib_dac pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmpdet ib_det pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u

* START-UP
* The first cascode takes its gate from vb_gm, which the PMOS mirror it feeds sets, so zero current
* is also a stable state. xmsu pulls the PMOS diode until vb_gm passes one hv threshold; xmsd then
* holds its gate low for good.
xrsu vcc su gnd rhigh w=0.5u l=128u b=0  $ 350 kohm, 10 uA at 3.6 V
xmsd su vb_gm gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsu pd su gnd gnd sg13_hv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* TAIL REFERENCE
* One Nx=1 unit at 0.5 mA over 200 ohm, the density and drop of each Nx=2 tail device
* 2.4 pF sets the dominant pole under the one of the tail bases on vb_tail
xtref nt nt vb_tail hc gnd beta_ref re_l=1.27u re_w=2u ls_ng=8 cc_w=40u
xcdt vb_tail gnd cap_cmim w=20u l=20u

* GM BASE VOLTAGE
* Two diodes and 0.8 V of I x R, less one follower Vbe: the gm emitters sit near 0.8 V
* whatever Vbe does, which keeps the tail out of saturation cold.
xrgx ngx ngy gnd rppd w=1u l=30.5u b=0
xqd1 ngy ngy ngz gnd npn13G2 Nx=1
xqd2 ngz ngz gnd gnd npn13G2 Nx=1
xqgf gfc ngx vb_gm gnd npn13G2 Nx=1
* Each helper's collector hangs on a follower of its own, one Vbe and 0.8 V above ground like
* vb_gm, so the helpers keep about 0.7 V collector-emitter at any vcc and temperature. One
* follower each, because a saturated helper on a shared node starves nref through a slow ramp.
xqhr gfc ngx hcr gnd npn13G2 Nx=1
xqhc gfc ngx hc gnd npn13G2 Nx=1
xcdhr hcr gnd cap_cmim w=7u l=7u
xcdhc hc gnd cap_cmim w=7u l=7u
* One Vgs off vcc keeps the followers under 1.5 V at 3.6 V
xmcgf vcc vcc gfc gnd sg13_hv_nmos w=20u l=0.5u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xqm2 m2c nref em2 gnd npn13G2 Nx=1
xrm2 em2 gnd gnd rppd w=1u l=3.58u b=0
xmcm2 vb_gm vb_gm m2c gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.7p as=2.7p pd=14u ps=14u
xcdg vb_gm gnd cap_cmim w=20u l=20u

* QUAD BASE VOLTAGE
* 0.40 of vcc plus one PMOS Vsg: 2.48 V at 3.0 V and -40 C holds the quad base-collector
* forward bias under 0.3 V, and 2.71 V at 3.6 V holds every HBT under 1.5 V. The PMOS follower
* sinks, so its 100 uA pull-up must exceed the quad base current, 45 uA hot.
xrqa vcc qx gnd rhigh w=1u l=87u b=0
xrqb qx gnd gnd rhigh w=1u l=58u b=0
xmpq vb_quad pd vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xmfq gnd qx vb_quad vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.5p as=4.5p pd=28u ps=28u
xcdq vb_quad gnd cap_cmim w=20u l=20u
.ends bias_gen
