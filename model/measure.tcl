# Model measurements

namespace eval model_measure {
    variable codes 256
    variable lsb_mv [expr {600.0 / 256.0}]
    variable full_scale_amplitude 128.0
    variable floor_db -300.0
}

# Check one finite number
proc model_measure::number {value what} {
    if {![string is double -strict $value]
        || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Check one integer code
# Read the digits in decimal, because Tcl takes a leading zero as octal.
proc model_measure::code {value what} {
    variable codes
    set text [string trim $value]
    if {![regexp {^[0-9]+$} $text]} {
        error "$what is not a code: '$value'"
    }
    scan $text %d code
    if {$code >= $codes} {
        error "$what is out of range: $code is not a code from 0 to [expr {$codes - 1}]"
    }
    return $code
}

# Read a file of codes
# A blank line ends the record, and only blank lines may follow it.
proc model_measure::read_codes {path} {
    if {![file isfile $path]} {
        error "$path: the codes file is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    set blank 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            if {!$blank} {
                set blank $number
            }
            continue
        }
        if {$blank} {
            error "$path:$blank: blank line inside the record"
        }
        if {[catch {code $line "the line"} message]} {
            error "$path:$number: $message"
        }
        lappend result $message
    }
    if {![llength $result]} {
        error "$path:1: the file holds no codes"
    }
    return $result
}

# Count the hits of every code
proc model_measure::density {codes_seen} {
    variable codes
    set hits [lrepeat $codes 0]
    set index 0
    foreach value $codes_seen {
        set code [code $value "sample $index"]
        lset hits $code [expr {[lindex $hits $code] + 1}]
        incr index
    }
    return $hits
}

# DNL from a code-density test
# The ramp overdrives both ends, so the lowest and the highest code seen
# collect the overrange and are left out of the mean.
proc model_measure::dnl {codes_seen {minimum_hits 64} {code_width_mv {}}} {
    variable lsb_mv
    set minimum_hits [number $minimum_hits "the least mean hits"]

    # Give the DNL in LSB when the mean code width is known, else in code widths.
    set scale 1.0
    if {$code_width_mv ne ""} {
        set code_width_mv [number $code_width_mv "the code width"]
        if {$code_width_mv <= 0.0} {
            error "the code width must be above 0 mV, not $code_width_mv"
        }
        set scale [expr {$code_width_mv / $lsb_mv}]
    }
    set hits [density $codes_seen]

    # codes present
    set present {}
    set code 0
    foreach count $hits {
        if {$count > 0} {
            lappend present $code
        }
        incr code
    }
    if {[llength $present] < 3} {
        error "only [llength $present] codes are present, a code-density test needs at least 3"
    }
    set first [expr {[lindex $present 0] + 1}]
    set last [expr {[lindex $present end] - 1}]

    # mean hits
    set total 0
    for {set code $first} {$code <= $last} {incr code} {
        incr total [lindex $hits $code]
    }
    set mean [expr {double($total) / ($last - $first + 1)}]
    if {$mean < $minimum_hits} {
        error [format "the mean is %.2f hits a code, below the least of %s" $mean $minimum_hits]
    }

    # DNL and its worst magnitude
    set result {}
    set worst -1.0
    set worst_code $first
    for {set code $first} {$code <= $last} {incr code} {
        set value [expr {([lindex $hits $code] / $mean - 1.0) * $scale}]
        lappend result [list $code $value]
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set worst_code $code
        }
    }
    return [dict create dnl $result max $worst worst_code $worst_code mean_hits $mean first $first last $last]
}

# Greatest common divisor
proc model_measure::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Check a coherent record
proc model_measure::coherent {length cycles} {
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $length} {
        error "cycles '$cycles' is not a whole number from 1 to below half the record of $length samples"
    }
    if {[gcd $length $cycles] != 1} {
        error "$cycles cycles in $length samples are not coherent: they share the factor [gcd $length $cycles]"
    }
}

