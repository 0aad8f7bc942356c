# Model measurement tests

source [file join [file dirname [info script]] .. model measure.tcl]

namespace eval model_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable pi [expr {acos(-1.0)}]
    variable lsb_per_count [expr {2.56 / 2.34375}]
}

# Quantise a ramp from low to high codes in steps
proc model_test::ramp {low high step} {
    set result {}
    set count [expr {int(round(($high - $low) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {max(0, min(255, int(floor($low + $i * $step))))}]
    }
    return $result
}

# Build a ramp record from hits per code
# Every code from 1 to 254 gets 100 hits unless listed, and the end codes
# collect 1000 hits of overrange.
proc model_test::ramp_hits {listed} {
    set result {}
    for {set code 0} {$code <= 255} {incr code} {
        if {[dict exists $listed $code]} {
            set hits [dict get $listed $code]
        } elseif {$code == 0 || $code == 255} {
            set hits 1000
        } else {
            set hits 100
        }
        lappend result {*}[lrepeat $hits $code]
    }
    return $result
}

# Sample a coherent sine with an added error
proc model_test::sine {length cycles offset amplitude {phase 0.0} {errors {}}} {
    variable pi
    set result {}
    for {set n 0} {$n < $length} {incr n} {
        set value [expr {$offset + $amplitude * sin(2.0 * $pi * $cycles * $n / $length + $phase)}]
        if {[llength $errors]} {
            set value [expr {$value + [lindex $errors $n]}]
        }
        lappend result $value
    }
    return $result
}

# Round a record to codes
proc model_test::quantise {values} {
    lmap value $values {expr {max(0, min(255, int(floor($value + 0.5))))}}
}

# Draw a uniform error of one code peak to peak
proc model_test::pseudo_random {length} {
    set state 12345
    set result {}
    for {set n 0} {$n < $length} {incr n} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend result [expr {$state / 2147483648.0 - 0.5}]
    }
    return $result
}

# Build one agreement row
proc model_test::row {input model_level circuit_level model_code circuit_code} {
    dict create input $input model_level $model_level circuit_level $circuit_level \
        model_code $model_code circuit_code $circuit_code
}

# Look up the DNL of one code
proc model_test::dnl_at {result code} {
    foreach pair [dict get $result dnl] {
        if {[lindex $pair 0] == $code} {
            return [lindex $pair 1]
        }
    }
    error "code $code has no DNL"
}

# codes file
case "model: codes file read, blank lines at the end" {
    set codes [model_measure::read_codes [file join $model_test::cases model_codes_good.txt]]
    assert_equal $codes {0 17 255 128 3} "codes"
}

case "model: missing, empty and garbled codes files fail" {
    foreach {name pattern} {
        model_codes_missing.txt "*model_codes_missing.txt*missing*"
        model_codes_empty.txt "*model_codes_empty.txt:1:*"
        model_codes_letter.txt "*model_codes_letter.txt:3:*not a code*12x*"
        model_codes_high.txt "*model_codes_high.txt:2:*out of range*300*"
        model_codes_negative.txt "*model_codes_negative.txt:4:*not a code*-1*"
        model_codes_gap.txt "*model_codes_gap.txt:3:*blank line*"
    } {
        set path [file join $model_test::cases $name]
        assert_error {model_measure::read_codes $path} $pattern
        catch {model_measure::read_codes $path} message
        puts -nonewline "($message) "
    }
}

case "model: density counts every code" {
    set hits [model_measure::density {0 5 5 255 5 17}]
    assert_equal [llength $hits] 256 "length"
    assert_equal [lindex $hits 0] 1 "code 0"
    assert_equal [lindex $hits 5] 3 "code 5"
    assert_equal [lindex $hits 17] 1 "code 17"
    assert_equal [lindex $hits 255] 1 "code 255"
    assert_equal [tcl::mathop::+ {*}$hits] 6 "total"
    assert_error {model_measure::density {4 256}} "*out of range*"
    assert_error {model_measure::density {4 4.5}} "*not a code*"
}

# DNL
# A ramp from -4 to 260 codes in steps of 1/128 code puts exactly 128 hits
# in every code from 1 to 254.
case "model: dnl of an ideal ramp, known answer" {
    set result [model_measure::dnl [model_test::ramp -4.0 260.0 [expr {1.0 / 128}]]]
    assert_near [dict get $result max] 0.0 1e-9 "largest DNL"
    assert_near [dict get $result mean_hits] 128.0 1e-9 "mean hits"
    assert_equal [dict get $result first] 1 "first code"
    assert_equal [dict get $result last] 254 "last code"
    assert_equal [llength [dict get $result dnl]] 254 "codes"
}

# Code 100 has 150 hits and code 101 has 50, so the mean stays 100.
case "model: dnl of a wide and a narrow code, known answer" {
    set result [model_measure::dnl [model_test::ramp_hits {100 150 101 50}]]
    assert_near [dict get $result mean_hits] 100.0 1e-9 "mean hits"
    assert_near [model_test::dnl_at $result 100] 0.5 1e-9 "code 100"
    assert_near [model_test::dnl_at $result 101] -0.5 1e-9 "code 101"
    assert_near [model_test::dnl_at $result 99] 0.0 1e-9 "code 99"
    assert_near [dict get $result max] 0.5 1e-9 "largest DNL"
    assert_equal [dict get $result worst_code] 100 "worst code"
}

case "model: dnl in LSB from the code width, known answer" {
    set result [model_measure::dnl [model_test::ramp_hits {100 150 101 50}] 64 2.56]
    assert_near [model_test::dnl_at $result 100] [expr {0.5 * 2.56 / 2.34375}] 1e-9 "DNL at code 100"
    assert_near [model_test::dnl_at $result 101] [expr {-0.5 * 2.56 / 2.34375}] 1e-9 "DNL at code 101"
    assert_near [dict get $result max] 0.546133 1e-6 "worst"
    assert_error {model_measure::dnl [model_test::ramp_hits {100 150}] 64 0} "*code width must be above 0*"
    assert_error {model_measure::dnl [model_test::ramp_hits {100 150}] 64 wide} "*not a number*"
}

case "model: dnl of a missing code is -1" {
    set result [model_measure::dnl [model_test::ramp_hits {127 200 128 0}]]
    assert_near [model_test::dnl_at $result 128] -1.0 1e-9 "missing code"
    assert_near [model_test::dnl_at $result 127] 1.0 1e-9 "code below"
    assert_near [dict get $result max] 1.0 1e-9 "largest DNL"
}

case "model: dnl worst in any order" {
    set result [model_measure::dnl [model_test::ramp_hits {60 170 200 50 201 80}]]
    assert_near [dict get $result max] 0.7 1e-9 "positive worst first"
    assert_equal [dict get $result worst_code] 60 "positive worst first, code"
    set result [model_measure::dnl [model_test::ramp_hits {60 80 61 50 200 170}]]
    assert_near [dict get $result max] 0.7 1e-9 "positive worst last"
    assert_equal [dict get $result worst_code] 200 "positive worst last, code"
    set result [model_measure::dnl [model_test::ramp_hits {60 10 200 160 201 130}]]
    assert_near [dict get $result max] 0.9 1e-9 "negative worst first"
    assert_equal [dict get $result worst_code] 60 "negative worst first, code"
    set result [model_measure::dnl [model_test::ramp_hits {60 130 61 160 200 10}]]
    assert_near [dict get $result max] 0.9 1e-9 "negative worst last"
    assert_equal [dict get $result worst_code] 200 "negative worst last, code"
}

case "model: dnl refuses too few hits or codes" {
    assert_error {model_measure::dnl [model_test::ramp -4.0 260.0 0.1]} "*below the least*"
    assert_error {model_measure::dnl [model_test::ramp -4.0 260.0 0.1] 11} "*below the least*"
    assert_error {model_measure::dnl {0 0 0 255 255 255}} "*at least 3*"
    assert_error {model_measure::dnl {}} "*at least 3*"
    assert_error {model_measure::dnl {0 1 2 x}} "*not a code*"
}

# SNDR
# An ideal 8-bit quantiser on a sine of 127.5 codes leaves a uniform error
# of 1/12 code squared: 10 log10(127.5^2 / 2 * 12) = 49.89 dB.
case "model: sndr of an ideal 8-bit sine, known answer" {
    set record [model_test::quantise [model_test::sine 4096 23 127.5 127.5]]
    set result [model_measure::sndr $record 23]
    assert_near [dict get $result sndr_db] 49.9 0.3 "SNDR"
    assert_near [dict get $result amplitude] 127.5 0.05 "amplitude"
    assert_near [dict get $result offset] 127.5 0.05 "offset"
    assert_near [dict get $result enob] 8.0 0.05 "ENOB"
}

# A square wave of 0.5 code with a period of 8 samples has no part at DC or
# at 23 cycles, so the residual is that wave: 10 log10(100^2 / 2 / 0.25)
# = 43.010 dB.
case "model: sndr with a square-wave error, known answer" {
    set errors {}
    for {set n 0} {$n < 4096} {incr n} {
        lappend errors [expr {$n % 8 < 4 ? 0.5 : -0.5}]
    }
    set result [model_measure::sndr [model_test::sine 4096 23 128.0 100.0 0.7 $errors] 23]
    assert_near [dict get $result sndr_db] 43.0103 0.1 "SNDR"
    assert_near [dict get $result amplitude] 100.0 1e-6 "amplitude"
    assert_near [dict get $result offset] 128.0 1e-6 "offset"
    assert_near [dict get $result enob] [expr {(43.0103 - 1.76) / 6.02}] 0.02 "ENOB"
}

# The expected SNDR takes the error's own rms about its mean.
case "model: sndr with a pseudo-random error, known answer" {
    set errors [model_test::pseudo_random 4096]
    set mean [expr {[tcl::mathop::+ {*}$errors] / 4096.0}]
    set power 0.0
    foreach value $errors {
        set power [expr {$power + ($value - $mean) ** 2}]
    }
    set power [expr {$power / 4096.0}]
    set expected [expr {10.0 * log10(100.0 ** 2 / 2.0 / $power)}]
    puts -nonewline [format "(error rms %.4f code, %.3f dB) " [expr {sqrt($power)}] $expected]
    set result [model_measure::sndr [model_test::sine 4096 23 128.0 100.0 0.0 $errors] 23]
    assert_near [dict get $result sndr_db] $expected 0.1 "SNDR"
}

case "model: sndr refuses a bad record" {
    set record [model_test::quantise [model_test::sine 4096 23 128.0 100.0]]
    assert_error {model_measure::sndr $record 24} "*not coherent*"
    assert_error {model_measure::sndr $record 2048} "*cycles*"
    assert_error {model_measure::sndr $record 0} "*cycles*"
    assert_error {model_measure::sndr $record 23.5} "*cycles*"
    assert_error {model_measure::sndr [lrange $record 0 62] 23} "*64 samples*"
    assert_error {model_measure::sndr [lreplace $record 7 7 12x] 23} "*sample 7*not a number*"
    assert_error {model_measure::sndr [lreplace $record 7 7 256] 23} "*sample 7*outside*"
    assert_error {model_measure::sndr [model_test::sine 4096 23 128.0 100.0] 23} "*residual*zero*"
}

# Find the highest bin above the DC
# The Hann window spreads the DC into bin 1, so the search starts at bin 2.
proc model_test::peak_bin {levels} {
    set peak 2
    for {set k 3} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] > [lindex $levels $peak]} {
            set peak $k
        }
    }
    return $peak
}

