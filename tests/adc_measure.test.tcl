# Conversion measurement tests

source [file join [file dirname [info script]] .. benches adc_measure.tcl]

# Codes 10 and 240 at 0.25 and 0.85 V give 0.6/230 V a code.
# Code 48 then reads 0.25 + 38 * 0.6/230 = 0.349130 V, which is
# 0.000870 V or 0.3710 LSB below 0.35 V.
case "adc: calibrated error, known answer" {
    set line [adc_measure::calibration 10 240]
    assert_near [dict get $line volts_per_code] [expr {0.6 / 230}] 1e-12 "volts per code"
    assert_near [adc_measure::error_lsb $line 48 0.35] -0.37101 2e-4 "error at 0.35 V"
}

case "adc: error sign follows the code" {
    set line [adc_measure::calibration 10 240]
    assert_near [adc_measure::error_lsb $line 49 0.35] 0.74203 2e-4 "one code high"
    assert_near [adc_measure::error_lsb $line 240 0.85] 0.0 1e-9 "calibration point"
}

case "adc: calibration refuses codes that do not rise" {
    assert_error {adc_measure::calibration 200 40} "*do not rise*"
    assert_error {adc_measure::calibration 10 10} "*do not rise*"
    assert_error {adc_measure::calibration x 40} "*not a code*"
    assert_error {adc_measure::calibration 10 300} "*not a code*"
}

case "adc: worst magnitude in any order" {
    assert_near [adc_measure::worst_magnitude {0.2 -1.5 0.7}] 1.5 1e-12 "negative in the middle"
    assert_near [adc_measure::worst_magnitude {-1.5 0.2 0.7}] 1.5 1e-12 "negative first"
    assert_near [adc_measure::worst_magnitude {0.7 0.2 -1.5}] 1.5 1e-12 "negative last"
    assert_near [adc_measure::worst_magnitude {1.2 -0.3}] 1.2 1e-12 "positive first"
    assert_near [adc_measure::worst_magnitude {-0.3 1.2}] 1.2 1e-12 "positive last"
}

case "adc: worst magnitude refuses bad input" {
    assert_error {adc_measure::worst_magnitude {}} "*no values*"
    assert_error {adc_measure::worst_magnitude {0.1 nan?}} "*not a number*"
}

# Code 0 reads 0.25 - 10 * 0.6/230 = 0.223913 V, 11.130 LSB below 0.25 V.
case "adc: raw offset, known answer" {
    set line [adc_measure::calibration 10 240]
    assert_near [adc_measure::raw_offset_lsb $line] -11.1304 2e-3 "raw offset"
}

# A count of 2.60 mV against 0.6/256 V is 10.933% high.
case "adc: raw gain error, known answer" {
    assert_near [adc_measure::raw_gain_error_pct 2.60] 10.9333 2e-3 "gain error"
    assert_near [adc_measure::raw_gain_error_pct 2.0] -14.6667 2e-3 "low count"
}

# 0.6 V in 4.6875 us at 20 ns a count is 2.56 mV a count.
case "adc: count size, known answer and swapped edges" {
    assert_near [adc_measure::count_mv 1e-6 5.6875e-6] 2.56 1e-9 "count size"
    assert_error {adc_measure::count_mv 5.6875e-6 1e-6} "*not after*"
}

# 2.50 mV at the corner against 2.60 mV at the trim conditions is 3.846% low,
# and the same two the other way round are 4.000% high.
case "adc: count drift, known answer in both orders" {
    assert_near [adc_measure::drift_pct 2.50 2.60] -3.84615 2e-4 "lower at the corner"
    assert_near [adc_measure::drift_pct 2.60 2.50] 4.0 2e-4 "higher at the corner"
}

case "adc: count drift refuses a missing or garbled count" {
    assert_error {adc_measure::drift_pct 2.5 0} "*positive number*"
    assert_error {adc_measure::drift_pct {} 2.6} "*positive number*"
    assert_error {adc_measure::drift_pct 2.5 2.6x} "*positive number*"
}

case "adc: code from bit voltages" {
    assert_equal [adc_measure::code_from_bits {0 1.2 0 0 0 0 0 1.19} 1.2] 65 "code"
    assert_equal [adc_measure::code_from_bits {1.2 0 0 0 0 0 0 0} 1.2] 128 "most significant bit first"
    assert_error {adc_measure::code_from_bits {0 0.6 0 0 0 0 0 0} 1.2} "*neither low nor high*"
    assert_error {adc_measure::code_from_bits {0 0 0} 1.2} "*8 bit*"
}

