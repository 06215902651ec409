#!/usr/bin/env tclsh
# Usage: tclsh benches/model/run.tcl   (as a signoff command bench, from the project root)

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches model extract.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDIG PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set vdig $env(SIGNOFF_VDIG)
cd $env(SIGNOFF_DIR)

# DECKS
# A deck is its title, the corner's header, the blocks' netlist unless told otherwise, the given
# includes, and its own lines with the project root in place of $ROOT.
proc write_deck {name text {includes {}} {netlist 1}} {
    global env root
    set lines [split $text \n]
    set deck [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)"]
    if {$netlist} {
        lappend deck ".include $env(SIGNOFF_NETLIST)"
    }
    foreach include $includes {
        lappend deck ".include $include"
    }
    lappend deck {*}[lrange $lines 1 end]
    write_file $name.sp [string map [list {$ROOT} $root] [join $deck \n]]
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc replace_once {text old new} {
    set count 0
    set at 0
    while {[set at [string first $old $text $at]] >= 0} {
        incr count
        incr at [string length $old]
    }
    if {$count != 1} {
        fail "expected one '$old' in a reused deck, found $count"
    }
    return [string map [list $old $new] $text]
}

# Runs one deck; any error of ngspice, a quit from a measurement script or an unparsed result
# line stops the bench.
proc simulate {name} {
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        set tail [lrange [split [read_file $name.log] \n] end-15 end]
        fail "$name failed: $message\n[join $tail \n]"
    }
    set log [read_file $name.log]
    if {[regexp -line {^(Error|ERROR)\M.*$} $log line]} {
        fail "$name: $line"
    }
    puts stderr [format "model: %s ran in %.1f s" $name [expr {([clock milliseconds] - $start)/1000.0}]]
    if {[catch {read_results $log} results]} {
        fail "$name: $results"
    }
    return $results
}

proc need {results names} {
    foreach name $names {
        if {![dict exists $results $name]} {
            fail "no result $name"
        }
    }
}

# BUILD
# The model and the logic image go into the run folder, so every corner runs what it built.
if {[catch {exec openvaf [file join $root model gimsal.va] -o gimsal.osdi 2>@1} message]} {
    fail "openvaf: $message"
}
if {[catch {exec tclsh [file join $root benches cosim build.tcl] [pwd] 2>@1} message]} {
    fail "logic image: $message"
}

# BLOCK RUNS
set model [file join $root benches model]
foreach block {gm_pair switching output detector trim_dac} {
    write_deck $block [read_file [file join $model $block.sp]]
}
set bridges [replace_once [read_file [file join $root benches cosim cal_ctrl_bridges.sp]] \
    {$ROOT/build/cosim/cal_ctrl.vvp} cal_ctrl.vvp]
write_file cal_ctrl_bridges.sp $bridges
write_deck comparator [read_file [file join $model comparator.sp]] [list \
    [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
    cal_ctrl_bridges.sp]

foreach block {gm_pair switching output detector comparator trim_dac} {
    set run($block) [simulate $block]
}

# WHOLE CIRCUIT
# The transistor gain is the conversion bench's deck with the LO started 3 ns before the end of
# the run, not 6. The leakage map is the trim bench's circuit with only its map.
set text [read_file [file join $root benches conversion.sp]]
set text [replace_once $text {40g 600n)} {40g 603n)}]
set text [replace_once $text {echo "gain_db = $&gain"} "echo \"gain_db = \$&gain\"\necho \"result gain_db = \$&gain\""]
write_deck conversion $text

set text [read_file [file join $root benches trim.sp]]
set cut [string first "\n.control" $text]
if {$cut < 0} {
    fail "no control section in benches/trim.sp"
}
write_deck leakage "[string range $text 0 $cut][read_file [file join $model leakage_map.sp]]"

set run(conversion) [simulate conversion]
set run(leakage) [simulate leakage]