# SNDR from a three-parameter sine fit
# The fit at the known frequency takes the offset and the two quadrature
# amplitudes by least squares, and everything left over is noise and
# distortion.
proc model_measure::sndr {codes_seen cycles {full_scale_codes 256}} {
    set length [llength $codes_seen]
    if {$length < 64} {
        error "a sine record needs at least 64 samples, got $length"
    }
    coherent $length $cycles
    set full_scale_codes [number $full_scale_codes "the full scale"]

    # samples
    set samples {}
    set index 0
    foreach value $codes_seen {
        set sample [number $value "sample $index"]
        if {$sample < 0 || $sample > $full_scale_codes - 1} {
            error "sample $index is $sample, outside the codes 0 to [expr {$full_scale_codes - 1}]"
        }
        lappend samples $sample
        incr index
    }

    # basis at the known frequency
    # Reduce the phase modulo the record, so the angle keeps its precision.
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $length} {incr n} {
        set angle [expr {2.0 * $pi * (($cycles * $n) % $length) / $length}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    # normal equations
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} sum_c sum_s sum_cc sum_cs sum_ss sum_y sum_yc sum_ys
    foreach y $samples c $cosines s $sines {
        set sum_c [expr {$sum_c + $c}]
        set sum_s [expr {$sum_s + $s}]
        set sum_cc [expr {$sum_cc + $c * $c}]
        set sum_cs [expr {$sum_cs + $c * $s}]
        set sum_ss [expr {$sum_ss + $s * $s}]
        set sum_y [expr {$sum_y + $y}]
        set sum_yc [expr {$sum_yc + $y * $c}]
        set sum_ys [expr {$sum_ys + $y * $s}]
    }
    lassign [solve3 \
        [list [list $length $sum_c $sum_s] [list $sum_c $sum_cc $sum_cs] [list $sum_s $sum_cs $sum_ss]] \
        [list $sum_y $sum_yc $sum_ys]] offset a b
    set amplitude [expr {hypot($a, $b)}]

    # residual
    set power 0.0
    foreach y $samples c $cosines s $sines {
        set power [expr {$power + ($y - $offset - $a * $c - $b * $s) ** 2}]
    }
    set power [expr {$power / $length}]

    # Refuse a residual at the rounding level, because an infinite SNDR means
    # the record never went through a quantiser.
    if {$amplitude <= 0.0} {
        error "the record holds no sine at $cycles cycles"
    }
    if {$power <= (1e-9 * $amplitude) ** 2} {
        error "the residual of the sine fit is zero, so the SNDR has no finite value"
    }
    set sndr_db [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $power)}]
    return [dict create sndr_db $sndr_db amplitude $amplitude offset $offset \
        enob [expr {($sndr_db - 1.76) / 6.02}]]
}

# Solve three linear equations
# Gaussian elimination with partial pivoting on the rows of matrix.
proc model_measure::solve3 {matrix right} {
    set rows {}
    foreach row $matrix value $right {
        lappend rows [concat $row $value]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0.0} {
            error "the least-squares fit has no unique solution"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set k $column} {$k < 4} {incr k} {
                lset rows $row $k [expr {[lindex $rows $row $k] - $factor * [lindex $rows $column $k]}]
            }
        }
    }
    set result {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set value [lindex $rows $row 3]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set value [expr {$value - [lindex $rows $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$value / [lindex $rows $row $row]}]
    }
    return $result
}

