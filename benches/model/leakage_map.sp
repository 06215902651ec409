* Control of the leakage map, which the model bench appends to the circuit of benches/trim.sp:
* codes 0 and 16 with the IF at common mode, windows after 3 ns of LO, as the trim bench takes them.
.control
set num_threads=1
set measure = $ROOT/benches/measure
source $ROOT/benches/trim_map_codes.ngs
reset
save v(rf_out)
source $ROOT/benches/trim_map.ngs
echo "result l0_re = $l0_re"
echo "result l0_im = $l0_im"
echo "result s_re = $&sr"
echo "result s_im = $&si"
echo "result best_code = $code_best"
echo "result floor_amp = $floor_amp"
.endc
.end
