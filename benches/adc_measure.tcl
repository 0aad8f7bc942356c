# Conversion measurements

namespace eval adc_measure {
    variable low_input 0.25
    variable high_input 0.85
    variable lsb_volts [expr {0.6 / 256.0}]
    variable count_ideal_mv [expr {0.6 / 256.0 * 1000.0}]
}

# Read name = number lines
# Every name in required must appear once with a finite number, or the
# whole record is refused: a partial ngspice log is never a result.
proc adc_measure::read_figures {text required} {
    if {[string length $text] && [string index $text end] ne "\n"} {
        error "the simulation output is truncated in its last line"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        # ngspice may follow a measure with its window (from= to=).
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+\S.*)?$} $line -> name value]} {
            continue
        }
        if {$name ni $required} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figure $name has no number: '$value'"
        }
        if {[dict exists $figures $name]} {
            error "figure $name is printed twice"
        }
        dict set figures $name $value
    }
    set missing {}
    foreach name $required {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "figures missing from the simulation output: [join $missing {, }]"
    }
    return $figures
}

# Read the code from its bit voltages
proc adc_measure::code_from_bits {bits supply} {
    if {[llength $bits] != 8} {
        error "a code needs 8 bit voltages, got [llength $bits]"
    }
    set code 0
    set weight 128
    foreach volts $bits {
        if {![string is double -strict $volts]} {
            error "bit voltage '$volts' is not a number"
        }
        if {$volts > 0.7 * $supply} {
            incr code $weight
        } elseif {$volts > 0.3 * $supply} {
            error "bit voltage $volts V is neither low nor high at a $supply V supply"
        }
        set weight [expr {$weight / 2}]
    }
    return $code
}

# Fit the two-point calibration line
proc adc_measure::calibration {low_code high_code} {
    variable low_input
    variable high_input
    foreach code [list $low_code $high_code] {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "calibration code '$code' is not a code from 0 to 255"
        }
    }
    if {$high_code <= $low_code} {
        error "calibration codes $low_code and $high_code do not rise with the input"
    }
    set volts_per_code [expr {($high_input - $low_input) / double($high_code - $low_code)}]
    return [dict create low_code $low_code volts_per_code $volts_per_code]
}

# Convert a code to volts on the line
proc adc_measure::code_volts {line code} {
    variable low_input
    return [expr {$low_input + ($code - [dict get $line low_code]) * [dict get $line volts_per_code]}]
}

# Error of one code in LSB
proc adc_measure::error_lsb {line code input} {
    variable lsb_volts
    return [expr {([code_volts $line $code] - $input) / $lsb_volts}]
}

# Take the worst magnitude
proc adc_measure::worst_magnitude {values} {
    if {![llength $values]} {
        error "no values to take the worst of"
    }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "value '$value' is not a number"
        }
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# Offset before calibration
# The input at which the code would be 0, less 0.25 V, in LSB.
proc adc_measure::raw_offset_lsb {line} {
    variable low_input
    variable lsb_volts
    return [expr {([code_volts $line 0] - $low_input) / $lsb_volts}]
}

# Gain error before trim
proc adc_measure::raw_gain_error_pct {count_mv} {
    variable count_ideal_mv
    return [expr {($count_mv / $count_ideal_mv - 1.0) * 100.0}]
}

# Drift of the count size with the trim code held
# The count size at the corner's temperature and supply against the count
# size at the trim conditions, in percent.
proc adc_measure::drift_pct {count_mv count_trim_mv} {
    foreach value [list $count_mv $count_trim_mv] {
        if {![string is double -strict $value] || $value <= 0} {
            error "a count size must be a positive number, not '$value'"
        }
    }
    return [expr {($count_mv / $count_trim_mv - 1.0) * 100.0}]
}

# Count size from two ramp crossings
proc adc_measure::count_mv {time_low time_high {low 0.25} {high 0.85} {period 20e-9}} {
    if {$time_high <= $time_low} {
        error "the ramp crossed $high V at $time_high s, not after $low V at $time_low s"
    }
    return [expr {($high - $low) / ($time_high - $time_low) * $period * 1000.0}]
}

# Predict the trim code from one count size
# The ramp current is (16 + trim) units, so the count size scales with it.
proc adc_measure::predict_trim {trim count_mv target_mv} {
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 63} {
        error "trim code '$trim' is not a code from 0 to 63"
    }
    if {![string is double -strict $count_mv] || $count_mv <= 0} {
        error "a count size must be a positive number, not '$count_mv'"
    }
    set units [expr {(16 + $trim) * $target_mv / $count_mv}]
    return [expr {max(0, min(63, int(ceil($units - 16 - 1e-9))))}]
}

# Choose the trim code from the count sizes measured so far
# The code is the first whose count size reaches the target. The answer is
# {chosen CODE} once the code and the one below it are known, else
# {measure CODES} with the codes still needed.
proc adc_measure::choose_trim {counts target_mv} {
    if {![dict size $counts]} {
        error "no count sizes to choose a trim code from"
    }
    dict for {trim count} $counts {
        if {![string is integer -strict $trim] || $trim < 0 || $trim > 63} {
            error "trim code '$trim' is not a code from 0 to 63"
        }
        if {![string is double -strict $count] || $count <= 0} {
            error "the count size at trim $trim is not a positive number: '$count'"
        }
    }
    set codes [lsort -integer [dict keys $counts]]
    set reached {}
    foreach trim $codes {
        if {[dict get $counts $trim] >= $target_mv} {
            lappend reached $trim
        }
    }
    if {![llength $reached]} {
        set top [lindex $codes end]
        if {$top == 63} {
            return [list chosen 63]
        }
        set next [expr {max($top + 1, [predict_trim $top [dict get $counts $top] $target_mv])}]
        return [list measure [lsort -integer -unique [list $next [expr {min(63, $next + 1)}]]]]
    }
    set first [lindex $reached 0]
    if {$first == 0} {
        return [list chosen 0]
    }
    set below [expr {$first - 1}]
    if {[dict exists $counts $below]} {
        return [list chosen $first]
    }
    return [list measure [lsort -integer -unique [list [expr {max(0, $below - 1)}] $below]]]
}

# Instant the top plate crosses a threshold inside a bracket
# The top plate rises along the ramp, so between its crossings of -bracket
# and +bracket (mV) it is taken as a straight line.
proc adc_measure::crossing_at {time_below time_above bracket_mv threshold_mv} {
    foreach value [list $time_below $time_above $bracket_mv $threshold_mv] {
        if {![string is double -strict $value]} {
            error "crossing figure '$value' is not a number"
        }
    }
    if {$bracket_mv <= 0} {
        error "the crossing bracket must be positive, not $bracket_mv mV"
    }
    if {$time_above < $time_below} {
        error "the top plate crossed +$bracket_mv mV at $time_above s, before -$bracket_mv mV at $time_below s"
    }
    if {abs($threshold_mv) > $bracket_mv} {
        error "the latch threshold $threshold_mv mV lies outside the crossing bracket of +-$bracket_mv mV"
    }
    return [expr {$time_below + ($threshold_mv + $bracket_mv) / (2.0 * $bracket_mv) * ($time_above - $time_below)}]
}
