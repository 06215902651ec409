Known tones for trim_ends.ngs: a 41 GHz sideband of 75 mV over a 40 GHz LO of 100, 300 and 50 uV in the three codes' spans
* rf_out: 75 mV at 41 GHz plus the LO of each span, through 1 ohm into 0.1 fF so that the step
* control keeps points in the windows. Spans from 614 ns: the search's code until 616 ns, the
* code below it until 621 ns, the code above it after. The LO levels come from params so that
* the worst can be put on either neighbour, and the first window of the first span made unsettled.
.param lo_f=100u lo_a=100u lo_n=300u lo_p=50u
vusb u 0 sin(0 75m 41g)
vlo l 0 sin(0 1 40g)
vlev lev 0 pwl(0 {lo_f} 614.99n {lo_f} 615n {lo_a} 616n {lo_a} 616.1n {lo_n} 621n {lo_n} 621.1n {lo_p})
bsum s 0 v = v(u) + v(lev)*v(l)
rs s rf_out 1
cs rf_out 0 0.1f
.control
set measure = benches/measure
foreach order 0 1
  if $order eq 1
    alterparam lo_n = 50u
    alterparam lo_p = 300u
    reset
  end
  tran 0.5p 626n 614n 0.5p
  linearize v(rf_out)
  set code_search = -4
  set code_low = -5
  set code_high = -3
  source benches/trim_ends.ngs
  echo order $order worst $worst drift $drift usb $search_usb lo $search_lo
  destroy all
end
* the search's code at the top of the range: the code above it is the same code, not measured;
* the search's code has 200 uV in its first window and 100 uV in its second, 6.02 dB apart
alterparam lo_p = 1m
alterparam lo_f = 200u
reset
tran 0.5p 626n 614n 0.5p
linearize v(rf_out)
set code_search = 31
set code_low = 30
set code_high = 31
source benches/trim_ends.ngs
echo top worst $worst drift $drift
.endc
.end
