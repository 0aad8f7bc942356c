# Datasheet plots

set plots_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $plots_dir]]
source [file join $root model measure.tcl]
source [file join $root benches adc_measure.tcl]
source [file join $root tools files.tcl]

# conversion timing of the controller
set clock_ns 20.0
set frame_clocks 297

# The model bench releases pd at 100 ns and the top switch first opens at the
# clock edge of 1750 ns, so the first conversion of a ramp record holds the
# input set at the falling edge of 1740 ns.
set first_sample_ns 1740.0

# plot size
set width 800
set height 500

proc usage {} {
    puts stderr "usage: tclsh doc/plots/datasheet_plots.tcl transfer|dnl|spectrum|wakeup RUN_FOLDER OUTPUT.png ?--sweep LOW HIGH? ?--scratch FOLDER?"
    exit 2
}


# Run one gnuplot script
proc gnuplot {scratch name script output} {
    set path [file join $scratch $name.gp]
    files::write $path $script
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing (Debian package gnuplot-nox)"
    }
    exec gnuplot $path 2>@1
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    puts [format "plots: %s written, %.1f kB" $output [expr {[file size $output] / 1024.0}]]
}

# Common terminal and style lines
proc terminal {output} {
    global width height
    return "set terminal pngcairo size $width,$height font \"DejaVu Sans,10\"\nset output \"$output\"\nset grid lc rgb \"#dddddd\"\nset key top left box opaque\n"
}

proc corner_name {run} {
    return [file tail [file normalize $run]]
}

# Quiet-model trip levels of the single conversions
proc point_levels {run} {
    set levels [dict create]
    foreach line [split [string trim [files::read [file join $run model_points codes.txt]]] \n] {
        if {![regexp {^input=(\S+) code=(\d+) trip_level=(\S+) clocks=\d+$} $line -> input code level]} {
            error "unreadable model line '$line'"
        }
        dict set levels [format %.2f $input] $level
    }
    return $levels
}

# Transition levels from the code density
# The record is a linear ramp in two halves of equal length, one conversion
# a frame, so the input of conversion j is low + (j + offset) steps, and the
# transition into code k lies half a step before the first conversion that
# the cumulative density places at or above k.
proc transitions {run low high} {
    global clock_ns frame_clocks first_sample_ns
    set lower [model_measure::read_codes [file join $run model_density_low codes.txt]]
    set upper [model_measure::read_codes [file join $run model_density_high codes.txt]]
    if {[llength $lower] != [llength $upper]} {
        error "the two halves of the density record differ in length ([llength $lower] and [llength $upper])"
    }
    set codes [concat $lower $upper]
    set total [llength $codes]
    set step [expr {($high - $low) / $total}]
    set offset [expr {$first_sample_ns / ($frame_clocks * $clock_ns)}]
    set hits [model_measure::density $codes]

    set levels [dict create]
    set below 0
    for {set code 0} {$code < 256} {incr code} {
        if {$below > 0 && $below < $total} {
            dict set levels $code [expr {$low + ($below + $offset - 0.5) * $step}]
        }
        incr below [lindex $hits $code]
    }
    return [dict create levels $levels hits $hits total $total step $step codes $codes]
}

# Fractional code at an input, on the transfer through the transitions
# Code k spans its two transitions, with k at the middle, so a transition
# level reads as k - 0.5.
proc fractional_code {levels volts} {
    set keys [lsort -integer [dict keys $levels]]
    foreach k [lrange $keys 0 end-1] next [lrange $keys 1 end] {
        set here [dict get $levels $k]
        set there [dict get $levels $next]
        if {$volts >= $here && $volts < $there} {
            return [expr {$k - 0.5 + ($next - $k) * ($volts - $here) / ($there - $here)}]
        }
    }
    error "$volts V lies outside the transitions of the record"
}