# Radix-2 FFT in place
# Takes the real and imaginary parts as two lists and returns both.
proc model_measure::fft {real imaginary} {
    set length [llength $real]

    # bit-reversed order
    set j 0
    for {set i 0} {$i < $length - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$length >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # twiddle factors
    set pi [expr {acos(-1.0)}]
    set twiddle_real {}
    set twiddle_imaginary {}
    for {set k 0} {$k < $length / 2} {incr k} {
        lappend twiddle_real [expr {cos(2.0 * $pi * $k / $length)}]
        lappend twiddle_imaginary [expr {-sin(2.0 * $pi * $k / $length)}]
    }

    # butterflies
    for {set size 2} {$size <= $length} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set stride [expr {$length / $size}]
        for {set start 0} {$start < $length} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set wr [lindex $twiddle_real [expr {$k * $stride}]]
                set wi [lindex $twiddle_imaginary [expr {$k * $stride}]]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Magnitude spectrum in dBFS
# A sine of 128 codes amplitude reads 0 dBFS at its bin, with or without
# the window, because each bin is scaled by the window's own sum.
proc model_measure::spectrum {codes_seen {window none}} {
    variable full_scale_amplitude
    variable floor_db
    set length [llength $codes_seen]
    if {$length < 2 || ($length & ($length - 1)) != 0} {
        error "the FFT needs a record of a power of two samples, got $length"
    }

    # window
    set pi [expr {acos(-1.0)}]
    set weights {}
    for {set n 0} {$n < $length} {incr n} {
        switch -- $window {
            none {lappend weights 1.0}
            hann {lappend weights [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $length)}]}
            default {error "window '$window' is neither none nor hann"}
        }
    }
    set weight_sum [tcl::mathop::+ {*}$weights]

    # windowed record
    set real {}
    set index 0
    foreach value $codes_seen weight $weights {
        lappend real [expr {[number $value "sample $index"] * $weight}]
        incr index
    }
    lassign [fft $real [lrepeat $length 0.0]] real imaginary

    # one-sided amplitudes
    # Read a bin of zero magnitude at the floor, because the logarithm of
    # zero has no value.
    set result {}
    for {set k 0} {$k <= $length / 2} {incr k} {
        set scale [expr {($k == 0 || 2 * $k == $length) ? 1.0 : 2.0}]
        set amplitude [expr {$scale * hypot([lindex $real $k], [lindex $imaginary $k]) / $weight_sum}]
        if {$amplitude > 0.0} {
            lappend result [expr {max($floor_db, 20.0 * log10($amplitude / $full_scale_amplitude))}]
        } else {
            lappend result $floor_db
        }
    }
    return $result
}

# Trip error of the model in LSB
# Both levels are fractional codes, one count of count_mv each.
proc model_measure::trip_error_lsb {model_level circuit_level count_mv {lsb_mv 2.34375}} {
    set model_level [number $model_level "the model trip level"]
    set circuit_level [number $circuit_level "the circuit trip level"]
    set count_mv [number $count_mv "the count size"]
    set lsb_mv [number $lsb_mv "the LSB"]
    if {$count_mv <= 0.0 || $lsb_mv <= 0.0} {
        error "the count size ($count_mv mV) and the LSB ($lsb_mv mV) must be positive"
    }
    return [expr {($model_level - $circuit_level) * $count_mv / $lsb_mv}]
}

# Agreement of the model with the circuit
# A row whose delivered codes differ by more than one code counts at least
# that difference in LSB, so the worst figure fails as the codes do.
proc model_measure::agreement {rows count_mv {lsb_mv 2.34375}} {
    if {![llength $rows]} {
        error "no rows to compare the model with the circuit"
    }
    set worst_lsb -1.0
    set worst_input ""
    set worst_difference -1
    set failed 0
    set index 0
    foreach row $rows {
        if {[catch {dict size $row}]} {
            error "row $index is not a dictionary: '$row'"
        }
        foreach key {input model_level circuit_level model_code circuit_code} {
            if {![dict exists $row $key]} {
                error "row $index has no $key"
            }
        }
        set input [dict get $row input]
        number $input "the input of row $index"
        set model_code [code [dict get $row model_code] "the model code of row $index"]
        set circuit_code [code [dict get $row circuit_code] "the circuit code of row $index"]
        if {[catch {trip_error_lsb [dict get $row model_level] [dict get $row circuit_level] $count_mv $lsb_mv} error_lsb]} {
            error "row $index: $error_lsb"
        }

        # worst of the row
        set difference [expr {abs($model_code - $circuit_code)}]
        set figure [expr {abs($error_lsb)}]
        if {$difference > 1} {
            set failed 1
            set figure [expr {max($figure, $difference * $count_mv / $lsb_mv)}]
        }
        if {$figure > $worst_lsb} {
            set worst_lsb $figure
            set worst_input $input
        }
        if {$difference > $worst_difference} {
            set worst_difference $difference
        }
        incr index
    }
    return [dict create worst_lsb $worst_lsb worst_input $worst_input \
        worst_code_difference $worst_difference failed $failed]
}