# FITS
if {[catch {
    set pair [gm_pair [read_pairs gm_pair.txt]]
    set gm_base [dict get $pair gm]

    set r $run(switching)
    need $r {pin_re pin_im base_re base_im current_re current_im lo_amp usb_amp}
    set base [tone_phasor [result $r base_re] [result $r base_im]]
    set port [if_port [tone_phasor [result $r pin_re] [result $r pin_im]] $base \
        [tone_phasor [result $r current_re] [result $r current_im]] $gm_base]
    set k_sw [switching_efficiency [result $r usb_amp] $gm_base [c_abs $base]]
    set a_lo [result $r lo_amp]
    set v_sw [expr {[switching_ratio $k_sw]*$a_lo}]

    set r $run(output)
    foreach f {40 41} {
        set z($f) [list [result $r out_re_$f] [result $r out_im_$f]]
        set rf($f) [list [result $r rf_re_$f] [result $r rf_im_$f]]
    }
    set network [output_network $z(40) $z(41) $rf(41)]

    set r $run(leakage)
    set leak [leakage [tone_phasor [result $r l0_re] [result $r l0_im]] \
        [tone_phasor [result $r s_re] [result $r s_im]] $z(40) $rf(40)]

    set r $run(detector)
    set amplitudes {}
    set levels {}
    for {set k 0} {[dict exists $r amplitude_$k]} {incr k} {
        lappend amplitudes [result $r amplitude_$k]
        lappend levels [result $r level_$k]
    }
    set detector [detector_fit $amplitudes $levels]
    lassign [step_poles [read_pairs detector_step.txt] [result $r step_at] [result $r step_end]] tau_1 tau_2

    set r $run(comparator)
    set edges {}
    foreach k {4 5 6 7} {
        lappend edges [list [result $r half_a_$k] [result $r pre_$k] [result $r step_$k]]
    }
    lassign [comparator_offsets $edges] offset_a offset_b

    set dac [dac_step [read_pairs trim_dac_step.txt] [result $run(trim_dac) step_at]]
    set transistor_gain [result $run(conversion) gain_db]
} message]} {
    fail $message
}

# MODEL CARD
set card [list ".model gimsal_fit gimsal"]
lappend card "+ r_in=[dict get $port r_in] c_in=[dict get $port c_in] gm=[dict get $port gm] i_max=[dict get $pair i_max]"
lappend card "+ a_lo=$a_lo v_sw=$v_sw"
lappend card "+ g_out=[dict get $network g_out] c_out=[dict get $network c_out] l_out=[dict get $network l_out] a_balun=[dict get $network a_balun]"
lappend card "+ l0_re=[dict get $leak l0_re] l0_im=[dict get $leak l0_im] s_lsb=[dict get $leak s_lsb] i_lsb=[dict get $dac i_lsb] tau_dac=[dict get $dac tau]"
lappend card "+ v_det0=[dict get $detector v_det0] v_sat=[dict get $detector v_sat] a_lim=[dict get $detector a_lim] g_slope=[dict get $detector g_slope] tau_1=$tau_1 tau_2=$tau_2"
lappend card "+ v_offset_a=$offset_a v_offset_b=$offset_b vdig=$vdig"
lappend card ".param a_lo_fit=$a_lo"
write_file model_card.sp "* Parameters of model/gimsal.va fitted at $env(SIGNOFF_CORNER)\n[join $card \n]"

# MODEL: GAIN AND COMPRESSION
write_deck gain [read_file [file join $model gain.sp]] {} 0
set r [simulate gain]
set pairs {}
set model_gain {}
for {set k 0} {[dict exists $r if_dbm_$k]} {incr k} {
    set p_if [result $r if_dbm_$k]
    set p_usb [result $r usb_dbm_$k]
    lappend pairs [list $p_if $p_usb]
    if {$p_if == -20} {
        set model_gain [expr {$p_usb - $p_if}]
    }
}
if {$model_gain eq ""} {
    fail "the model ran no -20 dBm point"
}
if {[catch {op1db $pairs} compression]} {
    fail $compression
}
set lines [list "# IF power (dBm) and upper sideband into 50 ohm (dBm), model at $env(SIGNOFF_CORNER)"]
foreach point $pairs {
    lappend lines [join $point " "]
}
write_file compression.txt [join $lines \n]

