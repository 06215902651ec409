* Gimsal trim DAC testbench: all 64 codes in ascending order, 20 ns each

* SUPPLIES AND REFERENCE
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}
iref vcc ib_dac 100u
rref vcc ib_dac 1meg

* QUAD EMITTER MODEL
vinja inja_src 0 1.6
vinjb injb_src 0 1.6
rinja inja_src inj_a 10
rinjb injb_src inj_b 10

* CODE
* Codes run from -32 to 31, so bits 0 to 4 count up and the sign bit starts set.
vc0 c0_src 0 pulse(0 {vdig} 20n 100p 100p 19.9n 40n)
vc1 c1_src 0 pulse(0 {vdig} 40n 100p 100p 39.9n 80n)
vc2 c2_src 0 pulse(0 {vdig} 80n 100p 100p 79.9n 160n)
vc3 c3_src 0 pulse(0 {vdig} 160n 100p 100p 159.9n 320n)
vc4 c4_src 0 pulse(0 {vdig} 320n 100p 100p 319.9n 640n)
vc5 c5_src 0 pulse({vdig} 0 640n 100p 100p 639.9n 1280n)
rc0 c0_src c0 50
rc1 c1_src c1 50
rc2 c2_src c2 50
rc3 c3_src c3 50
rc4 c4_src c4 50
rc5 c5_src c5 50

xdut vcc vdig 0 ib_dac c0 c1 c2 c3 c4 c5 inj_a inj_b trim_dac

.options method=gear reltol=1e-4
.tran 50p 1280n
.save i(vinja) i(vinjb) i(vvdig)

.control
set num_threads=1
run
let ia = -i(vinja)
let ib = -i(vinjb)
let idiff = ia - ib
let isum = ia + ib
compose level values 0
compose total values 0
let level = vector(64)
let total = vector(64)
let worst_settle = 0
let n = 0
while n lt 64
  let tend = 20e-9*(n+1) - 0.2e-9
  meas tran dfinal find idiff at=$&tend
  meas tran sfinal find isum at=$&tend
  let level[n] = dfinal
  let total[n] = sfinal
  if n gt 0
    let tedge = 20e-9*n
    let deviation = abs(idiff - dfinal)
    let tsettle = -1
    meas tran tsettle when deviation=4e-6 cross=last from=$&tedge to=$&tend
    if tsettle gt 0
      let settle = tsettle - tedge
      if settle gt worst_settle
        let worst_settle = settle
      end
    end
  end
  let n = n + 1
end
let lsb = (level[63] - level[0])/63
let steps = level[1,63] - level[0,62]
let dnl = abs(steps/lsb - 1)
let code = vector(64) - 32
let inl = abs((level - lsb*(code + 0.5))/lsb)
let lsb_ua = lsb*1e6
let dnl_lsb = vecmax(dnl)
let inl_lsb = vecmax(inl)
let common_ua_change = (vecmax(total) - vecmin(total))*1e6
let settle_ns = worst_settle*1e9
let zero_code_ua = level[32]*1e6
let common_ua = mean(total)*1e6
meas tran idig avg i(vvdig) from=10n to=1280n
let vdig_ua = -idig*1e6
echo lsb_ua = $&lsb_ua
echo dnl_lsb = $&dnl_lsb
echo inl_lsb = $&inl_lsb
echo common_ua_change = $&common_ua_change
echo settle_ns = $&settle_ns
echo zero_code_ua = $&zero_code_ua
echo common_ua = $&common_ua
echo vdig_ua = $&vdig_ua
.endc
.end