# spectrum
# A sine of 100 codes reads 20 log10(100/128) = -2.144 dBFS.
case "model: spectrum peak of a coherent sine, known answer" {
    set record [model_test::sine 4096 23 128.0 100.0 0.3]
    foreach window {none hann} {
        set levels [model_measure::spectrum $record $window]
        assert_equal [llength $levels] 2049 "$window bins"
        assert_equal [model_test::peak_bin $levels] 23 "$window peak bin"
        assert_near [lindex $levels 23] -2.144 0.1 "$window peak"
        assert_near [lindex $levels 0] 0.0 0.1 "$window DC"
    }
}

# A second tone of 10 codes at bin 100 reads -22.144 dBFS.
case "model: spectrum of two tones, known answer" {
    set second [model_test::sine 1024 100 0.0 10.0]
    set record [model_test::sine 1024 23 128.0 100.0 0.0 $second]
    set levels [model_measure::spectrum $record]
    assert_near [lindex $levels 23] -2.144 0.1 "first tone"
    assert_near [lindex $levels 100] -22.144 0.1 "second tone"
    if {[lindex $levels 512] > -150.0} {
        error "bin 512 holds no tone but reads [lindex $levels 512] dBFS"
    }
}

case "model: spectrum refuses a bad record" {
    assert_error {model_measure::spectrum [lrepeat 1000 128]} "*power of two*"
    assert_error {model_measure::spectrum {}} "*power of two*"
    assert_error {model_measure::spectrum [lrepeat 64 128] kaiser} "*window*"
    assert_error {model_measure::spectrum [lreplace [lrepeat 64 128] 3 3 x]} "*not a number*"
}

