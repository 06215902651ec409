# Fits of model/gimsal.va to block runs, and the figures of the model's own runs.
# Every proc stops with an error on input that it cannot use.

# RUN LOGS
# A run's figures are its lines "result NAME = VALUE"; a result line of any other form is an error.
proc read_results {text} {
    set results [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {![string match "result *" $line]} {
            continue
        }
        if {![regexp {^result (\w+) = (\S+)$} $line -> name value] || ![finite $value]} {
            error "unparsed result line: $line"
        }
        if {[dict exists $results $name]} {
            error "result $name printed twice"
        }
        dict set results $name $value
    }
    return $results
}

proc result {results name} {
    if {![dict exists $results $name]} {
        error "no result $name"
    }
    return [dict get $results $name]
}

proc finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
}

# TABLES
# wrdata output: one "x y" pair a line
proc read_pairs {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![finite [lindex $fields 0]] || ![finite [lindex $fields 1]]} {
            error "garbled line in $path: $line"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 8} {
        error "too few rows in $path"
    }
    return $rows
}

# Rows sorted by x, which must not repeat
proc sorted_rows {rows} {
    set rows [lsort -real -index 0 $rows]
    for {set k 1} {$k < [llength $rows]} {incr k} {
        if {[lindex $rows $k 0] <= [lindex $rows [expr {$k - 1}] 0]} {
            error "repeated point [lindex $rows $k 0]"
        }
    }
    return $rows
}

# Linear interpolation in sorted rows; x must lie within them
proc interpolate {rows x} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$x < $first || $x > $last} {
        error "$x lies outside $first to $last"
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $rows $middle 0] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $rows $low] x0 y0
    lassign [lindex $rows $high] x1 y1
    return [expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}]
}

# PHASORS
# Complex numbers are {re im}. tone.ngs gives the cosine and sine parts of a tone, which is
# the phasor re - j im.
proc tone_phasor {cosine sine} {
    return [list $cosine [expr {-$sine}]]
}

proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}

proc c_abs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# DESCRIBING FUNCTION
# Fundamental of command(A cos theta) over A, for a curve through the origin
proc fundamental_ratio {command amplitude} {
    set points 360
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set theta [expr {2*acos(-1)*($k + 0.5)/$points}]
        set sum [expr {$sum + [{*}$command [expr {$amplitude*cos($theta)}]]*cos($theta)}]
    }
    return [expr {2.0*$sum/$points/$amplitude}]
}

# Amplitude at which the ratio falls to 1 dB below the slope at zero
proc compression_amplitude {command slope largest} {
    set target [expr {$slope*pow(10, -1/20.0)}]
    if {[fundamental_ratio $command $largest] > $target} {
        error "no 1 dB of compression up to $largest"
    }
    set low [expr {$largest*1e-4}]
    set high $largest
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5*($low + $high)}]
        if {[fundamental_ratio $command $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5*($low + $high)}]
}

proc tanh_curve {x} {
    return [expr {tanh($x)}]
}

# GM PAIR
# Rows {v i}: differential base voltage against the pair's differential current. gm is the slope
# at zero. i_max puts the 1 dB point of i_max tanh(gm v / i_max), for a sine at the bases, on the
# pair's own.
proc gm_pair {rows} {
    set rows [sorted_rows $rows]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first >= 0 || $last <= 0} {
        error "the sweep does not span zero"
    }
    set nearest 1
    for {set k 1} {$k < [llength $rows] - 1} {incr k} {
        if {abs([lindex $rows $k 0]) < abs([lindex $rows $nearest 0])} {
            set nearest $k
        }
    }
    lassign [lindex $rows [expr {$nearest - 1}]] v0 i0
    lassign [lindex $rows [expr {$nearest + 1}]] v1 i1
    set gm [expr {($i1 - $i0)/($v1 - $v0)}]
    if {$gm <= 0} {
        error "gm pair slope $gm at zero"
    }
    set largest [expr {min(-$first, $last)}]
    set amplitude [compression_amplitude [list interpolate $rows] $gm $largest]
    set unit [compression_amplitude tanh_curve 1.0 10.0]
    return [dict create gm $gm i_max [expr {$gm*$amplitude/$unit}] a_1db $amplitude]
}