# Transfer curve and INL
proc plot_transfer {run output scratch low high} {
    set low_input $adc_measure::low_input
    set high_input $adc_measure::high_input
    set lsb_mv [expr {$adc_measure::lsb_volts * 1000.0}]
    set record [transitions $run $low $high]
    set levels [dict get $record levels]
    puts [format "plots: transfer: %d conversions from %.4f to %.4f V, %d transitions" \
        [dict get $record total] $low $high [dict size $levels]]

    # Calibrate on the transfer at both ends of the input range.
    set low_code [fractional_code $levels $low_input]
    set high_code [fractional_code $levels $high_input]
    set volts_per_code [expr {($high_input - $low_input) / ($high_code - $low_code)}]
    puts [format "plots: transfer: calibration codes %.3f at %.2f V and %.3f at %.2f V, %.4f mV a code" \
        $low_code $low_input $high_code $high_input [expr {$volts_per_code * 1000.0}]]

    # Check the sweep against the quiet model's single conversions, which
    # give code = trip level + 0.5 at the middle of a code.
    set points [point_levels $run]
    foreach volts [list $low_input $high_input] code [list $low_code $high_code] {
        set key [format %.2f $volts]
        if {![dict exists $points $key]} {
            error "the model points hold no conversion of $key V"
        }
        set expected [expr {[dict get $points $key] + 0.5}]
        if {abs($code - $expected) > 1.0} {
            error [format "the record gives code %.2f at %s V but the single conversion %.2f, so the sweep %g to %g V does not fit this run; give --sweep" \
                $code $key $expected $low $high]
        }
    }

    # INL of every transition within the input range
    set inl_lines ""
    set worst 0.0
    set worst_code 0
    dict for {code level} $levels {
        if {$level < $low_input || $level > $high_input} {
            continue
        }
        set line_level [expr {$low_input + ($code - 0.5 - $low_code) * $volts_per_code}]
        set inl [expr {($level - $line_level) * 1000.0 / $lsb_mv}]
        append inl_lines [format "%d %.5f\n" $code $inl]
        if {abs($inl) > abs($worst)} {
            set worst $inl
            set worst_code $code
        }
    }
    puts [format "plots: transfer: INL %+.3f LSB at code %d" $worst $worst_code]

    # staircase of the transfer and the calibration line
    set stair_lines ""
    set keys [lsort -integer [dict keys $levels]]
    foreach code $keys {
        set level [dict get $levels $code]
        append stair_lines [format "%.6f %d\n%.6f %d\n" $level [expr {$code - 1}] $level $code]
    }
    files::write [file join $scratch transfer.dat] $stair_lines
    files::write [file join $scratch inl.dat] $inl_lines

    set corner [corner_name $run]
    set script [terminal $output]
    append script "set multiplot layout 2,1 title \"Transfer curve and INL after the two-point calibration at 0.25 and 0.85 V (model, $corner, code density)\"\n"
    append script "set xlabel \"input (V)\"\nset ylabel \"code\"\n"
    append script [format "set xrange \[%g:%g\]\nset yrange \[0:255\]\n" $low $high]
    append script [format "line(v) = %.6f + (v - %g) / %.8f\n" $low_code $low_input $volts_per_code]
    append script "plot \"[file join $scratch transfer.dat]\" with lines lw 1.5 lc rgb \"#1f4e9c\" title \"model code\", \\\n"
    append script "     line(x) with lines dt 2 lc rgb \"#c03020\" title \"calibration line\"\n"
    append script "set xlabel \"code\"\nset ylabel \"INL (LSB of 2.34 mV)\"\nset key top right\n"
    append script "set xrange \[0:255\]\nset yrange \[-1:1\]\n"
    append script [format "plot \"%s\" with lines lw 1.2 lc rgb \"#1f4e9c\" title \"INL, worst %+.3f LSB at code %d\"\n" \
        [file join $scratch inl.dat] $worst $worst_code]
    append script "unset multiplot\n"
    gnuplot $scratch transfer $script $output
}

# DNL from the code density, as the bench computes it
# Read one figure that the conversion bench printed for the run
proc run_figure {run name} {
    set text [files::read [file join $run command.log] "bench log"]
    if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        error "[file join $run command.log] has no figure $name"
    }
    return $value
}

