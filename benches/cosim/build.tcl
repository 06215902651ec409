#!/usr/bin/env tclsh
# Usage: tclsh benches/cosim/build.tcl ?output_folder?   (default build/cosim, relative to the project root)
# Writes cal_ctrl.vvp for d_cosim. The iverilog used must match the libvvp that ngspice loads.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build cosim]}]]
file mkdir $build

if {[auto_execok iverilog] eq ""} {
    puts stderr "cosim build: iverilog not found"
    exit 1
}

set image [file join $build cal_ctrl.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -s cal_ctrl_cosim -o $image \
        [file join $root benches cosim cal_ctrl_cosim.sv] \
        [file join $root rtl cal_ctrl.sv] 2>@1} message]} {
    puts stderr "cosim build: iverilog failed: $message"
    exit 1
}
puts $image
