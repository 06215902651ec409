* Gimsal comparator testbench: staircase decisions at three common modes

* SUPPLY AND CLOCK
vvdig vdig 0 {vdig}
* clk starts high, falls at 5 ns and every 10 ns after; levels change at the rising edges
vclk clk_src 0 pulse({vdig} 0 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 17n 0 17.1n {vdig})
rrst rst_src rst_n 50

* DETECTOR OUTPUT AND REPLICA
* emitter-follower outputs modelled as 1 kohm sources
vinp inp_src 0 pwl( 0n 0.6 10n 0.6 10.1n 0.6 20n 0.6 20.1n 0.6 30n 0.6 30.1n 0.45 40n 0.45
+ 40.1n 0.451 50n 0.451 50.1n 0.45 60n 0.45 60.1n 0.4502 70n 0.4502 70.1n 0.45 80n 0.45 80.1n 0.4498
+ 90n 0.4498 90.1n 0.4488 100n 0.4488 100.1n 0.449 110n 0.449 110.1n 0.525 120n 0.525 120.1n 0.526
+ 130n 0.526 130.1n 0.525 140n 0.525 140.1n 0.5252 150n 0.5252 150.1n 0.525 160n 0.525 160.1n 0.375
+ 170n 0.375 170.1n 0.374 180n 0.374 180.1n 0.375 190n 0.375 190.1n 0.3748 200n 0.3748 200.1n 0.375
+ 210n 0.375 210.1n 0.525 220n 0.525 220.1n 0.524 230n 0.524 230.1n 0.5242 240n 0.5242 240.1n 0.524
+ 250n 0.524 250.1n 0.6 260n 0.6 260.1n 0.601 270n 0.601 270.1n 0.6 280n 0.6 280.1n 0.6002
+ 290n 0.6002 290.1n 0.6 300n 0.6 300.1n 0.5998 310n 0.5998 310.1n 0.5988 320n 0.5988 320.1n 0.599
+ 330n 0.599 330.1n 0.675 340n 0.675 340.1n 0.676 350n 0.676 350.1n 0.675 360n 0.675 360.1n 0.6752
+ 370n 0.6752 370.1n 0.675 380n 0.675 380.1n 0.525 390n 0.525 390.1n 0.524 400n 0.524 400.1n 0.525
+ 410n 0.525 410.1n 0.5248 420n 0.5248 420.1n 0.525 430n 0.525 430.1n 0.675 440n 0.675 440.1n 0.674
+ 450n 0.674 450.1n 0.6742 460n 0.6742 460.1n 0.674 470n 0.674 470.1n 0.75 480n 0.75 480.1n 0.751
+ 490n 0.751 490.1n 0.75 500n 0.75 500.1n 0.7502 510n 0.7502 510.1n 0.75 520n 0.75 520.1n 0.7498
+ 530n 0.7498 530.1n 0.7488 540n 0.7488 540.1n 0.749 550n 0.749 550.1n 0.825 560n 0.825 560.1n 0.826
+ 570n 0.826 570.1n 0.825 580n 0.825 580.1n 0.8252 590n 0.8252 590.1n 0.825 600n 0.825 600.1n 0.675
+ 610n 0.675 610.1n 0.674 620n 0.674 620.1n 0.675 630n 0.675 630.1n 0.6748 640n 0.6748 640.1n 0.675
+ 650n 0.675 650.1n 0.825 660n 0.825 660.1n 0.824 670n 0.824 670.1n 0.8242 680n 0.8242 680.1n 0.824)
vinn inn_src 0 pwl( 0n 0.6 10n 0.6 10.1n 0.6 20n 0.6 20.1n 0.6 30n 0.6 30.1n 0.45 40n 0.45
+ 40.1n 0.449 50n 0.449 50.1n 0.45 60n 0.45 60.1n 0.4498 70n 0.4498 70.1n 0.45 80n 0.45 80.1n 0.4502
+ 90n 0.4502 90.1n 0.4512 100n 0.4512 100.1n 0.451 110n 0.451 110.1n 0.375 120n 0.375 120.1n 0.374
+ 130n 0.374 130.1n 0.375 140n 0.375 140.1n 0.3748 150n 0.3748 150.1n 0.375 160n 0.375 160.1n 0.525
+ 170n 0.525 170.1n 0.526 180n 0.526 180.1n 0.525 190n 0.525 190.1n 0.5252 200n 0.5252 200.1n 0.525
+ 210n 0.525 210.1n 0.375 220n 0.375 220.1n 0.376 230n 0.376 230.1n 0.3758 240n 0.3758 240.1n 0.376
+ 250n 0.376 250.1n 0.6 260n 0.6 260.1n 0.599 270n 0.599 270.1n 0.6 280n 0.6 280.1n 0.5998
+ 290n 0.5998 290.1n 0.6 300n 0.6 300.1n 0.6002 310n 0.6002 310.1n 0.6012 320n 0.6012 320.1n 0.601
+ 330n 0.601 330.1n 0.525 340n 0.525 340.1n 0.524 350n 0.524 350.1n 0.525 360n 0.525 360.1n 0.5248
+ 370n 0.5248 370.1n 0.525 380n 0.525 380.1n 0.675 390n 0.675 390.1n 0.676 400n 0.676 400.1n 0.675
+ 410n 0.675 410.1n 0.6752 420n 0.6752 420.1n 0.675 430n 0.675 430.1n 0.525 440n 0.525 440.1n 0.526
+ 450n 0.526 450.1n 0.5258 460n 0.5258 460.1n 0.526 470n 0.526 470.1n 0.75 480n 0.75 480.1n 0.749
+ 490n 0.749 490.1n 0.75 500n 0.75 500.1n 0.7498 510n 0.7498 510.1n 0.75 520n 0.75 520.1n 0.7502
+ 530n 0.7502 530.1n 0.7512 540n 0.7512 540.1n 0.751 550n 0.751 550.1n 0.675 560n 0.675 560.1n 0.674
+ 570n 0.674 570.1n 0.675 580n 0.675 580.1n 0.6748 590n 0.6748 590.1n 0.675 600n 0.675 600.1n 0.825
+ 610n 0.825 610.1n 0.826 620n 0.826 620.1n 0.825 630n 0.825 630.1n 0.8252 640n 0.8252 640.1n 0.825
+ 650n 0.825 650.1n 0.675 660n 0.675 660.1n 0.676 670n 0.676 670.1n 0.6758 680n 0.6758 680.1n 0.676)
rinp inp_src in_p 1k
rinn inn_src in_n 1k