proc plot_dnl {run output scratch} {
    set codes [concat [model_measure::read_codes [file join $run model_density_low codes.txt]] \
        [model_measure::read_codes [file join $run model_density_high codes.txt]]]
    set dnl [model_measure::dnl $codes 64 [run_figure $run model_count_mv]]
    set worst [dict get $dnl max]
    puts [format "plots: dnl: codes %d to %d, %.1f hits a code, DNL %.4f LSB at code %d" \
        [dict get $dnl first] [dict get $dnl last] [dict get $dnl mean_hits] $worst [dict get $dnl worst_code]]
    set lines ""
    foreach pair [dict get $dnl dnl] {
        append lines [format "%d %.5f\n" {*}$pair]
    }
    files::write [file join $scratch dnl.dat] $lines

    set corner [corner_name $run]
    set script [terminal $output]
    append script [format "set title \"DNL from the code density (model, %s): worst %.3f LSB at code %d, %.1f hits a code\"\n" \
        $corner $worst [dict get $dnl worst_code] [dict get $dnl mean_hits]]
    append script "set xlabel \"code\"\nset ylabel \"DNL (LSB of 2.34 mV)\"\n"
    append script "set xrange \[0:255\]\nset yrange \[-1:1\]\nset key top right\n"
    append script "plot \"[file join $scratch dnl.dat]\" with impulses lw 1.5 lc rgb \"#1f4e9c\" title \"DNL\", \\\n"
    append script "     0.5 with lines dt 2 lc rgb \"#c03020\" title \"stretch limit\", -0.5 with lines dt 2 lc rgb \"#c03020\" notitle\n"
    gnuplot $scratch dnl $script $output
}

proc plot_spectrum {run output scratch} {
    global clock_ns frame_clocks
    set codes [model_measure::read_codes [file join $run model_sine codes.txt]]
    set length [llength $codes]
    set spectrum [model_measure::spectrum $codes none]
    set cycles 1
    for {set k 2} {$k < [llength $spectrum]} {incr k} {
        if {[lindex $spectrum $k] > [lindex $spectrum $cycles]} {
            set cycles $k
        }
    }
    set sine [model_measure::sndr $codes $cycles]
    set rate_hz [expr {1e9 / ($frame_clocks * $clock_ns)}]
    set frequency [expr {$cycles * $rate_hz / $length}]
    puts [format "plots: spectrum: %d conversions, %d cycles (%.1f Hz), SNDR %.2f dB, signal %.2f dBFS" \
        $length $cycles $frequency [dict get $sine sndr_db] [lindex $spectrum $cycles]]

    set lines ""
    set k 0
    foreach level $spectrum {
        append lines [format "%.5f %.3f\n" [expr {$k * $rate_hz / $length / 1000.0}] $level]
        incr k
    }
    files::write [file join $scratch spectrum.dat] $lines

    set corner [corner_name $run]
    set script [terminal $output]
    append script [format "set title \"%.0f Hz sine, %d conversions at %.1f kS/s (model, %s): SNDR %.2f dB\"\n" \
        $frequency $length [expr {$rate_hz / 1000.0}] $corner [dict get $sine sndr_db]]
    append script "set xlabel \"frequency (kHz)\"\nset ylabel \"amplitude (dBFS)\"\n"
    append script [format "set xrange \[0:%g\]\nset yrange \[-120:0\]\nset key top right\n" [expr {$rate_hz / 2000.0}]]
    append script "plot \"[file join $scratch spectrum.dat]\" using 1:(-120):(0):(\$2 + 120) with vectors nohead lc rgb \"#1f4e9c\" title \"DFT of the codes, no window\"\n"
    gnuplot $scratch spectrum $script $output
}

# Charge at time t, interpolated in a running integral
# The index carries the search forward, because the times only rise.
proc charge_at {times charges t index_name} {
    upvar $index_name index
    while {$index < [llength $times] - 2 && [lindex $times [expr {$index + 1}]] < $t} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set q0 [lindex $charges $index]
    set q1 [lindex $charges [expr {$index + 1}]]
    return [expr {$q0 + ($q1 - $q0) * ($t - $t0) / ($t1 - $t0)}]
}