# trip error
# Half a code of 2.56 mV against 600/256 mV is 0.546 LSB.
case "model: trip error, known answer in both signs" {
    assert_near [model_measure::trip_error_lsb 100.5 100.0 2.56] 0.546133 1e-4 "model high"
    assert_near [model_measure::trip_error_lsb 100.0 100.5 2.56] -0.546133 1e-4 "model low"
    assert_near [model_measure::trip_error_lsb 100.5 100.0 2.56 2.56] 0.5 1e-9 "LSB of one count"
}

case "model: trip error refuses bad input" {
    assert_error {model_measure::trip_error_lsb 100.5x 100.0 2.56} "*not a number*"
    assert_error {model_measure::trip_error_lsb 100.5 {} 2.56} "*not a number*"
    assert_error {model_measure::trip_error_lsb 100.5 100.0 0} "*positive*"
    assert_error {model_measure::trip_error_lsb 100.5 100.0 -2.56} "*positive*"
    assert_error {model_measure::trip_error_lsb 100.5 100.0 nan} "*not a number*"
}

# agreement
# Trip errors of 0.9, -0.3 and 0.1 code are 0.983, 0.328 and 0.109 LSB.
case "model: agreement worst trip error in any order" {
    set rows [list \
        [model_test::row 0.35 40.9 40.0 41 40] \
        [model_test::row 0.55 120.0 120.3 120 120] \
        [model_test::row 0.75 200.1 200.0 200 200]]
    set expected [expr {0.9 * $model_test::lsb_per_count}]
    set result [model_measure::agreement $rows 2.56]
    assert_near [dict get $result worst_lsb] $expected 1e-6 "worst first"
    assert_equal [dict get $result worst_input] 0.35 "worst first, input"
    set result [model_measure::agreement [lreverse $rows] 2.56]
    assert_near [dict get $result worst_lsb] $expected 1e-6 "worst last"
    assert_equal [dict get $result worst_input] 0.35 "worst last, input"
    assert_equal [dict get $result failed] 0 "failed"

    set rows [list \
        [model_test::row 0.35 40.0 40.9 40 41] \
        [model_test::row 0.55 120.3 120.0 120 120]]
    set result [model_measure::agreement $rows 2.56]
    assert_near [dict get $result worst_lsb] $expected 1e-6 "negative worst first"
    assert_equal [dict get $result worst_input] 0.35 "negative worst first, input"
    set result [model_measure::agreement [lreverse $rows] 2.56]
    assert_near [dict get $result worst_lsb] $expected 1e-6 "negative worst last"
    assert_equal [dict get $result worst_input] 0.35 "negative worst last, input"
}

