#!/usr/bin/env tclsh
# Usage: tclsh collector_probes.tcl LISTING NODE VECTOR save|sum
#   LISTING  flat netlist that ngspice wrote with 'listing expand'
#   NODE     collector node of the HBTs to sum
#   VECTOR   name of the vector that the sum goes to
# Writes an ngspice control script: in save mode it sets the variable VECTOR_probes to the
# collector currents, for a 'save $VECTOR_probes' in the deck before the analysis (a save
# inside a sourced script does not take), and in sum mode it lets VECTOR be their sum.
# Device names in an extracted netlist are the extractor's, so they are found here by node.

proc fail {message} {
    puts stderr "collector_probes: $message"
    exit 1
}

if {[llength $argv] != 4 || [lindex $argv 3] ni {save sum}} {
    fail "usage: collector_probes.tcl LISTING NODE VECTOR save|sum"
}
lassign $argv path node vector mode
set node [string tolower $node]
if {[catch {open $path} channel]} {
    fail "cannot read the listing $path"
}
set devices {}
while {[gets $channel line] >= 0} {
    if {[regexp {^\s*[0-9]+\s*:\s*(q\S*)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+} $line -> name collector]} {
        if {[string tolower $collector] eq $node} {
            lappend devices [string tolower $name]
        }
    }
}
close $channel
if {[llength $devices] == 0} {
    fail "no HBT has its collector on $node"
}

set probes {}
foreach device $devices {
    lappend probes "@${device}\[ic\]"
}
# the first line makes ngspice take the file as a control script, not a circuit
puts "*ng_script"
if {$mode eq "save"} {
    puts "set ${vector}_probes = ( [join $probes { }] )"
} else {
    set terms {}
    foreach probe $probes {
        lappend terms "{$probe}"
    }
    puts "let $vector = [join $terms { + }]"
}
