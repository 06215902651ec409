set build build/layout
file mkdir $build
exec klayout -b -rd output=$build/devices.gds -r layout/devices.py

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $build/devices.gds
load mixer_core -silent
units microns
snap internal

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hbar {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbar {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# vias from metal $low up to metal $high, stacked at one point
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc place {cell x y {orientation ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    select clear
}

proc pin {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# Two tracks at yu and yl swap nets at x = 0. The net on the upper left track
# jumps one metal up to the lower right track. With sense -1 the picture is
# mirrored and the other net jumps. Alternating the sense between rows that
# carry the same pair cancels the small difference between the two paths.
proc crossover {metal yu yl width sense} {
    set up [expr {$metal + 1}]
    set s $sense
    set h [expr {$width / 2.0}]
    hbar m$metal [expr {-1.5 * $s}] [expr {-0.9 * $s}] $yu $width
    hbar m$metal [expr {0.9 * $s}] [expr {1.5 * $s}] $yl $width
    stack [expr {-1.2 * $s}] $yu $metal $up
    stack [expr {1.2 * $s}] $yl $metal $up
    rect m$up [expr {-1.5 * $s}] [expr {$yl - $h}] [expr {1.5 * $s}] [expr {$yu + $h}]
    hbar m$metal [expr {-1.5 * $s}] [expr {0.3 * $s}] $yl $width
    vbar m$metal 0 [expr {$yl - $h}] [expr {$yu + $h}] 0.6
    hbar m$metal [expr {-0.3 * $s}] [expr {1.5 * $s}] $yu $width
}

# tracks of a pair that swaps at the axis
proc pair_tracks {metal yu yl width extent_upper extent_lower sense} {
    hbar m$metal [expr {-$extent_upper}] -1.5 $yu $width
    hbar m$metal [expr {-$extent_lower}] -1.5 $yl $width
    hbar m$metal 1.5 $extent_upper $yu $width
    hbar m$metal 1.5 $extent_lower $yl $width
    crossover $metal $yu $yl $width $sense
}

# track of a net whose pair carries left_net on the upper track left of the axis
proc pair_y {net x left_net yu yl} {
    if {($x < 0) == ($net eq $left_net)} {return $yu}
    return $yl
}

# FLOORPLAN
set unit_pitch 6.7
set tail_pitch 8.55
set track 0.6
set y_quad1 0.0
set y_quad2 [expr {$y_quad1 - 7.56}]  ;# collectors face each other
set y_quad3 [expr {$y_quad2 - 6.66}]  ;# bases face each other, rings abut
set y_quad4 [expr {$y_quad3 - 7.56}]
set y_channel1 [expr {($y_quad1 + $y_quad2) / 2.0}]
set y_channel2 [expr {($y_quad3 + $y_quad4) / 2.0}]
set y_quad [expr {($y_quad1 + $y_quad4) / 2.0}]
set y_gm1 [expr {$y_quad4 - 13.94}]
set y_gm2 [expr {$y_gm1 - 11.0}]
set y_tail1 [expr {$y_gm2 - 5.68 - 0.6 - 1.0 - 3.78}]
set y_tail2 [expr {$y_tail1 - 11.0}]

# SPINES
# The core is mirror symmetric about x = 0, with inj_a, out_p, if_p and ga on the
# left and inj_b, out_n, if_n and gb on the right. lo_p, lo_n and the bias nets
# map onto themselves, so each has a spine on both sides. Any coupling from LO
# then reaches out_p and out_n alike and leaves no LO at the RF port.
set x_inj 27.6
set x_lo_p 28.6
set x_lo_n 29.6
set x_out 30.6
set x_if 32.6
set x_vb_tail 21.0
set x_gnd 22.0
set x_bias_gm 42.5

# SWITCHING QUAD
# Collector, base and emitter net of each device. Every device has two units
# in each row and its centroid at the center of the array.
array set quad {
    q1 {out_p lo_p inj_a}
    q2 {out_n lo_n inj_a}
    q3 {out_n lo_p inj_b}
    q4 {out_p lo_n inj_b}
}

# The lower row pair repeats the upper one, and rows 2 and 3 have the same
# base net in each column. Crossover senses alternate down the array, so a
# row or channel balances the one that mirrors it about the middle and has the
# same surroundings. Pairing rows 1 and 3 left 45 aF more on inj_a than inj_b.
set quad_rows [list \
    [list $y_quad1 v {q1 q2 q4 q3 q1 q2 q4 q3} 1 $y_channel1] \
    [list $y_quad2 {} {q3 q4 q2 q1 q3 q4 q2 q1} -1 $y_channel1] \
    [list $y_quad3 v {q1 q2 q4 q3 q1 q2 q4 q3} 1 $y_channel2] \
    [list $y_quad4 {} {q3 q4 q2 q1 q3 q4 q2 q1} -1 $y_channel2]]
set channels [list $y_channel1 1 $y_channel2 -1]

# LO tracks, one pair shared by the two inner rows
set lo_track($y_quad1,lo_p) [expr {$y_quad1 + 1.8}]
set lo_track($y_quad1,lo_n) [expr {$y_quad1 + 3.2}]
set lo_track($y_quad2,lo_n) [expr {$y_quad + 0.7}]
set lo_track($y_quad2,lo_p) [expr {$y_quad - 0.7}]
set lo_track($y_quad3,lo_n) $lo_track($y_quad2,lo_n)
set lo_track($y_quad3,lo_p) $lo_track($y_quad2,lo_p)
set lo_track($y_quad4,lo_n) [expr {$y_quad4 - 1.8}]
set lo_track($y_quad4,lo_p) [expr {$y_quad4 - 3.2}]
set lo_rows [list $y_quad1 $y_quad2 $y_quad4]

foreach row $quad_rows {
    lassign $row y orientation devices sense y_channel
    # +1 where the row is flipped and its bases face up
    set up [expr {$orientation eq "v" ? 1 : -1}]
    set inj_upper [expr {$y + 0.45}]
    set inj_lower [expr {$y - 0.45}]
    set out_upper [expr {$y_channel + 0.6}]
    set out_lower [expr {$y_channel - 0.6}]

    for {set k 0} {$k < 8} {incr k} {
        set x [expr {($k - 3.5) * $unit_pitch}]
        set side [expr {$x < 0 ? -1 : 1}]
        lassign $quad([lindex $devices $k]) collector base emitter
        place npn13G2 $x $y $orientation

        # collector strap into the shared channel, offset so both rows fit
        set y_out [pair_y $collector $x out_p $out_upper $out_lower]
        set x_strap [expr {$x - 0.6 * $side * $up}]
        vbar m1 $x_strap [expr {$y - 1.01 * $up}] [expr {$y_out - 0.3 * $up}] 0.6
        stack $x_strap $y_out 1 2

        # base straps of the inner rows overlap, on the same net
        set y_lo $lo_track($y,$base)
        vbar m1 $x [expr {$y + 1.02 * $up}] [expr {$y_lo + 0.3 * $up}] 0.6
        stack $x $y_lo 1 2

        stack $x [pair_y $emitter $x inj_a $inj_upper $inj_lower] 2 3
    }

    pair_tracks 3 $inj_upper $inj_lower 0.4 [expr {$x_inj + 0.3}] 24.0 $sense
    stack -$x_inj $inj_upper 3 4
    stack $x_inj $inj_upper 3 4
}

foreach {y_channel sense} $channels {
    set out_upper [expr {$y_channel + 0.6}]
    pair_tracks 2 $out_upper [expr {$y_channel - 0.6}] $track [expr {$x_out + 0.3}] 24.5 $sense
    stack -$x_out $out_upper 2 4
    stack $x_out $out_upper 2 4
}

foreach y $lo_rows {
    foreach net {lo_p lo_n} {
        set y_lo $lo_track($y,$net)
        hbar m2 [expr {-$x_lo_n - 0.3}] [expr {$x_lo_n + 0.3}] $y_lo 0.4
        set x_spine [set x_$net]
        stack -$x_spine $y_lo 2 4
        stack $x_spine $y_lo 2 4
    }
}

foreach net {lo_p lo_n} {
    set x_spine [set x_$net]
    foreach x [list -$x_spine $x_spine] {
        vbar m4 $x $lo_track($y_quad4,$net) $lo_track($y_quad1,$net) $track
    }
}

# QUAD BASE BIAS
# rq_n sits above the quad on lo_n and rq_p below it on lo_p, both on the axis.
set y_rq_n [expr {$y_quad1 + 4.4}]
place bias_res -0.5 $y_rq_n
vbar m1 0 [expr {$lo_track($y_quad1,lo_n) - 0.3}] [expr {$y_rq_n - 0.13}] 0.6
stack 0 $lo_track($y_quad1,lo_n) 1 2
stack 0 [expr {$y_rq_n + 3.86}] 1 5

set y_rq_p [expr {$y_quad4 - 8.2}]
place bias_res -0.5 $y_rq_p
vbar m1 0 [expr {$y_rq_p + 3.71}] [expr {$lo_track($y_quad4,lo_p) + 0.3}] 0.6
stack 0 $lo_track($y_quad4,lo_p) 1 2
stack 0 [expr {$y_rq_p - 0.28}] 1 5
vbar m5 0 [expr {$y_rq_p - 0.28}] [expr {$y_rq_n + 3.86}] $track

# LOADS
set y_load [expr {$y_quad1 + 4.4}]
foreach x_load [list [expr {-$x_out - 0.5}] [expr {$x_out - 9.5}]] x_spine [list -$x_out $x_out] {
    place load_res $x_load $y_load
    vbar m4 $x_spine [expr {$y_channel2 + 0.6}] [expr {$y_load - 0.28}] $track
    stack $x_spine [expr {$y_load - 0.28}] 1 4
    rect via1 [expr {$x_load + 0.3}] [expr {$y_load + 3.66}] [expr {$x_load + 9.7}] [expr {$y_load + 4.06}]
    rect m2 [expr {$x_load + 0.02}] [expr {$y_load + 3.71}] [expr {$x_load + 9.98}] [expr {$y_load + 5.7}]
}
set y_vcc [expr {$y_load + 5.3}]
hbar m2 [expr {-$x_out - 0.5}] [expr {$x_out + 0.5}] $y_vcc 0.8

# TRANSCONDUCTOR
# Dummies close both ends. Side a and side b alternate so that each side has
# its centroid on the axis.
set gm_rows [list \
    [list $y_gm1 {d a b a b a b a b a b d} 1 -1] \
    [list $y_gm2 {d b a b a b a b a b a d} -1 1]]

foreach row $gm_rows {
    lassign $row y sides inj_sense if_sense
    set inj_upper [expr {$y + 3.1}]
    set inj_lower [expr {$y + 1.9}]
    set if_upper [expr {$y - 1.9}]
    set if_lower [expr {$y - 3.1}]
    set y_res [expr {$y - 5.68}]

    for {set k 0} {$k < 12} {incr k} {
        set x [expr {($k - 5.5) * $unit_pitch}]
        set side [lindex $sides $k]
        place npn13G2 $x $y
        place gm_res [expr {$x - 1.0}] $y_res

        if {$side eq "d"} {
            # dummy unit and resistor, every terminal shorted
            vbar m1 $x [expr {$y - 1.26}] [expr {$y + 1.25}] 0.6
            rect m1 [expr {$x - 0.98}] [expr {$y_res - 0.43}] [expr {$x - 0.78}] [expr {$y_res + 1.7}]
            continue
        }

        set inj [expr {$side eq "a" ? "inj_a" : "inj_b"}]
        set if  [expr {$side eq "a" ? "if_p" : "if_n"}]
        set y_inj [pair_y $inj $x inj_a $inj_upper $inj_lower]
        vbar m1 $x [expr {$y + 1.01}] [expr {$y_inj + 0.3}] 0.6
        stack $x $y_inj 1 2

        set y_if [pair_y $if $x if_p $if_upper $if_lower]
        vbar m1 $x [expr {$y - 1.02}] [expr {$y_if - 0.3}] 0.6
        stack $x $y_if 1 2

        # emitter down to its own degeneration resistor
        stack $x $y 2 3
        vbar m3 $x $y [expr {$y_res + 1.55}] 0.6
        stack $x [expr {$y_res + 1.55}] 1 3
    }

    # resistor feet on the tail track, dummies included
    for {set k 0} {$k < 12} {incr k} {
        set x [expr {($k - 5.5) * $unit_pitch}]
        rect via1 [expr {$x - 0.8}] [expr {$y_res - 0.48}] [expr {$x + 0.8}] [expr {$y_res - 0.08}]
    }
    hbar m2 [expr {-5.5 * $unit_pitch - 1.0}] [expr {5.5 * $unit_pitch + 1.0}] [expr {$y_res - 0.3}] $track
    stack 0 [expr {$y_res - 0.3}] 2 4

    pair_tracks 2 $inj_upper $inj_lower $track 30.7 30.7 $inj_sense
    stack -$x_inj $inj_upper 2 4
    stack $x_inj $inj_upper 2 4
    pair_tracks 2 $if_upper $if_lower $track [expr {$x_if + 0.3}] 30.7 $if_sense
    stack -$x_if $if_upper 2 4
    stack $x_if $if_upper 2 4
}

foreach x [list -$x_inj $x_inj] {
    vbar m4 $x [expr {$y_gm2 + 3.1}] [expr {$y_quad1 + 0.45}] $track
}
foreach x [list -$x_if $x_if] {
    vbar m4 $x [expr {$y_gm2 - 1.9}] [expr {$y_gm1 - 1.9}] $track
}

# IF BASE BIAS
set y_rif [expr {$y_gm1 - 8.0}]
foreach x [list [expr {-$x_bias_gm - 0.5}] [expr {$x_bias_gm - 0.5}]] x_spine [list -$x_if $x_if] {
    place bias_res $x $y_rif
    set x_terminal [expr {$x + 0.5}]
    stack $x_terminal [expr {$y_rif + 3.86}] 1 3
    hbar m3 $x_terminal $x_spine [expr {$y_rif + 3.86}] $track
    stack $x_spine [expr {$y_rif + 3.86}] 3 4
    stack $x_terminal [expr {$y_rif - 0.28}] 1 5
}
hbar m5 [expr {-$x_bias_gm}] $x_bias_gm [expr {$y_rif - 0.28}] $track

# TAIL
set tail_rows [list $y_tail1 $y_tail2]
set tail_tracks [list [expr {$y_gm2 - 5.68 - 0.3}] [expr {$y_tail2 + 2.0}]]
foreach y $tail_rows y_tail_track $tail_tracks {
    set y_res [expr {$y - 5.68}]
    set y_vb [expr {$y - 1.9}]
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {($k - 3) * $tail_pitch}]
        place tail_npn [expr {$x - 0.925}] $y
        place tail_res [expr {$x - 2.0}] $y_res
        rect via1 [expr {$x - 1.8}] [expr {$y_res - 0.48}] [expr {$x + 1.8}] [expr {$y_res - 0.08}]

        if {$k == 0 || $k == 6} {
            vbar m1 $x [expr {$y - 1.26}] [expr {$y + 1.46}] 0.6
            stack $x $y 1 2
            rect via1 [expr {$x - 1.8}] [expr {$y_res + 1.35}] [expr {$x + 1.8}] [expr {$y_res + 1.75}]
            rect m2 [expr {$x - 1.98}] [expr {$y_res - 0.43}] [expr {$x - 1.5}] [expr {$y_res + 1.7}]
            continue
        }

        vbar m1 $x [expr {$y + 1.02}] [expr {$y_tail_track + 0.3}] 0.6
        stack $x $y_tail_track 1 2
        vbar m1 $x [expr {$y - 1.02}] [expr {$y_vb - 0.3}] 0.6
        stack $x $y_vb 1 2
        stack $x $y 2 3
        vbar m3 $x $y [expr {$y_res + 1.55}] 0.6
        stack $x [expr {$y_res + 1.55}] 1 3
    }
    hbar m2 -19.5 19.5 $y_tail_track $track
    stack 0 $y_tail_track 2 4
    hbar m2 [expr {-$x_vb_tail - 0.3}] [expr {$x_vb_tail + 0.3}] $y_vb $track
    stack -$x_vb_tail $y_vb 2 4
    stack $x_vb_tail $y_vb 2 4

    # ground under the resistor feet, with substrate taps between them
    set y_gnd [expr {$y_res - 0.3}]
    hbar m2 -29.0 29.0 $y_gnd $track
    stack -$x_gnd $y_gnd 2 4
    stack $x_gnd $y_gnd 2 4
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {($k - 2.5) * $tail_pitch}]
        rect psd [expr {$x - 0.45}] [expr {$y_gnd - 0.45}] [expr {$x + 0.45}] [expr {$y_gnd + 0.45}]
        rect psc [expr {$x - 0.18}] [expr {$y_gnd - 0.18}] [expr {$x + 0.18}] [expr {$y_gnd + 0.18}]
        stack $x $y_gnd 1 2
    }
}
vbar m4 0 [lindex $tail_tracks 1] [expr {$y_gm1 - 5.98}] $track
foreach x [list -$x_vb_tail $x_vb_tail] {
    vbar m4 $x [expr {$y_tail2 - 1.9}] [expr {$y_tail1 - 1.9}] $track
}
foreach x [list -$x_gnd $x_gnd] {
    vbar m4 $x [expr {$y_tail2 - 5.98}] [expr {$y_tail1 - 5.98}] $track
}

# PORTS
pin vcc m2 0 $y_vcc
pin gnd m2 0 [expr {$y_tail1 - 5.98}]
pin if_p m4 -$x_if [expr {$y_gm1 - 5.0}]
pin if_n m4 $x_if [expr {$y_gm1 - 5.0}]
pin lo_p m4 -$x_lo_p $y_quad
pin lo_n m4 -$x_lo_n $y_quad
pin out_p m4 -$x_out 0
pin out_n m4 $x_out 0
pin inj_a m4 -$x_inj -5.0
pin inj_b m4 $x_inj -5.0
pin vb_tail m4 -$x_vb_tail [expr {$y_tail1 - 7.0}]
pin vb_gm m5 0 [expr {$y_rif - 0.28}]
pin vb_quad m5 0 6.0

select top cell
puts "mixer_core bounding box: [box values]"
gds write $build/mixer_core.gds
quit -noprompt
