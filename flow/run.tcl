#!/usr/bin/env tclsh

set flow [file normalize [file dirname [info script]]]
set root [file dirname $flow]

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

proc contents {file} {
    if {[catch {open $file} channel]} {
        stop "cannot read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

# A figure must stand exactly once, as a plain number, so that a missing or cut report fails.
proc single {file text pattern name} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} {
        stop "$file: expected one $name, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value] || abs($value) > 1000} {
        stop "$file: $name '$value' is not a slack in ns"
    }
    return $value
}

# FIGURES
proc corner_slacks {file corner} {
    set text [contents $file]
    if {![regexp -line "^corner $corner\$" $text]} {
        stop "$file: not a report of the $corner corner"
    }
    set setup [single $file $text {^worst slack max (\S+)$} "setup slack"]
    set hold [single $file $text {^worst slack min (\S+)$} "hold slack"]
    return [list $setup $hold]
}

proc route_violations {file} {
    set text [contents $file]
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([0-9A-Za-z.+-]+)} $text]
    if {[llength $found] != 2 || ![string is digit -strict [lindex $found 1]]} {
        stop "$file: expected one count of detailed-route violations"
    }
    return [lindex $found 1]
}

proc report {slow fast metrics} {
    lassign [corner_slacks $slow slow] slow_setup slow_hold
    lassign [corner_slacks $fast fast] fast_setup fast_hold
    set violations [route_violations $metrics]
    puts [format "setup_slack_ns = %.4f" [expr {min($slow_setup, $fast_setup)}]]
    puts [format "hold_slack_ns = %.4f" [expr {min($slow_hold, $fast_hold)}]]
    puts "route_violations = $violations"
}

if {[lindex $argv 0] eq "-figures"} {
    if {[llength $argv] != 4} {
        stop "usage: run.tcl -figures SLOW_REPORT FAST_REPORT ROUTE_METRICS"
    }
    report {*}[lrange $argv 1 3]
    exit 0
}

# FLOW
set build [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
if {![info exists env(FLOW_HOME)]} {
    stop "FLOW_HOME is not set"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool not found"
    }
}

# abc hangs under a long TMPDIR.
set env(TMPDIR) /tmp
file mkdir $build
foreach folder {logs objects reports results} {
    file delete -force [file join $build $folder]
}
set log [file join $build flow.log]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$build finish >& $log}]} {
    stop "the flow failed, see $log"
}

# FINAL TIMING
set results [file join $build results ihp-sg13g2 cal_ctrl base]
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set env(CAL_CTRL_ODB) [file join $results 6_final.odb]
set env(CAL_CTRL_SPEF) [file join $results 6_final.spef]
set env(CAL_CTRL_SDC) [file join $flow cal_ctrl.sdc]
foreach {corner library} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set env(CAL_CTRL_CORNER) $corner
    set env(CAL_CTRL_LIB) [file join $libraries $library]
    set slacks($corner) [file join $build slack_$corner.txt]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $flow slack.tcl] >& $slacks($corner)}]} {
        stop "timing at the $corner corner failed, see $slacks($corner)"
    }
}

report $slacks(slow) $slacks(fast) [file join $build logs ihp-sg13g2 cal_ctrl base 5_2_route.json]
