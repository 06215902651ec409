#!/usr/bin/env tclsh
# Usage: tclsh tests/measure/run.tcl   (from the project root)

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set cases tests/cases
source [file join $root tests check.tcl]

# Runs a command; returns its exit status and output.
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return NaN
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {abs($value - $expected) <= $tolerance}]
}

foreach tool {ngspice tclsh} {
    if {[auto_execok $tool] eq ""} {
        puts "measurement tests: $tool not found"
        exit 1
    }
}

# PHASOR
# 0.30 cos at 41 GHz, 0.10 sin at 40 GHz, 0.05 at -60 degrees at 39 GHz, on 1.5 V of DC
lassign [run ngspice -b $cases/tone/known.sp] status output
check "tone: known run" {$status == 0}
set tones [dict create]
foreach line [split $output \n] {
    if {[regexp {^tone (\S+) re = (\S+) im = (\S+) amp = (\S+)$} $line -> f re im amp]} {
        dict set tones $f [list $re $im $amp]
    }
}
check "tone: four bins" {[dict size $tones] == 4}
if {[dict size $tones] == 4} {
    lassign [dict get $tones 41e9] re im amp
    check "tone: 41 GHz cosine part" {[near $re 0.30 0.003]}
    check "tone: 41 GHz sine part" {[near $im 0 0.003]}
    lassign [dict get $tones 40e9] re im amp
    check "tone: 40 GHz sine part" {[near $im 0.10 0.001]}
    check "tone: 40 GHz cosine part" {[near $re 0 0.001]}
    lassign [dict get $tones 39e9] re im amp
    check "tone: 39 GHz cosine part" {[near $re -0.0433 0.0005]}
    check "tone: 39 GHz sine part" {[near $im 0.0250 0.0005]}
    lassign [dict get $tones 38e9] re im amp
    check "tone: empty 38 GHz bin, DC rejected" {[near $amp 0 1e-4]}
}
lassign [run ngspice -b $cases/tone/short.sp] status output
check "tone: too few samples stop the run" {$status != 0}

# WORST SPUR
# -40 dBc and -60 dBc beside the 41 GHz tone, first in one order and then in the other
lassign [run ngspice -b $cases/tone/spurs.sp] status output
set low NaN
set high NaN
set low_at ""
set high_at ""
regexp {spurs low first: (\S+) at (\S+)} $output -> low low_at
regexp {spurs high first: (\S+) at (\S+)} $output -> high high_at
check "spurs: known run" {$status == 0}
check "spurs: worst below the tone" {[near $low -40.0 0.05] && $low_at == 40.9e9}
check "spurs: worst above the tone" {[near $high -40.0 0.05] && $high_at == 41.1e9}

# WINDOW
lassign [run ngspice -b $cases/tone/coarse.sp] status output
check "window: coarse steps stop the run" {$status != 0}
lassign [run ngspice -b $cases/tone/fine.sp] status output
check "window: fine steps pass" {$status == 0 && [string match "*window passed*" $output]}

# SETTLING
# 2 mA into 1 kohm and 1 pF from 10 ns: within 2 % after 1 ns x ln(50) = 3.91 ns
lassign [run ngspice -b $cases/settle/rc.sp] status output
set settle NaN
set final NaN
regexp {settle final_ma = (\S+) settle_ns = (\S+)} $output -> final settle
check "settle: known run" {$status == 0}
check "settle: final value" {[near $final 2.0 0.01]}
check "settle: time to 2 %" {[near $settle 3.91 0.1]}