# Fit the ramp of one count
# Samples are {time volts} pairs, with the time in ns after the reset
# release. A parabola is fitted and recast as the model's ramp: the start
# delay where it leaves the reset level, the chord slope over the count as
# the count size, and the bow of the parabola above its chord at mid-count.
proc model_measure::ramp_fit {samples reset_level {counts 256} {clock_ns 20.0}} {
    if {[llength $samples] < 4} {
        error "a ramp fit needs at least 4 samples, got [llength $samples]"
    }
    set reset_level [number $reset_level "the reset level"]
    set sums [lrepeat 5 0.0]
    set right {0.0 0.0 0.0}
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "ramp sample '$sample' is not a time and a level"
        }
        set t [number [lindex $sample 0] "a ramp sample time"]
        set v [number [lindex $sample 1] "a ramp sample level"]
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + pow($t, $k)}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset right $k [expr {[lindex $right $k] + $v * pow($t, $k)}]
        }
    }
    set matrix {}
    for {set row 0} {$row < 3} {incr row} {
        lappend matrix [lrange $sums $row [expr {$row + 2}]]
    }
    lassign [solve3 $matrix $right] a b c
    if {$b <= 0.0} {
        error "the ramp does not rise: slope $b V/ns"
    }

    # Find where the parabola leaves the reset level, by Newton steps.
    set start 0.0
    for {set step 0} {$step < 20} {incr step} {
        set start [expr {$start - ($a + $b * $start + $c * $start * $start - $reset_level)
                         / ($b + 2.0 * $c * $start)}]
    }
    set count_ns [expr {$counts * $clock_ns}]
    set slope_at_start [expr {$b + 2.0 * $c * $start}]
    set bow [expr {-$c * $count_ns * $count_ns / 4.0}]
    set chord [expr {$slope_at_start + $c * $count_ns}]
    set residual 0.0
    foreach sample $samples {
        lassign $sample t v
        set residual [expr {$residual + pow($v - ($a + $b * $t + $c * $t * $t), 2)}]
    }
    return [dict create start_delay_ns $start count_mv [expr {$chord * $clock_ns * 1000.0}] \
        bow_mv [expr {$bow * 1000.0}] residual_mv [expr {sqrt($residual / [llength $samples]) * 1000.0}]]
}

# Trip level of the circuit as a fractional code
# The count starts at the last clock edge before the reset release, and
# the latch sees the top plate a preamp lag late, so the code delivered is
# the ceiling of the level.
proc model_measure::circuit_level {t_release t_cross lag_ns {clock_ns 20.0} {first_edge_ns 10.05}} {
    set t_release [number $t_release "the reset release time"]
    set t_cross [number $t_cross "the threshold crossing time"]
    set lag_ns [number $lag_ns "the preamp lag"]
    if {$t_cross < $t_release} {
        error "the top plate crossed the threshold at $t_cross s, before the reset release at $t_release s"
    }
    set clock [expr {$clock_ns * 1e-9}]
    set first_edge [expr {$first_edge_ns * 1e-9}]
    set count_start [expr {$first_edge + floor(($t_release - $first_edge) / $clock) * $clock}]
    return [expr {($t_cross + $lag_ns * 1e-9 - $count_start) / $clock}]
}