# IF PORT
# From the 1 GHz phasors at the pins, at the gm bases, and of the current into pin_p: gm from
# the pins, and the pins' differential admittance as r_in and c_in.
proc if_port {pin base current gm_base} {
    set transfer [c_div $base $pin]
    set admittance [c_div $current $pin]
    lassign $admittance g b
    if {$g <= 0 || $b < 0} {
        error "IF port admittance $g + j $b is not a resistor and a capacitor"
    }
    return [dict create gm [expr {$gm_base*[c_abs $transfer]}] r_in [expr {1/$g}] \
        c_in [expr {$b/(2*acos(-1)*1e9)}]]
}

# QUAD
# k_sw is the upper sideband of the Norton current against that of ideal switching, i_d / pi.
proc switching_efficiency {usb gm_base base_amplitude} {
    set k [expr {acos(-1)*$usb/($gm_base*$base_amplitude)}]
    if {$k <= 0 || $k >= 1} {
        error "switching efficiency $k"
    }
    return $k
}

proc square_fundamental {ratio} {
    return [expr {[fundamental_ratio [list switch_curve $ratio] 1.0]*acos(-1)/4}]
}

proc switch_curve {ratio x} {
    return [expr {tanh($x/$ratio)}]
}

# v_sw / a_lo at which tanh(V_lo / v_sw) has a fundamental of k_sw times that of a square wave
proc switching_ratio {k_sw} {
    if {$k_sw <= 0 || $k_sw >= 1} {
        error "switching efficiency $k_sw"
    }
    set low [expr {log(1e-3)}]
    set high [expr {log(1e2)}]
    if {[square_fundamental [expr {exp($low)}]] < $k_sw} {
        error "switching efficiency $k_sw beyond the model's reach"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5*($low + $high)}]
        if {[square_fundamental [expr {exp($middle)}]] > $k_sw} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(0.5*($low + $high))}]
}

# OUTPUT NETWORK
# A parallel G, C and L with the impedance of out_p/out_n at 41 GHz and its susceptance at 40 GHz.
# a_balun is the RF voltage into 50 ohm per differential output volt at 41 GHz.
proc output_network {z40 z41 rf41} {
    set w0 [expr {2*acos(-1)*40e9}]
    set w1 [expr {2*acos(-1)*41e9}]
    lassign [c_div {1 0} $z40] g40 b40
    lassign [c_div {1 0} $z41] g41 b41
    if {$g41 <= 0} {
        error "output conductance $g41 at 41 GHz"
    }
    # b = w c - 1 / (w l), solved for c and 1 / l
    set det [expr {-$w0/$w1 + $w1/$w0}]
    set c [expr {(-$b40/$w1 + $b41/$w0)/$det}]
    set inverse_l [expr {($w0*$b41 - $w1*$b40)/$det}]
    if {$c <= 0 || $inverse_l <= 0} {
        error "output network is no parallel tank: c = $c, 1/l = $inverse_l"
    }
    return [dict create g_out $g41 c_out $c l_out [expr {1/$inverse_l}] \
        a_balun [expr {[c_abs $rf41]/[c_abs $z41]}]]
}

# LO LEAKAGE
# The map's phasors at rf_out are referred to out_p/out_n through the network at 40 GHz, and
# turned so that S lies on the in-phase axis. null is the trim code of least leakage, floor the
# quadrature part that no code reaches.
proc leakage {l0 s z40 rf40} {
    set transfer [c_div $rf40 $z40]
    set l0 [c_div $l0 $transfer]
    set s [c_div $s $transfer]
    set step [c_abs $s]
    if {$step == 0} {
        error "no leakage step per code"
    }
    lassign $s s_re s_im
    lassign [c_mul $l0 [list [expr {$s_re/$step}] [expr {-$s_im/$step}]]] l0_re l0_im
    return [dict create l0_re $l0_re l0_im $l0_im s_lsb $step null [expr {-$l0_re/$step}] \
        floor [expr {abs($l0_im)}]]
}

# DETECTOR
proc detector_level {a v_sat a_lim g_slope} {
    return [expr {$v_sat*pow(tanh($a/$a_lim), 2) + $g_slope*(hypot($a, $a_lim) - $a_lim)}]
}

