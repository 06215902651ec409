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
+ 40.1n 0.4502 50n 0.4502 50.1n 0.45 60n 0.45 60.1n 0.451 70n 0.451 70.1n 0.45 80n 0.45 80.1n 0.4498
+ 90n 0.4498 90.1n 0.4488 100n 0.4488 100.1n 0.449 110n 0.449 110.1n 0.525 120n 0.525 120.1n 0.5252
+ 130n 0.5252 130.1n 0.525 140n 0.525 140.1n 0.526 150n 0.526 150.1n 0.3 160n 0.3 160.1n 0.2998
+ 170n 0.2998 170.1n 0.3008 180n 0.3008 180.1n 0.3007 190n 0.3007 190.1n 0.6 200n 0.6 200.1n 0.5998
+ 210n 0.5998 210.1n 0.6 220n 0.6 220.1n 0.6 230n 0.6 230.1n 0.6002 240n 0.6002 240.1n 0.6 250n 0.6
+ 250.1n 0.601 260n 0.601 260.1n 0.6 270n 0.6 270.1n 0.5998 280n 0.5998 280.1n 0.5988 290n 0.5988
+ 290.1n 0.599 300n 0.599 300.1n 0.675 310n 0.675 310.1n 0.6752 320n 0.6752 320.1n 0.675 330n 0.675
+ 330.1n 0.676 340n 0.676 340.1n 0.45 350n 0.45 350.1n 0.4498 360n 0.4498 360.1n 0.4508 370n 0.4508
+ 370.1n 0.4507 380n 0.4507 380.1n 0.75 390n 0.75 390.1n 0.7498 400n 0.7498 400.1n 0.75 410n 0.75
+ 410.1n 0.75 420n 0.75 420.1n 0.7502 430n 0.7502 430.1n 0.75 440n 0.75 440.1n 0.751 450n 0.751
+ 450.1n 0.75 460n 0.75 460.1n 0.7498 470n 0.7498 470.1n 0.7488 480n 0.7488 480.1n 0.749 490n 0.749
+ 490.1n 0.825 500n 0.825 500.1n 0.8252 510n 0.8252 510.1n 0.825 520n 0.825 520.1n 0.826 530n 0.826
+ 530.1n 0.6 540n 0.6 540.1n 0.5998 550n 0.5998 550.1n 0.6008 560n 0.6008 560.1n 0.6007 570n 0.6007
+ 570.1n 0.9 580n 0.9 580.1n 0.8998 590n 0.8998 590.1n 0.9)
vinn inn_src 0 pwl( 0n 0.6 10n 0.6 10.1n 0.6 20n 0.6 20.1n 0.6 30n 0.6 30.1n 0.45 40n 0.45
+ 40.1n 0.4498 50n 0.4498 50.1n 0.45 60n 0.45 60.1n 0.449 70n 0.449 70.1n 0.45 80n 0.45 80.1n 0.4502
+ 90n 0.4502 90.1n 0.4512 100n 0.4512 100.1n 0.451 110n 0.451 110.1n 0.375 120n 0.375 120.1n 0.3748
+ 130n 0.3748 130.1n 0.375 140n 0.375 140.1n 0.374 150n 0.374 150.1n 0.6 160n 0.6 160.1n 0.6002
+ 170n 0.6002 170.1n 0.5992 180n 0.5992 180.1n 0.5993 190n 0.5993 190.1n 0.3 200n 0.3 200.1n 0.3002
+ 210n 0.3002 210.1n 0.3 220n 0.3 220.1n 0.6 230n 0.6 230.1n 0.5998 240n 0.5998 240.1n 0.6 250n 0.6
+ 250.1n 0.599 260n 0.599 260.1n 0.6 270n 0.6 270.1n 0.6002 280n 0.6002 280.1n 0.6012 290n 0.6012
+ 290.1n 0.601 300n 0.601 300.1n 0.525 310n 0.525 310.1n 0.5248 320n 0.5248 320.1n 0.525 330n 0.525
+ 330.1n 0.524 340n 0.524 340.1n 0.75 350n 0.75 350.1n 0.7502 360n 0.7502 360.1n 0.7492 370n 0.7492
+ 370.1n 0.7493 380n 0.7493 380.1n 0.45 390n 0.45 390.1n 0.4502 400n 0.4502 400.1n 0.45 410n 0.45
+ 410.1n 0.75 420n 0.75 420.1n 0.7498 430n 0.7498 430.1n 0.75 440n 0.75 440.1n 0.749 450n 0.749
+ 450.1n 0.75 460n 0.75 460.1n 0.7502 470n 0.7502 470.1n 0.7512 480n 0.7512 480.1n 0.751 490n 0.751
+ 490.1n 0.675 500n 0.675 500.1n 0.6748 510n 0.6748 510.1n 0.675 520n 0.675 520.1n 0.674 530n 0.674
+ 530.1n 0.9 540n 0.9 540.1n 0.9002 550n 0.9002 550.1n 0.8992 560n 0.8992 560.1n 0.8993 570n 0.8993
+ 570.1n 0.6 580n 0.6 580.1n 0.6002 590n 0.6002 590.1n 0.6)
rinp inp_src in_p 1k
rinn inn_src in_n 1k

* DEVICE UNDER TEST AND ITS LOAD
xdut vdig 0 clk rst_n in_p in_n lower comparator
xload q_logic q_logic_n clk lower rst_n vdig 0 sg13g2_dfrbp_1

.options method=gear reltol=1e-4
.tran 20p 606n
.save v(lower) v(clk) i(vvdig)

.control
set num_threads=1
run
let vd = v(clk)[0]
let half = vd/2
* decision index k is taken at the falling edge 5 ns + k x 10 ns, expected lower after it
compose kidx values 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59
compose expect values 1 0 1 1 1 0 0 0 1 0 1 1 0 1 0 1 0 0 1 0 1 1 1 0 0 0 1 0 1 1 0 1 0 1 0 0 1 0 1 1 1 0 0 0 1 0 1 1 0 1 0 1 0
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
meas tran iavg avg i(vvdig) from=$&t_start to=600n
let current_ua = -iavg*1e6
let decision_ns = worst*1e9
let decisions = length(kidx)
echo decisions = $&decisions
echo errors = $&errors
echo decision_ns = $&decision_ns
echo current_ua = $&current_ua
.endc
.end
