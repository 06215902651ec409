#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [file dirname [info script]]]]]
set script [file join $root flow run.tcl]
set cases [file join $root tests cases flow]
set fixtures [file join $root tests fixtures flow]
source [file join $root tests check.tcl]

# Runs the figure step of the flow script on three case files; returns its exit status and stdout.
proc figures {slow fast route} {
    global script cases fixtures
    # the clean route metrics are the flow's own output, the others are edited copies
    set folder [expr {[file exists [file join $fixtures $route]] ? $fixtures : $cases}]
    set status [catch {exec tclsh $script -figures \
        [file join $cases $slow] [file join $cases $fast] [file join $folder $route] 2>/dev/null} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        return [list [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}] $output]
    }
    return [list 0 $output]
}

proc expect {name slow fast route setup hold violations} {
    lassign [figures $slow $fast $route] status output
    check "$name: exit status" {$status == 0}
    set lines [list "setup_slack_ns = $setup" "hold_slack_ns = $hold" "route_violations = $violations"]
    check "$name: figures" {$output eq [join $lines \n]}
}

proc refuse {name slow fast route} {
    lassign [figures $slow $fast $route] status output
    check "$name: fails" {$status != 0}
    check "$name: prints no figure" {![regexp {_ns = |violations = } $output]}
}

# KNOWN REPORTS
expect "setup worse slow, hold worse fast" slow_setup_worse.txt fast_hold_worse.txt route_clean.json \
    0.5831 0.1079 0
expect "hold worse slow, setup worse fast" slow_hold_worse.txt fast_setup_worse.txt route_clean.json \
    0.3300 0.0420 0
expect "negative slack" slow_negative.txt fast_hold_worse.txt route_dirty.json -0.2150 -0.0031 3

# MISSING OR GARBLED
refuse "missing report" no_such_report.txt fast_hold_worse.txt route_clean.json
refuse "cut report" slow_cut.txt fast_hold_worse.txt route_clean.json
refuse "figure twice" slow_twice.txt fast_hold_worse.txt route_clean.json
refuse "infinite slack" slow_infinite.txt fast_hold_worse.txt route_clean.json
refuse "corners swapped" fast_hold_worse.txt slow_setup_worse.txt route_clean.json
refuse "no final violation count" slow_setup_worse.txt fast_hold_worse.txt route_missing.json
refuse "garbled violation count" slow_setup_worse.txt fast_hold_worse.txt route_garbled.json

puts "flow figure tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
