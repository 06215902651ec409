#!/usr/bin/env tclsh
# Usage: tclsh hbt_headroom.tcl LISTING QUAD_BASES STATE=RAW ?STATE=RAW ...?
#   LISTING     flat netlist that ngspice wrote with 'listing expand'
#   QUAD_BASES  comma-separated nodes; an HBT whose base is one of them is a quad device
#   STATE=RAW   ASCII raw file of node voltages over a window, one a circuit state
# Prints, for every state and over all states, the largest collector-emitter voltage of any
# HBT and the largest forward base-collector voltage of a quad HBT, with the device that sets it.

proc fail {message} {
    puts stderr "hbt_headroom: $message"
    exit 1
}

# HBTS OF THE FLAT NETLIST
# Lines read '  123 : q.xdut.xcore.xq1a.qnpn13g2 c b e s t model ...'
proc read_hbts {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read the listing $path"
    }
    set hbts {}
    while {[gets $channel line] >= 0} {
        if {![regexp {^\s*[0-9]+\s*:\s*(q\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+} $line -> name collector base emitter]} {
            continue
        }
        lappend hbts [list $name $collector $base $emitter]
    }
    close $channel
    if {[llength $hbts] == 0} {
        fail "no HBT in the listing $path"
    }
    return $hbts
}

# RAW FILE
# ASCII or binary, as ngspice writes it. Returns a dict from each wanted node to its samples;
# ground is 0, and a wanted node that the file lacks stays out.
proc read_raw {path wanted} {
    if {[catch {open $path rb} channel]} {
        fail "cannot read the raw file $path"
    }
    set variables -1
    set points -1
    set format ""
    while {[gets $channel line] >= 0} {
        regexp {^No\. Variables:\s*([0-9]+)} $line -> variables
        regexp {^No\. Points:\s*([0-9]+)} $line -> points
        if {[string match "Variables:*" $line]} {
            break
        }
    }
    if {$variables < 1 || $points < 1} {
        close $channel
        fail "$path has no variable or point count"
    }
    set names {}
    for {set index 0} {$index < $variables} {incr index} {
        if {[gets $channel line] < 0 || [llength $line] < 2} {
            close $channel
            fail "$path ends inside its variable list"
        }
        set name [string tolower [lindex $line 1]]
        regexp {^v\((.*)\)$} $name -> name
        lappend names $name
    }
    gets $channel line
    if {[string match "Values:*" $line]} {
        set values [read $channel]
        close $channel
        if {[llength $values] != $points * ($variables + 1)} {
            fail "$path holds [llength $values] numbers where $points points of $variables variables need [expr {$points * ($variables + 1)}]"
        }
        set rows {}
        set position 0
        for {set point 0} {$point < $points} {incr point} {
            if {[lindex $values $position] != $point} {
                fail "$path: point $point is out of order"
            }
            set row [lrange $values [expr {$position + 1}] [expr {$position + $variables}]]
            foreach value $row {
                if {![string is double -strict $value]} {
                    fail "$path: '$value' is not a number"
                }
            }
            lappend rows $row
            incr position [expr {$variables + 1}]
        }
    } elseif {[string match "Binary:*" $line]} {
        set data [read $channel]
        close $channel
        if {[string length $data] != 8 * $points * $variables} {
            fail "$path holds [string length $data] bytes where $points points of $variables variables need [expr {8 * $points * $variables}]"
        }
        binary scan $data q* flat
        set rows {}
        for {set point 0} {$point < $points} {incr point} {
            lappend rows [lrange $flat [expr {$point * $variables}] [expr {($point + 1) * $variables - 1}]]
        }
    } else {
        close $channel
        fail "$path has no value section"
    }
    set columns [dict create]
    set index 0
    foreach name $names {
        if {$name in $wanted} {
            set column {}
            foreach row $rows {
                lappend column [lindex $row $index]
            }
            dict set columns $name $column
        }
        incr index
    }
    dict set columns 0 [lrepeat $points 0.0]
    return $columns
}

proc samples {columns node path} {
    if {![dict exists $columns $node]} {
        fail "$path has no node $node"
    }
    return [dict get $columns $node]
}

# largest of a - b over the samples
proc largest_difference {a b} {
    set largest -1e30
    foreach x $a y $b {
        set difference [expr {$x - $y}]
        if {$difference > $largest} {
            set largest $difference
        }
    }
    return $largest
}

# MAIN
# A bench's post step starts in the project root, and its files lie in the run folder.
if {[llength $argv] < 3} {
    fail "usage: hbt_headroom.tcl LISTING QUAD_BASES STATE=RAW ?STATE=RAW ...?"
}
if {[info exists env(SIGNOFF_DIR)]} {
    cd $env(SIGNOFF_DIR)
}
set hbts [read_hbts [lindex $argv 0]]
set quad_bases [split [string tolower [lindex $argv 1]] ,]
set nodes {}
foreach hbt $hbts {
    lappend nodes {*}[lrange $hbt 1 3]
}
set nodes [lsort -unique $nodes]

set vce_all -1e30
set vbc_all -1e30
set quad_count 0
foreach argument [lrange $argv 2 end] {
    if {![regexp {^([a-z_]+)=(.+)$} $argument -> state path]} {
        fail "'$argument' is not STATE=RAW"
    }
    set columns [read_raw $path $nodes]
    set vce_state -1e30
    set vce_device ""
    set vbc_state -1e30
    set vbc_device ""
    set quad_count 0
    foreach hbt $hbts {
        lassign $hbt name collector base emitter
        set c [samples $columns $collector $path]
        set b [samples $columns $base $path]
        set e [samples $columns $emitter $path]
        set vce [largest_difference $c $e]
        if {$vce > $vce_state} {
            set vce_state $vce
            set vce_device $name
        }
        if {$base in $quad_bases} {
            incr quad_count
            set vbc [largest_difference $b $c]
            if {$vbc > $vbc_state} {
                set vbc_state $vbc
                set vbc_device $name
            }
        }
    }
    if {$quad_count == 0} {
        fail "no HBT has its base on [join $quad_bases {, }]"
    }
    puts "hbts_${state} = [llength $hbts]"
    puts [format "vce_%s_v = %.4f" $state $vce_state]
    puts "vce_${state}_device: $vce_device"
    puts [format "quad_vbc_%s_v = %.4f" $state $vbc_state]
    puts "quad_vbc_${state}_device: $vbc_device"
    set vce_all [expr {max($vce_all, $vce_state)}]
    set vbc_all [expr {max($vbc_all, $vbc_state)}]
}
puts [format "vce_max_v = %.4f" $vce_all]
puts [format "quad_vbc_max_v = %.4f" $vbc_all]