# level = v_det0 + v_sat tanh^2(a / a_lim) + g_slope (sqrt(a^2 + a_lim^2) - a_lim), on relative
# errors. For each a_lim the other two follow by least squares; a_lim comes from a grid and a
# golden section.
proc detector_fit {amplitudes levels} {
    if {[llength $amplitudes] != [llength $levels]} {
        error "detector: [llength $amplitudes] amplitudes and [llength $levels] levels"
    }
    set zero {}
    set points {}
    foreach a $amplitudes level $levels {
        if {$a == 0} {
            lappend zero $level
        } elseif {$a > 0} {
            lappend points [list $a $level]
        } else {
            error "detector: negative amplitude $a"
        }
    }
    if {[llength $zero] != 1 || [llength $points] < 4} {
        error "detector: needs one level without LO and four with"
    }
    set v_det0 [lindex $zero 0]
    set points [sorted_rows $points]
    foreach point $points {
        if {[lindex $point 1] <= $v_det0} {
            error "detector: level [lindex $point 1] at [lindex $point 0] is not above the level without LO"
        }
    }
    set smallest [lindex $points 0 0]
    set largest [lindex $points end 0]

    set best {}
    set steps 80
    for {set k 0} {$k <= $steps} {incr k} {
        set a_lim [expr {$smallest*pow(10*$largest/$smallest, double($k)/$steps)/3}]
        set fit [detector_linear $points $v_det0 $a_lim]
        if {$best eq "" || [lindex $fit 0] < [lindex $best 0]} {
            set best $fit
            set best_k $k
        }
    }
    set low [expr {log($smallest/3) + log(10*$largest/$smallest)*max($best_k - 1, 0)/$steps}]
    set high [expr {log($smallest/3) + log(10*$largest/$smallest)*min($best_k + 1, $steps)/$steps}]
    set ratio [expr {(sqrt(5) - 1)/2}]
    for {set k 0} {$k < 60} {incr k} {
        set x1 [expr {$high - $ratio*($high - $low)}]
        set x2 [expr {$low + $ratio*($high - $low)}]
        if {[lindex [detector_linear $points $v_det0 [expr {exp($x1)}]] 0]
                < [lindex [detector_linear $points $v_det0 [expr {exp($x2)}]] 0]} {
            set high $x2
        } else {
            set low $x1
        }
    }
    lassign [detector_linear $points $v_det0 [expr {exp(0.5*($low + $high))}]] cost v_sat a_lim g_slope
    if {$v_sat <= 0} {
        error "detector: no saturation level"
    }

    # the fit must rise everywhere up to twice the largest amplitude, as the detector does
    set previous 0
    for {set k 1} {$k <= 400} {incr k} {
        set level [detector_level [expr {2*$largest*$k/400.0}] $v_sat $a_lim $g_slope]
        if {$level <= $previous} {
            error "detector: the fitted level folds back"
        }
        set previous $level
    }
    set worst 0
    foreach point $points {
        lassign $point a level
        set error [expr {abs([detector_level $a $v_sat $a_lim $g_slope] + $v_det0 - $level)/($level - $v_det0)}]
        set worst [expr {max($worst, $error)}]
    }
    return [dict create v_det0 $v_det0 v_sat $v_sat a_lim $a_lim g_slope $g_slope worst_pct [expr {100*$worst}]]
}

# Least squares of v_sat and g_slope for one a_lim; returns {cost v_sat a_lim g_slope}
proc detector_linear {points v_det0 a_lim} {
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set r1 0.0
    set r2 0.0
    foreach point $points {
        lassign $point a level
        set weight [expr {1.0/($level - $v_det0)}]
        set f1 [expr {pow(tanh($a/$a_lim), 2)*$weight}]
        set f2 [expr {(hypot($a, $a_lim) - $a_lim)*$weight}]
        set s11 [expr {$s11 + $f1*$f1}]
        set s12 [expr {$s12 + $f1*$f2}]
        set s22 [expr {$s22 + $f2*$f2}]
        set r1 [expr {$r1 + $f1}]
        set r2 [expr {$r2 + $f2}]
    }
    set det [expr {$s11*$s22 - $s12*$s12}]
    if {$det <= 0} {
        return [list Inf 0 $a_lim 0]
    }
    set v_sat [expr {($r1*$s22 - $r2*$s12)/$det}]
    set g_slope [expr {($r2*$s11 - $r1*$s12)/$det}]
    set cost 0.0
    foreach point $points {
        lassign $point a level
        set error [expr {([detector_level $a $v_sat $a_lim $g_slope] + $v_det0 - $level)/($level - $v_det0)}]
        set cost [expr {$cost + $error*$error}]
    }
    return [list $cost $v_sat $a_lim $g_slope]
}