# CODE LINES
# -22, 21, 1 and -32 in turn; 1 and -32 catch a swapped bit order
lassign [run ngspice -b $cases/code/known.sp] status output
check "code: known run" {$status == 0}
foreach {at expected} {5n -22 15n 21 25n 1 35n -32} {
    set read NaN
    regexp -line "^code at $at = (\\S+)$" $output -> read
    check "code: $expected at $at" {$read eq $expected}
}
# codes written as bits by code_set.ngs and read back, the ends and both signs among them
lassign [run ngspice -b $cases/code/set.sp] status output
check "code: set run" {$status == 0}
foreach code {-22 21 1 -32 31 -1} {
    set read NaN
    regexp -line "^code set $code read (\\S+)$" $output -> read
    check "code: $code set and read back" {$read eq $code}
}
lassign [run ngspice -b $cases/code/set_range.sp] status output
check "code: 32 set stops the run after 5" {$status != 0 && [string match "*code set 5 read 5*" $output] && [string match "*32 is not a code*" $output]}
lassign [run ngspice -b $cases/code/set_stage.sp] status output
check "code: set in one stage run" {$status == 0}
foreach code {-19 13} {
    set read ""
    set first ""
    regexp -line "^code set $code read (\\S+) first stage (\\S+)$" $output -> read first
    check "code: $code set in the third stage alone" {$read eq $code && $first eq "0"}
}
lassign [run ngspice -b $cases/code/set_no_stage.sp] status output
check "code: no stages stops the run" {$status != 0 && [string match "*no code_stages*" $output] && ![string match "*went on*" $output]}
lassign [run ngspice -b $cases/code/undecided.sp] status output
check "code: a line at its threshold stops the run" {$status != 0 && [string match "*undecided*" $output]}
lassign [run ngspice -b $cases/code/missing.sp] status output
check "code: a missing line stops the run" {$status != 0 && [string match "*no level of c5*" $output]}

# TRIM BENCH END CODES
# 75 mV at 41 GHz over 100, 300 and 50 uV of LO (57.50, 47.96 and 63.52 dB), then with the two
# neighbours swapped; at the top of the range the code above is not measured, and 200 uV in the
# first window of the search's code is a change of 6.02 dB
lassign [run ngspice -b $cases/trim/ends.sp] status output
check "trim ends: known run" {$status == 0 && ![string match "*rror*" $output]}
foreach {order low high} {0 47.96 63.52 1 63.52 47.96} {
    set worst NaN
    set search NaN
    set got_low NaN
    set got_high NaN
    regexp -line "^order $order worst (\\S+) drift (\\S+) usb" $output -> worst drift
    set codes [regexp -all -inline -line {^sideband over LO at code (-?\d+): (\S+) dB} $output]
    set base [expr {$order * 9}]
    set search [lindex $codes [expr {$base + 2}]]
    set got_low [lindex $codes [expr {$base + 5}]]
    set got_high [lindex $codes [expr {$base + 8}]]
    check "trim ends: order $order worst is 47.96 dB" {abs($worst - 47.96) < 0.01 && $drift < 0.05}
    check "trim ends: order $order codes -4, -5, -3 in turn" {[lindex $codes [expr {$base + 1}]] == -4 && [lindex $codes [expr {$base + 4}]] == -5 && [lindex $codes [expr {$base + 7}]] == -3}
    check "trim ends: order $order each code's figure" {abs($search - 57.50) < 0.01 && abs($got_low - $low) < 0.01 && abs($got_high - $high) < 0.01}
}
set worst NaN
set drift NaN
regexp -line {^top worst (\S+) drift (\S+)$} $output -> worst drift
check "trim ends: top of range, two codes, worst 57.50 dB" {abs($worst - 57.50) < 0.01 && [llength [regexp -all -inline -line {^sideband over LO at code 3[01]:} $output]] == 2 && ![string match "*code 32*" $output]}
check "trim ends: unsettled first window, change 6.02 dB" {abs($drift - 6.02) < 0.05}
lassign [run ngspice -b $cases/trim/ends_missing.sp] status output
check "trim ends: a missing code stops the run" {$status != 0 && [string match "*code_high are needed*" $output] && ![string match "*went on*" $output]}