case "adc: figures read from a good log" {
    set text [read [set handle [open [file join [file dirname [info script]] cases conversion_good.log]]]]
    close $handle
    set figures [adc_measure::read_figures $text {t_release t_valid i_avg}]
    assert_near [dict get $figures t_valid] 7.08e-06 1e-12 "t_valid"
    assert_near [dict get $figures i_avg] -5.5e-05 1e-12 "i_avg"
}

case "adc: missing, empty and garbled logs fail" {
    set here [file join [file dirname [info script]] cases]
    foreach name {conversion_missing.log conversion_empty.log conversion_garbled.log conversion_truncated.log} {
        set handle [open [file join $here $name]]
        set text [read $handle]
        close $handle
        if {![catch {adc_measure::read_figures $text {t_release t_valid i_avg}} message]} {
            error "$name was read as a result"
        }
        puts -nonewline "($name: $message) "
    }
}

# 36 units at 1.28 mV need 72 units for 2.56 mV, so trim 56.
case "adc: trim prediction, known answer" {
    assert_equal [adc_measure::predict_trim 20 1.28 2.56] 56 "half the count size"
    assert_equal [adc_measure::predict_trim 20 2.5819 2.56] 20 "count just above the target"
    assert_equal [adc_measure::predict_trim 19 2.5104 2.56] 20 "count just below the target"
    assert_equal [adc_measure::predict_trim 40 0.5 2.56] 63 "clipped at the top code"
}

case "adc: trim prediction refuses bad input" {
    assert_error {adc_measure::predict_trim 64 2.5 2.56} "*not a code*"
    assert_error {adc_measure::predict_trim 20 0 2.56} "*positive number*"
    assert_error {adc_measure::predict_trim 20 2.5x 2.56} "*positive number*"
}

case "adc: trim choice in any order" {
    assert_equal [adc_measure::choose_trim {19 2.5104 20 2.5819} 2.56] {chosen 20} "rising order"
    assert_equal [adc_measure::choose_trim {20 2.5819 19 2.5104} 2.56] {chosen 20} "falling order"
    assert_equal [adc_measure::choose_trim {21 2.6538 19 2.5104 20 2.5819} 2.56] {chosen 20} "three codes"
}

case "adc: trim choice asks for the codes it lacks" {
    assert_equal [adc_measure::choose_trim {20 2.5819} 2.56] {measure {18 19}} "target reached"
    assert_equal [adc_measure::choose_trim {20 2.50} 2.56] {measure {21 22}} "target missed"
    assert_equal [adc_measure::choose_trim {63 2.0} 2.56] {chosen 63} "top code"
    assert_equal [adc_measure::choose_trim {0 2.7} 2.56] {chosen 0} "bottom code"
}

case "adc: trim choice refuses bad input" {
    assert_error {adc_measure::choose_trim {} 2.56} "*no count sizes*"
    assert_error {adc_measure::choose_trim {20 x} 2.56} "*not a positive number*"
    assert_error {adc_measure::choose_trim {70 2.5} 2.56} "*not a code*"
}

# A top plate rising 2 mV in 20 ns crosses -0.5 mV at 100 ns and +0.5 mV at
# 105 ns, so it crosses 0.08 mV at 102.9 ns.
case "adc: threshold crossing inside the bracket, known answer" {
    assert_near [adc_measure::crossing_at 100e-9 105e-9 0.5 0.08] 102.9e-9 1e-15 "crossing at 0.08 mV"
    assert_near [adc_measure::crossing_at 100e-9 105e-9 0.5 -0.5] 100e-9 1e-15 "lower end"
    assert_near [adc_measure::crossing_at 100e-9 105e-9 0.5 0.5] 105e-9 1e-15 "upper end"
}

case "adc: threshold crossing refuses swapped or garbled input" {
    assert_error {adc_measure::crossing_at 105e-9 100e-9 0.5 0.08} "*before*"
    assert_error {adc_measure::crossing_at 100e-9 105e-9 0.5 0.7} "*outside the crossing bracket*"
    assert_error {adc_measure::crossing_at 100e-9 x 0.5 0.08} "*not a number*"
    assert_error {adc_measure::crossing_at 100e-9 105e-9 0 0.0} "*must be positive*"
}