# Two poles from a step response at t_step, settled at t_end. The area above the normalized
# response is tau_1 + tau_2, and its first moment (tau_1 + tau_2)^2 - tau_1 tau_2. A response
# that overshoots gets two equal poles. One that still moves by 1 % of the step over the last
# tenth of the window has not settled, and its moments would be short.
proc step_poles {rows t_step t_end} {
    set rows [sorted_rows $rows]
    set before {}
    set window {}
    foreach row $rows {
        lassign $row t y
        if {$t <= $t_step} {
            set before $y
        } elseif {$t <= $t_end} {
            lappend window [list [expr {$t - $t_step}] $y]
        }
    }
    if {$before eq "" || [llength $window] < 50} {
        error "step: too few points around the step"
    }
    set window [linsert $window 0 [list 0.0 $before]]
    set after [lindex $window end 1]
    set size [expr {$after - $before}]
    if {abs($size) <= 1e-3*max(abs($before), abs($after))} {
        error "step: no step"
    }
    set late [interpolate $window [expr {0.9*($t_end - $t_step)}]]
    if {abs($after - $late) > 0.01*abs($size)} {
        error "step: the response has not settled by [expr {$t_end*1e9}] ns"
    }
    set area 0.0
    set moment 0.0
    for {set k 1} {$k < [llength $window]} {incr k} {
        lassign [lindex $window [expr {$k - 1}]] t0 y0
        lassign [lindex $window $k] t1 y1
        set e0 [expr {1 - ($y0 - $before)/$size}]
        set e1 [expr {1 - ($y1 - $before)/$size}]
        set area [expr {$area + 0.5*($e0 + $e1)*($t1 - $t0)}]
        set moment [expr {$moment + 0.5*($t0*$e0 + $t1*$e1)*($t1 - $t0)}]
    }
    set product [expr {$area*$area - $moment}]
    if {$area <= 0 || $product <= 0} {
        error "step: not a two-pole response (area $area, moment $moment)"
    }
    set discriminant [expr {$area*$area - 4*$product}]
    if {$discriminant < 0} {
        set discriminant 0
    }
    return [list [expr {0.5*($area + sqrt($discriminant))}] [expr {0.5*($area - sqrt($discriminant))}]]
}

# DAC
# Full-scale step from code 31 to -32 at t_step: the LSB of the differential current, and the
# time constant from the last crossings of 50 % and 10 % of the step, as the DAC bench takes it.
proc dac_step {rows t_step} {
    set rows [sorted_rows $rows]
    set before {}
    foreach row $rows {
        if {[lindex $row 0] <= $t_step} {
            set before [lindex $row 1]
        }
    }
    set after [lindex $rows end 1]
    if {$before eq "" || [lindex $rows end 0] <= $t_step} {
        error "dac: no points on both sides of the step"
    }
    set lsb [expr {($before - $after)/63.0}]
    if {$lsb <= 0} {
        error "dac: the step from 31 to -32 goes the wrong way ($lsb per code)"
    }
    set crossings {}
    foreach level {0.5 0.1} {
        set crossing {}
        set previous {}
        foreach row $rows {
            lassign $row t i
            set fraction [expr {abs($i - $after)/($before - $after)}]
            if {$t > $t_step && $previous ne "" && [lindex $previous 1] > $level && $fraction <= $level} {
                lassign $previous tp fp
                set crossing [expr {$tp + ($t - $tp)*($fp - $level)/($fp - $fraction)}]
            }
            set previous [list $t $fraction]
        }
        if {$crossing eq ""} {
            error "dac: no crossing of [expr {100*$level}] %"
        }
        lappend crossings $crossing
    }
    lassign $crossings t50 t10
    set tau [expr {($t10 - $t50)/log(5)}]
    if {$tau <= 0} {
        error "dac: time constant $tau"
    }
    return [dict create i_lsb $lsb tau $tau]
}