# HBT HEADROOM
# a: the gm device sets Vce (1.40 V), the second quad device forward Vbc (0.40 V)
# b: the second quad device sets both (1.45 V and 0.40 V), the gm device only 1.20 V
set script benches/measure/hbt_headroom.tcl
set listing $cases/headroom/listing.txt
set bases qb
lassign [run tclsh $script $listing $bases convert=$cases/headroom/convert_a.ascii] status output
check "headroom a: runs" {$status == 0}
check "headroom a: Vce" {[near [figure $output vce_max_v] 1.40 1e-4]}
check "headroom a: Vce device" {[string match "*vce_convert_device: q.xcore.xg1.qnpn13g2*" $output]}
check "headroom a: quad Vbc" {[near [figure $output quad_vbc_max_v] 0.40 1e-4]}
check "headroom a: quad count" {[figure $output hbts_convert] == 3}
lassign [run tclsh $script $listing $bases convert=$cases/headroom/convert_b.ascii] status output
check "headroom b: Vce" {[near [figure $output vce_max_v] 1.45 1e-4]}
check "headroom b: Vce device" {[string match "*vce_convert_device: q.xcore.xq2.qnpn13g2*" $output]}
check "headroom b: quad Vbc" {[near [figure $output quad_vbc_max_v] 0.40 1e-4]}
lassign [run tclsh $script $listing $bases convert=$cases/headroom/convert_a.ascii busy=$cases/headroom/convert_b.ascii] status output
check "headroom a and b: worst over states" {[near [figure $output vce_max_v] 1.45 1e-4] && [near [figure $output vce_convert_v] 1.40 1e-4]}
lassign [run tclsh $script $listing $bases convert=$cases/headroom/convert_b.ascii busy=$cases/headroom/convert_a.ascii] status output
check "headroom b and a: worst over states" {[near [figure $output vce_max_v] 1.45 1e-4] && [near [figure $output vce_busy_v] 1.40 1e-4]}
file mkdir build/measure
set here [pwd]
cd build/measure
lassign [run ngspice -b $here/$cases/headroom/binary.sp] status output
cd $here
check "headroom: binary raw written" {$status == 0 && [file exists build/measure/binary.raw]}
lassign [run tclsh $script $listing $bases convert=build/measure/binary.raw] status output
check "headroom binary: Vce" {[near [figure $output vce_max_v] 1.40 1e-4]}
check "headroom binary: quad Vbc" {[near [figure $output quad_vbc_max_v] 0.40 1e-4]}
lassign [run tclsh $script $listing $bases convert=$cases/headroom/garbled.ascii] status output
check "headroom: garbled raw fails" {$status != 0}
lassign [run tclsh $script $listing $bases convert=$cases/headroom/missing_node.ascii] status output
check "headroom: missing node fails" {$status != 0}
lassign [run tclsh $script $cases/headroom/absent.txt $bases convert=$cases/headroom/convert_a.ascii] status output
check "headroom: missing listing fails" {$status != 0}
lassign [run tclsh $script $listing nobase convert=$cases/headroom/convert_a.ascii] status output
check "headroom: no quad device fails" {$status != 0}

# COLLECTOR PROBES
# Of the three HBTs in the listing, only the first quad device has its collector on qc.
set script benches/measure/collector_probes.tcl
lassign [run tclsh $script $listing qc itail save] status output
check "probes: save variable" {$status == 0 && [lindex [split $output \n] 0] eq "*ng_script" && [lindex [split $output \n] 1] eq "set itail_probes = ( @q.xcore.xq1.qnpn13g2\[ic\] )"}
lassign [run tclsh $script $listing QC2 itail sum] status output
check "probes: sum line, node case ignored" {$status == 0 && [lindex [split $output \n] 0] eq "*ng_script" && [lindex [split $output \n] 1] eq "let itail = {@q.xcore.xq2.qnpn13g2\[ic\]}"}
lassign [run tclsh $script $listing nowhere itail sum] status output
check "probes: no device on the node fails" {$status != 0}
lassign [run tclsh $script $cases/headroom/absent.txt qc itail sum] status output
check "probes: missing listing fails" {$status != 0}
lassign [run tclsh $script $listing qc itail print] status output
check "probes: unknown mode fails" {$status != 0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