# MODEL: CALIBRATION
# One slot of 200 ns a null: reset in its first 10 ns, start across the rising edge at 15 ns,
# and the bench current that puts the null there. The model's own null is where the current
# is zero.
set nulls [null_sweep]
set slot 200e-9
set reset {}
set start {}
set current {}
set k 0
foreach null $nulls {
    set t0 [expr {$k*$slot}]
    set i_inj [expr {([dict get $leak null] - $null)*[dict get $dac i_lsb]}]
    if {$k > 0} {
        lappend reset [expr {$t0 - 0.1e-9}] {{vdig}} $t0 0
        lappend current [expr {$t0 - 0.1e-9}] $previous
    } else {
        lappend reset 0 0
        lappend start 0 0
    }
    lappend reset [expr {$t0 + 10e-9}] 0 [expr {$t0 + 10.1e-9}] {{vdig}}
    lappend start [expr {$t0 + 12e-9}] 0 [expr {$t0 + 12.1e-9}] {{vdig}} [expr {$t0 + 18e-9}] {{vdig}} \
        [expr {$t0 + 18.1e-9}] 0
    lappend current $t0 $i_inj
    set previous $i_inj
    incr k
}
proc pwl_lines {head points} {
    set lines [list "$head pwl("]
    foreach {t v} $points {
        lappend lines "+ $t $v"
    }
    lappend lines "+ )"
    return [join $lines \n]
}
write_file sweep.sp [join [list "* Sources of the calibration sweep, [llength $nulls] nulls" \
    [pwl_lines "vrst rst_src 0" $reset] [pwl_lines "vstart start_src 0" $start] \
    [pwl_lines "iinj 0 inj" $current]] \n]
write_file sweep.ngs "*ng_script\nlet slots = [llength $nulls]\nlet slot_length = $slot\nlet sweep_end = [expr {[llength $nulls]*$slot}]"

write_deck calibration [read_file [file join $model calibration.sp]] {} 0
set r [simulate calibration]
set searches {}
set k 0
foreach null $nulls {
    need $r [list busy_$k done_$k code_$k]
    lappend searches [list $null [result $r busy_$k] [result $r done_$k] [result $r code_$k]]
    incr k
}
if {[catch {calibration_worst $searches 10e-9} calibration]} {
    fail $calibration
}

# FIGURES
proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
figure gain_error_db [expr {abs($model_gain - $transistor_gain)}]
figure transistor_gain_db $transistor_gain
figure model_gain_db $model_gain
figure cal_cycles [dict get $calibration cycles]
figure cal_code_error [dict get $calibration error]
figure cal_error_null [dict get $calibration error_null]
figure cal_searches [llength $searches]
figure op1db_dbm $compression
figure gm_ms [expr {1e3*[dict get $port gm]}]
figure i_max_ma [expr {1e3*[dict get $pair i_max]}]
figure r_in_ohm [dict get $port r_in]
figure c_in_ff [expr {1e15*[dict get $port c_in]}]
figure k_sw $k_sw
figure a_lo_mv [expr {1e3*$a_lo}]
figure v_sw_mv [expr {1e3*$v_sw}]
figure g_out_ms [expr {1e3*[dict get $network g_out]}]
figure c_out_ff [expr {1e15*[dict get $network c_out]}]
figure l_out_ph [expr {1e12*[dict get $network l_out]}]
figure a_balun [dict get $network a_balun]
figure leak_per_code_uv [expr {1e6*[dict get $leak s_lsb]}]
figure leak_null_code [dict get $leak null]
figure leak_floor_uv [expr {1e6*[dict get $leak floor]}]
figure dac_lsb_ua [expr {1e6*[dict get $dac i_lsb]}]
figure dac_tau_ns [expr {1e9*[dict get $dac tau]}]
figure det_sat_mv [expr {1e3*[dict get $detector v_sat]}]
figure det_knee_mv [expr {1e3*[dict get $detector a_lim]}]
figure det_slope_v_per_v [dict get $detector g_slope]
figure det_fit_error_pct [dict get $detector worst_pct]
figure det_tau_1_ns [expr {1e9*$tau_1}]
figure det_tau_2_ns [expr {1e9*$tau_2}]
figure cmp_offset_a_uv [expr {1e6*$offset_a}]
figure cmp_offset_b_uv [expr {1e6*$offset_b}]