case "model: agreement worst code difference in any order" {
    set rows [list \
        [model_test::row 0.35 40.4 40.3 39 40] \
        [model_test::row 0.55 120.0 120.0 120 120]]
    assert_equal [dict get [model_measure::agreement $rows 2.56] worst_code_difference] 1 "worst first"
    assert_equal [dict get [model_measure::agreement [lreverse $rows] 2.56] worst_code_difference] 1 "worst last"
    assert_equal [dict get [model_measure::agreement $rows 2.56] failed] 0 "one code apart"

    set rows [list \
        [model_test::row 0.35 40.4 40.3 43 40] \
        [model_test::row 0.55 120.0 120.0 121 120]]
    assert_equal [dict get [model_measure::agreement $rows 2.56] worst_code_difference] 3 "three codes first"
    assert_equal [dict get [model_measure::agreement [lreverse $rows] 2.56] worst_code_difference] 3 "three codes last"
}

# Codes 2 apart count at least 2 * 2.56 / 2.34375 = 2.185 LSB, above a
# trip error of 0.983 LSB in another row.
case "model: agreement fails codes two apart" {
    set floor [expr {2 * $model_test::lsb_per_count}]
    foreach {model_code circuit_code} {102 100 98 100} {
        set rows [list \
            [model_test::row 0.35 40.9 40.0 41 40] \
            [model_test::row 0.55 100.4 100.3 $model_code $circuit_code]]
        foreach order [list $rows [lreverse $rows]] {
            set result [model_measure::agreement $order 2.56]
            assert_equal [dict get $result failed] 1 "failed at $model_code"
            assert_equal [dict get $result worst_code_difference] 2 "code difference at $model_code"
            if {[dict get $result worst_lsb] < $floor - 1e-9} {
                error "worst_lsb = [dict get $result worst_lsb], below two codes ($floor LSB)"
            }
            assert_equal [dict get $result worst_input] 0.55 "worst input at $model_code"
        }
    }
}