* DEVICE UNDER TEST AND ITS LOAD
xdut vdig 0 clk rst_n in_p in_n lower comparator
xload q_logic q_logic_n clk lower rst_n vdig 0 sg13g2_dfrbp_1

.options method=gear reltol=1e-4
.tran 20p 696n
.save v(lower) v(clk) i(vvdig)

.control
set num_threads=1
run
let vd = v(clk)[0]
let half = vd/2
* decision index k is taken at the falling edge 5 ns + k x 10 ns, expected lower after it
compose kidx values 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68
compose expect values 1 0 1 1 1 0 0 0 1 0 1 1 1 0 1 0 0 1 0 1 0 1 0 1 1 1 0 0 0 1 0 1 1 1 0 1 0 0 1 0 1 0 1 0 1 1 1 0 0 0 1 0 1 1 1 0 1 0 0 1 0 1
let errors = 0
let worst = 0
let bad_level = 0
let i = 0
while i lt length(kidx)
  let tf = 5e-9 + kidx[i]*10e-9 + 50e-12
  let t3 = tf + 3e-9
  let t5 = tf + 4.9e-9
  meas tran v3 find v(lower) at=$&t3
  meas tran v5 find v(lower) at=$&t5
  let got = v5 gt half
  if got ne expect[i]
    let errors = errors + 1
    let kk = kidx[i]
    echo wrong decision at k = $&kk got $&got
  end
  if abs(v3 - v5) gt 0.1*vd
    let errors = errors + 1
    let kk = kidx[i]
    echo output not settled 3 ns after edge k = $&kk
  end
  if (v5 gt 0.1*vd) and (v5 lt 0.9*vd)
    let bad_level = bad_level + 1
  end
  let tc = -1
  let tend = tf + 4.9e-9
  meas tran tc when v(lower)=$&half cross=last from=$&tf to=$&tend
  if tc gt 0
    let delay = tc - tf + 50e-12
    if delay gt worst
      let worst = delay
    end
  end
  let i = i + 1
end
let errors = errors + bad_level
let t_start = 45e-9
meas tran iavg avg i(vvdig) from=$&t_start to=690n
let current_ua = -iavg*1e6
let decision_ns = worst*1e9
let decisions = length(kidx)
echo decisions = $&decisions
echo errors = $&errors
echo decision_ns = $&decision_ns
echo current_ua = $&current_ua
.endc
.end