# Wake-up waveform of an extracted conversion
# The run's own deck of the 0.55 V conversion runs again in the scratch
# folder, with its saved vectors written out after the transient.
proc plot_wakeup {run output scratch} {
    set deck [file join $run convert_0.55 run.sp]
    set lines [split [files::read $deck] \n]
    set save_line [lsearch -inline -regexp $lines {^save\s}]
    foreach vector {v(pd) i(vvdda) v(xdut.ramp) v(valid)} {
        if {[lsearch -exact $save_line $vector] < 0} {
            error "$deck does not save $vector"
        }
    }
    set data [file join $scratch wakeup.txt]
    set tran [lsearch -regexp $lines {^tran\s}]
    if {$tran < 0} {
        error "$deck has no tran line"
    }
    set lines [linsert $lines [expr {$tran + 1}] "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data v(pd) i(vvdda) v(xdut.ramp) v(valid)"]
    set copy [file join $scratch wakeup.sp]
    files::write $copy [join $lines \n]
    # Take the kit's start-up file, held to one thread.
    set init [file join $scratch .spiceinit]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $init
    set handle [open $init a]
    puts $handle "set num_threads=1"
    close $handle
    file delete -force $data

    # Run one ngspice in the scratch folder.
    puts "plots: wakeup: running $copy"
    set ::env(PDK) ihp-sg13g2
    set log [file join $scratch wakeup.log]
    set started [clock milliseconds]
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b wakeup.sp -o $log 2>@1} message]
    cd $here
    if {$status || ![file isfile $data]} {
        error "the wake-up run failed (see $log): $message"
    }
    puts [format "plots: wakeup: ngspice took %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # first code and its timing
    set required {t_release t_count1 t_valid1}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend required bit1_$bit
    }
    set text [files::read $log]
    set figures [adc_measure::read_figures $text $required]
    if {![regexp -line {^\.param\s+vddd\s*=\s*(\S+)} [files::read [file join $run header.spice]] -> supply]} {
        error "[file join $run header.spice] gives no vddd"
    }
    set bits {}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend bits [dict get $figures bit1_$bit]
    }
    set code [adc_measure::code_from_bits $bits $supply]
    set release [dict get $figures t_release]
    set count_us [expr {([dict get $figures t_count1] - $release) * 1e6}]
    set valid_us [expr {([dict get $figures t_valid1] - $release) * 1e6}]
    puts [format "plots: wakeup: code %d, count starts %.3f us and valid %.3f us after pd falls" $code $count_us $valid_us]

    # Shift the time to the pd release.
    set rows ""
    set times {}
    set currents {}
    set handle [open $data]
    gets $handle header
    if {[llength $header] != 5} {
        close $handle
        error "$data has the header '$header', not five vectors"
    }
    while {[gets $handle row] >= 0} {
        if {[llength $row] != 5} continue
        lassign $row t pd current ramp valid
        append rows [format "%.5f %.4f %.5f %.4f\n" [expr {($t - $release) * 1e6}] $pd $ramp $valid]
        lappend times $t
        lappend currents $current
    }
    close $handle
    files::write [file join $scratch wakeup.dat] $rows

    # Average the supply current over each clock, from one rising edge to
    # the next, because the latch draws a spike at every edge.
    set charges [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        lappend charges [expr {[lindex $charges end] + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    set averages ""
    set peak 0.0
    set edge [expr {10.05e-9 + ceil(($release - 0.1e-6 - 10.05e-9) / 20e-9) * 20e-9}]
    set index 0
    set previous_charge [charge_at $times $charges $edge index]
    while {$edge + 20e-9 <= [lindex $times end]} {
        set charge [charge_at $times $charges [expr {$edge + 20e-9}] index]
        set mean [expr {-($charge - $previous_charge) / 20e-9 * 1e6}]
        append averages [format "%.5f %.3f\n%.5f %.3f\n" [expr {($edge - $release) * 1e6}] $mean \
            [expr {($edge + 20e-9 - $release) * 1e6}] $mean]
        set peak [expr {max($peak, $mean)}]
        set previous_charge $charge
        set edge [expr {$edge + 20e-9}]
    }
    files::write [file join $scratch current.dat] $averages
    puts [format "plots: wakeup: largest clock mean of the analog supply current %.1f uA" $peak]

    set corner [corner_name $run]
    set file [file join $scratch wakeup.dat]
    set script [terminal $output]
    append script [format "set multiplot layout 4,1 title \"Wake-up and first conversion of 0.55 V (extracted blocks, %s): code %d, valid %.2f us after pd falls\"\n" \
        $corner $code $valid_us]
    append script [format "set xrange \[-0.1:%g\]\nset key off\nset lmargin 12\nset rmargin 3\n" [expr {$valid_us + 0.2}]]
    append script [format "set arrow 1 from %g, graph 0 to %g, graph 1 nohead dt 3 lc rgb \"#888888\"\n" $count_us $count_us]
    append script [format "set arrow 2 from %g, graph 0 to %g, graph 1 nohead dt 3 lc rgb \"#888888\"\n" $valid_us $valid_us]
    append script [format "set label 1 \"hold-off: bias start, sampling\" at %g, 0.7 center\n" [expr {$count_us / 2.0}]]
    append script [format "set label 2 \"count\" at %g, 0.7 center\n" [expr {($count_us + $valid_us) / 2.0}]]
    append script "set tmargin 1\nset bmargin 0.5\nset format x \"\"\n"
    append script "set ylabel \"pd (V)\"\nset yrange \[-0.1:1.4\]\nset ytics 0.6\n"
    append script "plot \"$file\" using 1:2 with lines lc rgb \"#1f4e9c\"\n"
    append script "unset label 1\nunset label 2\n"
    append script [format "set ylabel \"i(vdda) (uA)\\nclock mean\"\nset yrange \[0:%g\]\nset ytics auto\n" [expr {ceil($peak / 25.0 + 1) * 25.0}]]
    append script "plot \"[file join $scratch current.dat]\" using 1:2 with lines lc rgb \"#c03020\"\n"
    append script "set ylabel \"ramp (V)\"\nset yrange \[0:1.25\]\nset ytics 0.25\n"
    append script "plot \"$file\" using 1:3 with lines lc rgb \"#1f4e9c\"\n"
    append script "set bmargin 3\nset format x \"%g\"\nset xlabel \"time after pd falls (us)\"\n"
    append script "set ylabel \"valid (V)\"\nset yrange \[-0.1:1.4\]\nset ytics 0.6\n"
    append script "plot \"$file\" using 1:4 with lines lc rgb \"#1f4e9c\"\n"
    append script "unset multiplot\n"
    gnuplot $scratch wakeup $script $output
}

# arguments
if {[llength $argv] < 3} {
    usage
}
lassign $argv plot run output
set options [lrange $argv 3 end]
# Take the bench's density sweep, 10 mV past both ends of the input range.
set low [expr {$adc_measure::low_input - 0.01}]
set high [expr {$adc_measure::high_input + 0.01}]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hipramp_plots]
while {[llength $options]} {
    set options [lassign $options option]
    switch -- $option {
        --sweep {set options [lassign $options low high]}
        --scratch {set options [lassign $options scratch]}
        default {usage}
    }
}
if {$plot ni {transfer dnl spectrum wakeup}} {
    usage
}
if {![string is double -strict $low] || ![string is double -strict $high] || $high <= $low} {
    puts stderr "plots: the sweep '$low' to '$high' is not two rising voltages"
    exit 2
}
if {![file isdirectory $run]} {
    puts stderr "plots: $run is not a run folder of the adc bench"
    exit 2
}
set output [file normalize $output]
set scratch [file normalize [file join $scratch $plot]]
file mkdir $scratch

if {[catch {
    switch -- $plot {
        transfer {plot_transfer $run $output $scratch $low $high}
        dnl {plot_dnl $run $output $scratch}
        spectrum {plot_spectrum $run $output $scratch}
        wakeup {plot_wakeup $run $output $scratch}
    }
} message]} {
    puts stderr "plots: $plot: $message"
    exit 1
}
