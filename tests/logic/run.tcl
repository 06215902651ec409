#!/usr/bin/env tclsh
# Usage: tclsh tests/logic/run.tcl ?build_folder?   (default build/logic, relative to the project root)

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build logic]}]]
file mkdir $build

proc stop {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# COMPILE
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool not found"
    }
}
set image [file join $build cal_ctrl_tb.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -o $image \
        [file join $root rtl cal_ctrl.sv] \
        [file join $root tests logic cal_ctrl_tb.sv] 2>@1} message]} {
    stop "iverilog failed: $message"
}

# RUN
if {[catch {exec vvp -n $image 2>@1} log]} {
    puts $log
    stop "vvp failed"
}
puts $log

# FIGURES
# vvp can end early with exit status 0, so the figure lines must be there exactly once.
foreach figure {failures unknown_outputs} {
    set found [regexp -all -line "^$figure = \[0-9\]+\$" $log]
    if {$found != 1} {
        stop "expected one '$figure = N' line, found $found"
    }
}