# COMPARATOR
# Edges {half_a pre step}: a half's offset is its preamplifier output at a tie over its gain from
# a step, referred to det with the sign that makes the present level look higher.
proc comparator_offsets {edges} {
    set offsets {}
    foreach half {1 0} {
        set tie {}
        set steps {}
        foreach edge $edges {
            lassign $edge half_a pre step
            if {$half_a != $half} {
                continue
            }
            if {abs($step) < 1e-7} {
                lappend tie $pre
            } elseif {abs($step) >= 1e-4} {
                lappend steps [list $pre $step]
            }
        }
        if {[llength $tie] != 1 || [llength $steps] != 1} {
            error "comparator: half [expr {$half ? "a" : "b"}] needs one tie and one step"
        }
        lassign [lindex $steps 0] pre step
        set gain [expr {($pre - $tie)/$step}]
        if {$gain <= 0} {
            error "comparator: gain $gain"
        }
        lappend offsets [expr {$tie/$gain}]
    }
    return $offsets
}

# COMPRESSION
# Output 1 dB compression point from pairs {input dBm, output dBm}, against the gain at the
# lowest input, which the next input must confirm as linear
proc op1db {pairs} {
    set pairs [sorted_rows $pairs]
    if {[llength $pairs] < 3} {
        error "compression: fewer than three points"
    }
    set gains {}
    foreach pair $pairs {
        lappend gains [expr {[lindex $pair 1] - [lindex $pair 0]}]
    }
    set linear [lindex $gains 0]
    if {abs([lindex $gains 1] - $linear) > 0.05} {
        error "compression: the lowest inputs are not linear"
    }
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        set deficit [expr {$linear - [lindex $gains $k]}]
        if {$deficit >= 1} {
            set previous [expr {$linear - [lindex $gains [expr {$k - 1}]]}]
            set p0 [lindex $pairs [expr {$k - 1}] 0]
            set p1 [lindex $pairs $k 0]
            set input [expr {$p0 + ($p1 - $p0)*(1 - $previous)/($deficit - $previous)}]
            return [expr {$input + $linear - 1}]
        }
    }
    error "compression: less than 1 dB up to [lindex $pairs end 0] dBm"
}

# CALIBRATION
# The sweep of nulls, in codes: every code, the half-way ties and a quarter code to either side
# of them, and a null 2.5 codes beyond each end
proc null_sweep {} {
    set nulls {-34.5}
    for {set code -32} {$code <= 31} {incr code} {
        lappend nulls $code
        if {$code < 31} {
            lappend nulls [expr {$code + 0.25}] [expr {$code + 0.5}] [expr {$code + 0.75}]
        }
    }
    lappend nulls 33.5
    return $nulls
}

# The code or codes nearest to a null within -32 to 31; a null half-way between codes has two
proc best_codes {null} {
    if {$null <= -32} {
        return -32
    }
    if {$null >= 31} {
        return 31
    }
    set below [expr {int(floor($null))}]
    set fraction [expr {$null - $below}]
    if {abs($fraction - 0.5) < 1e-9} {
        return [list $below [expr {$below + 1}]]
    }
    if {$fraction < 0.5} {
        return $below
    }
    return [expr {$below + 1}]
}

# Worst over searches {null busy done code}: cycles from busy to done in clock periods, and the
# distance of the final code from the best code. Returns cycles, error and the null of each.
proc calibration_worst {searches period} {
    if {[llength $searches] == 0} {
        error "calibration: no searches"
    }
    set worst_cycles -1
    set worst_error -1
    foreach search $searches {
        lassign $search null busy done code
        if {![finite $busy] || ![finite $done] || $busy < 0 || $done <= $busy} {
            error "calibration: null $null has busy at $busy and done at $done"
        }
        if {![string is integer -strict $code] || $code < -32 || $code > 31} {
            error "calibration: null $null ended on code $code"
        }
        set cycles [expr {round(($done - $busy)/$period)}]
        set error Inf
        foreach best [best_codes $null] {
            set error [expr {min($error, abs($code - $best))}]
        }
        if {$cycles > $worst_cycles} {
            set worst_cycles $cycles
            set cycles_null $null
        }
        if {$error > $worst_error} {
            set worst_error $error
            set error_null $null
        }
    }
    return [dict create cycles $worst_cycles cycles_null $cycles_null error $worst_error error_null $error_null]
}
