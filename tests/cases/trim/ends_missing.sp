A missing neighbour code stops trim_ends.ngs
vusb u 0 sin(0 75m 41g)
rs u rf_out 1
cs rf_out 0 0.1f
.control
set measure = benches/measure
tran 0.5p 626n 614n 0.5p
linearize v(rf_out)
set code_search = -4
set code_low = -5
source benches/trim_ends.ngs
echo trim_ends went on
.endc
.end