case "model: agreement refuses bad rows" {
    set good [model_test::row 0.35 40.4 40.3 40 40]
    assert_error {model_measure::agreement {} 2.56} "*no rows*"
    assert_error {model_measure::agreement [list $good [dict remove $good circuit_code]] 2.56} "*row 1*circuit_code*"
    assert_error {model_measure::agreement [list [dict set good model_level 40.4x]] 2.56} "*row 0*not a number*"
    set good [model_test::row 0.35 40.4 40.3 40 40]
    assert_error {model_measure::agreement [list [dict set good model_code x]] 2.56} "*row 0*not a code*"
    set good [model_test::row 0.35 40.4 40.3 40 40]
    assert_error {model_measure::agreement [list [dict set good input {}]] 2.56} "*input*not a number*"
    set good [model_test::row 0.35 40.4 40.3 40 40]
    assert_error {model_measure::agreement [list $good] 0} "*positive*"
    assert_error {model_measure::agreement {odd} 2.56} "*not a dictionary*"
}

# Ramp of the model's own form, sampled every 8 clocks
proc model_ramp_samples {start_ns count_mv bow_mv} {
    set count_ns 5120.0
    set samples {}
    for {set k 8} {$k <= 256} {incr k 8} {
        set tau [expr {$k * 20.0 - $start_ns}]
        lappend samples [list [expr {$k * 20.0}] \
            [expr {0.224 + $count_mv * 1e-3 / 20.0 * $tau + 4.0 * $bow_mv * 1e-3 * $tau * ($count_ns - $tau) / ($count_ns * $count_ns)}]]
    }
    return $samples
}

case "model: ramp fit known answer" {
    set fit [model_measure::ramp_fit [model_ramp_samples 13.5 2.56 0.2] 0.224]
    assert_near [dict get $fit start_delay_ns] 13.5 1e-6 "start delay"
    assert_near [dict get $fit count_mv] 2.56 1e-9 "count size"
    assert_near [dict get $fit bow_mv] 0.2 1e-9 "bow"
}

case "model: ramp fit keeps the sign of the bow" {
    set fit [model_measure::ramp_fit [model_ramp_samples 3.0 2.70 -0.35] 0.224]
    assert_near [dict get $fit bow_mv] -0.35 1e-9 "bow"
    assert_near [dict get $fit count_mv] 2.70 1e-9 "count size"
}

case "model: ramp fit refuses a falling or garbled ramp" {
    assert_error {model_measure::ramp_fit {{0 0.5} {20 0.49} {40 0.48} {60 0.47}} 0.224} "*does not rise*"
    assert_error {model_measure::ramp_fit {{0 0.5} {20 0.49}} 0.224} "*at least 4 samples*"
    assert_error {model_measure::ramp_fit {{0 0.5} {20 x} {40 0.48} {60 0.47}} 0.224} "*not a number*"
}

# A release 1.1 ns after edge 96 (1930.05 ns) and a crossing at 2126.532 ns,
# read from the tt conversion of 0.25 V, with the preamp lag of 8.266 ns
case "model: circuit trip level, known answer" {
    assert_near [model_measure::circuit_level 1.932209e-06 2.126532e-06 8.266] 10.2374 1e-4 "level"
    assert_near [model_measure::circuit_level 1.932209e-06 2.126532e-06 0] 9.8241 1e-4 "level without the lag"
}

case "model: circuit trip level counts from the edge before the release" {
    # A release 1 ns before edge 97 still counts from edge 96.
    assert_near [model_measure::circuit_level 1.94905e-06 2.13005e-06 0] 10.0 1e-9 "release before an edge"
    # A release just after edge 97 counts from edge 97.
    assert_near [model_measure::circuit_level 1.9502e-06 2.13005e-06 0] 9.0 1e-9 "release after an edge"
}

case "model: circuit trip level refuses a crossing before the release or garbled times" {
    assert_error {model_measure::circuit_level 2.0e-06 1.9e-06 8} "*before the reset release*"
    assert_error {model_measure::circuit_level x 1.9e-06 8} "*not a number*"
    assert_error {model_measure::circuit_level 1.9e-06 2.0e-06 nan} "*not a number*"
}
