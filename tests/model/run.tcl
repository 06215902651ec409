#!/usr/bin/env tclsh
# Usage: tclsh tests/model/run.tcl   (from the project root)

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set cases tests/cases/model
source [file join $root tests check.tcl]
source [file join $root benches model extract.tcl]

proc near {value expected tolerance} {
    if {![finite $value]} {
        return 0
    }
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

proc log_results {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [read_results $text]
}

# RUN LOGS
# Only result lines count; a blank or repeated figure is an error.
set results [log_results $cases/detector.log]
check "results: eleven levels" {[dict size $results] == 22}
check "results: a level" {[near [result $results level_0] 0.5e-3 1e-12]}
check "results: a missing name fails" {[fails {result $results level_11}]}
check "results: blank value fails" {[fails {log_results $cases/results_garbled.log}]}
check "results: repeated name fails" {[fails {log_results $cases/results_twice.log}]}
check "results: nan fails" {[fails {read_results "result gain_db = nan"}]}

# GM PAIR
# 10 mA tanh(40 mS v / 10 mA): the slope, and a tanh fit returns its own i_max
set pair [gm_pair [read_pairs $cases/gm_pair_tanh.txt]]
check "gm pair: gm" {[near [dict get $pair gm] 0.04 0.04e-3]}
check "gm pair: i_max" {[near [dict get $pair i_max] 10e-3 0.05e-3]}
set reversed [lreverse [read_pairs $cases/gm_pair_tanh.txt]]
check "gm pair: rows in reverse order" {[near [dict get [gm_pair $reversed] gm] 0.04 0.04e-3]}
set inverted {}
foreach row [read_pairs $cases/gm_pair_tanh.txt] {
    lappend inverted [list [lindex $row 0] [expr {-[lindex $row 1]}]]
}
check "gm pair: a swapped sign fails" {[fails {gm_pair $inverted}]}
check "gm pair: no compression fails" {[fails {gm_pair [read_pairs $cases/gm_pair_linear.txt]}]}
check "gm pair: garbled table fails" {[fails {read_pairs $cases/gm_pair_garbled.txt}]}
check "gm pair: missing table fails" {[fails {read_pairs $cases/absent.txt}]}

# IF PORT
# 1 V at the pins, 0.9 V at the bases in phase, and 0.5 mS + j 0.3 mS: the current's tone is
# 0.5 mA cos - 0.3 mA sin
set port [if_port [tone_phasor 1 0] [tone_phasor 0.9 0] [tone_phasor 0.5e-3 -0.3e-3] 0.04]
check "IF port: gm from the pins" {[near [dict get $port gm] 0.036 1e-9]}
check "IF port: r_in" {[near [dict get $port r_in] 2000 1e-6]}
check "IF port: c_in" {[near [dict get $port c_in] [expr {0.3e-3/(2*acos(-1)*1e9)}] 1e-18]}
check "IF port: an inductive port fails" {[fails {if_port [tone_phasor 1 0] [tone_phasor 0.9 0] [tone_phasor 0.5e-3 0.3e-3] 0.04}]}

# QUAD
# Ideal switching puts i_d / pi into the sideband of the Norton current.
check "quad: efficiency" {[near [switching_efficiency [expr {0.7*0.04*0.1/acos(-1)}] 0.04 0.1] 0.7 1e-9]}
check "quad: efficiency above one fails" {[fails {switching_efficiency 0.01 0.04 0.1}]}
set k_half [square_fundamental 0.5]
check "quad: switching ratio round trip" {[near [switching_ratio $k_half] 0.5 1e-6]}
check "quad: a small ratio switches harder" {[square_fundamental 0.1] > $k_half}

# OUTPUT NETWORK
# 10 mS, 40 fF and 320 pH, with 0.4 of the output voltage at 41 GHz into 50 ohm
proc tank {f} {
    set w [expr {2*acos(-1)*$f}]
    return [c_div {1 0} [list 10e-3 [expr {$w*40e-15 - 1/($w*320e-12)}]]]
}
set network [output_network [tank 40e9] [tank 41e9] [c_mul [tank 41e9] {0 0.4}]]
check "network: g_out" {[near [dict get $network g_out] 10e-3 1e-9]}
check "network: c_out" {[near [dict get $network c_out] 40e-15 1e-20]}
check "network: l_out" {[near [dict get $network l_out] 320e-12 1e-17]}
check "network: a_balun" {[near [dict get $network a_balun] 0.4 1e-9]}
check "network: 40 and 41 GHz swapped fails" {[fails {output_network [tank 41e9] [tank 40e9] [tank 41e9]}]}

# LO LEAKAGE
# At out_p/out_n: S = 0.3 mV a code at 30 degrees, null at code -12.5 and a 40 uV floor across
# S; at rf_out through 0.4 at -50 degrees, as tone.ngs reports phasors.
set unit [list [expr {cos(acos(-1)/6)}] [expr {sin(acos(-1)/6)}]]
set s_out [c_mul {0.3e-3 0} $unit]
set l0_out [c_mul [list [expr {12.5*0.3e-3}] 40e-6] $unit]
set transfer [list [expr {0.4*cos(-5*acos(-1)/18)}] [expr {0.4*sin(-5*acos(-1)/18)}]]
proc as_tone {phasor} {
    lassign $phasor re im
    return [list $re [expr {-$im}]]
}
set leak [leakage [tone_phasor {*}[as_tone [c_mul $l0_out $transfer]]] \
    [tone_phasor {*}[as_tone [c_mul $s_out $transfer]]] {100 0} [c_mul {100 0} $transfer]]
check "leakage: step per code" {[near [dict get $leak s_lsb] 0.3e-3 1e-12]}
check "leakage: null" {[near [dict get $leak null] -12.5 1e-6]}
check "leakage: floor" {[near [dict get $leak floor] 40e-6 1e-12]}
set leak [leakage [tone_phasor {*}[as_tone [c_mul $l0_out $transfer]]] \
    [tone_phasor {*}[as_tone [c_mul [c_mul $s_out {-1 0}] $transfer]]] {100 0} [c_mul {100 0} $transfer]]
check "leakage: S reversed moves the null across zero" {[near [dict get $leak null] 12.5 1e-6]}

# DETECTOR
# Levels from 0.5 mV + 150 mV tanh^2(a / 1.5 mV) + 0.6 (sqrt(a^2 + (1.5 mV)^2) - 1.5 mV)
set amplitudes {}
set levels {}
for {set k 0} {[dict exists $results amplitude_$k]} {incr k} {
    lappend amplitudes [result $results amplitude_$k]
    lappend levels [result $results level_$k]
}
set fit [detector_fit $amplitudes $levels]
check "detector: level without LO" {[near [dict get $fit v_det0] 0.5e-3 1e-12]}
check "detector: saturation" {[near [dict get $fit v_sat] 0.15 1e-4]}
check "detector: knee" {[near [dict get $fit a_lim] 1.5e-3 1e-6]}
check "detector: slope" {[near [dict get $fit g_slope] 0.6 1e-3]}
check "detector: residual" {[dict get $fit worst_pct] < 0.1}
check "detector: order of the levels" {[near [dict get [detector_fit [lreverse $amplitudes] [lreverse $levels]] a_lim] 1.5e-3 1e-6]}
check "detector: no level without LO fails" {[fails {detector_fit [lrange $amplitudes 1 end] [lrange $levels 1 end]}]}
check "detector: a level below the one without LO fails" {[fails {detector_fit $amplitudes [lreplace $levels 3 3 0.1e-3]}]}
check "detector: unequal lists fail" {[fails {detector_fit $amplitudes [lrange $levels 1 end]}]}

# Two poles of 0.4 and 0.2 ns from 1 ns
lassign [step_poles [read_pairs $cases/detector_step.txt] 1e-9 6e-9] tau_1 tau_2
check "step: first pole" {[near $tau_1 0.4e-9 0.01e-9]}
check "step: second pole" {[near $tau_2 0.2e-9 0.01e-9]}
set flat {}
for {set k 0} {$k <= 200} {incr k} {
    lappend flat [list [expr {$k*5e-12}] [expr {1e-3 + 1e-9*($k % 2)}]]
}
check "step: no step fails" {[fails {step_poles $flat 0.2e-9 1e-9}]}
check "step: a response cut before it settles fails" {[fails {step_poles [read_pairs $cases/detector_step.txt] 1e-9 2e-9}]}

# DAC
# 252 uA to -252 uA at 10 ns with 0.3 ns
set dac [dac_step [read_pairs $cases/dac_step.txt] 10e-9]
check "dac: LSB" {[near [dict get $dac i_lsb] 8e-6 1e-9]}
check "dac: time constant" {[near [dict get $dac tau] 0.3e-9 0.01e-9]}
check "dac: a step the wrong way fails" {[fails {dac_step [read_pairs $cases/dac_step_reversed.txt] 10e-9}]}

# COMPARATOR
# Half a: gain 30 and -60 uV at its tie, so -2 uV; half b: gain 20 and 20 uV, so 1 uV
set comparator [log_results $cases/comparator.log]
set edges {}
foreach k {4 5 6 7} {
    lappend edges [list [result $comparator half_a_$k] [result $comparator pre_$k] [result $comparator step_$k]]
}
lassign [comparator_offsets $edges] offset_a offset_b
check "comparator: half a" {[near $offset_a -2e-6 1e-12]}
check "comparator: half b" {[near $offset_b 1e-6 1e-12]}
lassign [comparator_offsets [lreverse $edges]] offset_a offset_b
check "comparator: edges in the other order" {[near $offset_a -2e-6 1e-12] && [near $offset_b 1e-6 1e-12]}
check "comparator: a half without its step fails" {[fails {comparator_offsets [lrange $edges 0 2]}]}

# COMPRESSION
# Output 10 dB above the input, compressed as 10 log10(1 + (P / 1 mW)): 1 dB at 10 log10(10^0.1 - 1),
# -5.87 dBm in, so -6.87 + 10 dBm out
set pairs {}
for {set p -30} {$p <= 10} {incr p} {
    lappend pairs [list $p [expr {$p + 10 - 10*log10(1 + pow(10, $p/10.0))}]]
}
set expected [expr {10*log10(pow(10, 0.1) - 1) + 9}]
check "compression: 1 dB point" {[near [op1db $pairs] $expected 0.05]}
check "compression: inputs in the other order" {[near [op1db [lreverse $pairs]] $expected 0.05]}
check "compression: none up to the last input fails" {[fails {op1db [lrange $pairs 0 20]}]}
check "compression: too few points fail" {[fails {op1db [lrange $pairs 0 1]}]}

# CALIBRATION
check "best: a code" {[best_codes 7] == 7}
check "best: below the half-way point" {[best_codes -3.25] == -3}
check "best: a tie has both neighbours" {[best_codes 4.5] eq {4 5}}
check "best: beyond the low end" {[best_codes -34.5] == -32}
check "best: beyond the high end" {[best_codes 33.5] == 31}
set sweep [null_sweep]
check "sweep: every code, three points between codes, two beyond the ends" {[llength $sweep] == 255}
check "sweep: ends" {[lindex $sweep 0] == -34.5 && [lindex $sweep end] == 33.5}
# 18 cycles and no error, 17 cycles and 2 codes, 19 cycles and 1 code
set searches {{3 15e-9 195e-9 3} {4.5 215e-9 385e-9 7} {-34.5 415e-9 605e-9 -31}}
set worst [calibration_worst $searches 10e-9]
check "calibration: worst cycles" {[dict get $worst cycles] == 19 && [dict get $worst cycles_null] == -34.5}
check "calibration: worst error" {[dict get $worst error] == 2 && [dict get $worst error_null] == 4.5}
set worst [calibration_worst [lreverse $searches] 10e-9]
check "calibration: other order" {[dict get $worst cycles] == 19 && [dict get $worst error] == 2}
check "calibration: a tie ends on either neighbour" {[dict get [calibration_worst {{4.5 0 170e-9 5}} 10e-9] error] == 0}
check "calibration: a search that never ends fails" {[fails {calibration_worst {{3 15e-9 -1 3}} 10e-9}]}
check "calibration: an unread code fails" {[fails {calibration_worst {{3 15e-9 185e-9 3.5}} 10e-9}]}
check "calibration: no searches fail" {[fails {calibration_worst {} 10e-9}]}

# THE BENCH
# A netlist without the blocks makes the first block run fail, and the bench with it.
set tools_found 1
foreach tool {ngspice openvaf iverilog} {
    if {[auto_execok $tool] eq ""} {
        set tools_found 0
    }
}
if {$tools_found} {
    set folder [file join $root build model_tests]
    file delete -force $folder
    file mkdir $folder
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $root $cases header_empty.spice] \
        SIGNOFF_NETLIST=[file join $root $cases netlist_empty.spice] SIGNOFF_VDIG=1.2 SIGNOFF_CORNER=typical \
        tclsh benches/model/run.tcl 2>@1} output]
    check "bench: a failed block run stops it" {$status != 0 && [string match "*gm_pair*" $output]}
    check "bench: no figure after a failure" {![string match "*gain_error_db*" $output]}
} else {
    puts "model tests: ngspice, openvaf or iverilog not found"
    incr failed
}
set status [catch {exec env -u SIGNOFF_DIR tclsh benches/model/run.tcl 2>@1} output]
check "bench: no run folder stops it" {$status != 0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
