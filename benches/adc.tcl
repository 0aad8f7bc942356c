# hipramp conversion bench

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname $bench_dir]
source [file join $bench_dir adc_measure.tcl]
source [file join $bench_dir adc_model.tcl]
source [file join $root model measure.tcl]
source [file join $root tools files.tcl]
source [file join $root tools decks.tcl]

# environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "adc: $name is not set; run this bench through signoff"
        exit 2
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set work $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set vddd [expr {[info exists ::env(SIGNOFF_VDDD)] ? $::env(SIGNOFF_VDDD) : $vdd}]
# A mismatch sample judges only its codes, so it runs neither the model nor
# its characterisation decks.
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
set controller [file join $root build hipramp_ctrl.vvp]
if {![file exists $controller]} {
    puts stderr "adc: $controller is missing; run make first"
    exit 2
}

# options
set workers 1
set window 0
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    if {$option eq "--window"} {
        set window 1
    } elseif {$option eq "--workers" && [llength $arguments]
              && [string is integer -strict [lindex $arguments 0]] && [lindex $arguments 0] >= 1} {
        set arguments [lassign $arguments workers]
    } else {
        puts stderr "adc: usage: tclsh benches/adc.tcl ?--workers N? ?--window?"
        exit 2
    }
}
set decks::workers $workers
if {[auto_execok /usr/bin/time] eq ""} {
    puts stderr "adc: /usr/bin/time is missing (Debian package time); it gives each run's CPU time"
    exit 2
}

# inputs
# Every input converts from power-down in its own run. The 0.75 V run
# converts twice, so the reset of a ramp that ran its whole frame, the
# repeated sample and the large kick of a high input at the ramp gate are in
# the errors together. The window bench (--window) runs the trim search and
# then 0.86 V alone, which shows the trip count at the top of the window.
set first_inputs {0.25 0.85 0.35 0.55 0.75}
set repeat_inputs {0.75}
set error_inputs {0.25 0.85 0.35 0.55 0.75}
if {$window} {
    set first_inputs {0.86}
    set repeat_inputs {}
}
# A mismatch sample converts each input once. The repeated conversion checks
# the frame's sequence, which the three corners cover, and as the longest deck
# it set the span of every run while eighteen ngspice shared eight cores.
if {$sample} {
    set repeat_inputs {}
}
set with_model [expr {!$sample && !$window}]
if {[info exists ::env(HIPRAMP_INPUTS)]} {
    set first_inputs $::env(HIPRAMP_INPUTS)
    set repeat_inputs {}
}
if {[info exists ::env(HIPRAMP_REPEAT)]} {
    set repeat_inputs $::env(HIPRAMP_REPEAT)
}

# trim window and test conditions
set count_window_low 2.56
set count_window_high 2.70
set trim_temp 27
set trim_vdd 1.2
set design_trim 20
set clock_period 20e-9
set crossing_bracket_mv 0.5
set release_time 200e-9

# Write a header at the trim conditions
# Trim is static, so the code is chosen once at the test temperature and
# supply for this process and mismatch sample, then held at the corner.
proc trim_header {header path temp supply} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    set changed 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.temp\s} $line]} {
            set line ".temp $temp"
            incr changed
        } elseif {[regexp {^\.param\s+(vdd|vddd)\s*=} $line -> name]} {
            set line ".param $name=$supply"
            incr changed
        }
        lappend lines $line
    }
    if {$changed < 2} {
        error "the header $header has no .temp or .param vdd line to set"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Measure the count size at one trim code
proc ramp_deck {header trim supply} {
    global netlist root
    set text "* hipramp ramp count size\n"
    append text [adc_model::circuit $header $netlist $root $trim $supply]
    append text "\n* static controls: ramp gate on, reset released at 0.5 us\n"
    append text "vin_source vin_source 0 0.55\nrin vin_source vin 1k\n"
    append text "vclk clk 0 0\n"
    append text "vpd pd_a_a 0 0\nvtop phi_top_a 0 0\nvinput phi_in_a 0 0\nvrampgate phi_ramp_a 0 $supply\nvclr clr_a 0 $supply\n"
    append text "vrst rst_source 0 pwl(0 $supply 500n $supply 500.1n 0)\nrrst rst_source rst_a 1k\n"
    # Stop just past 0.85 V, and let the step grow along the straight ramp.
    append text "\n.control\nstop when v(xdut.ramp) > 0.86\ntran 2n 8u 0 20n\n"
    append text "meas tran t_low when v(xdut.ramp)=0.25 rise=1\n"
    append text "meas tran t_high when v(xdut.ramp)=0.85 rise=1\n"
    append text "meas tran v_end find v(xdut.ramp) at=7.99u\n"
    append text ".endc\n.end\n"
    return $text
}

proc ramp_result {log trim folder} {
    set figures [dict create]
    foreach name {t_low t_high v_end} {
        if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $log -> value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {![dict exists $figures t_low]} {
        error "the ramp at trim $trim never reached 0.25 V (see $folder)"
    }
    if {[dict exists $figures t_high]} {
        return [adc_measure::count_mv [dict get $figures t_low] [dict get $figures t_high]]
    }
    # Use the end level when the ramp is too slow to reach 0.85 V.
    if {![dict exists $figures v_end]} {
        error "the ramp at trim $trim reached neither 0.85 V nor the end of the run (see $folder)"
    }
    return [adc_measure::count_mv [dict get $figures t_low] 7.99e-6 0.25 [dict get $figures v_end]]
}

# Solver settings of the conversion runs
# Keep the truncation tolerance that ngspice would drop to 1 for the
# bridges, with the trapezoidal rule. The relative tolerance stays at 1e-4:
# at 5e-4 four codes at fast_hot moved by one, and at 1e-3 the latch decided
# against a 151 mV preamp difference. Against 3e-5, 1e-4 differed once in
# the runs compared, at a clock where the preamp difference was about 1 mV.
# Every conversion of a corner runs with these settings, so its codes share
# one solver; a run that stops is a failure of the bench.
set solver_options {xtrtol=7 klu method=trap reltol=1e-4}

# Clocks from pd release to each valid code
# The first code comes 100 + code clocks after release, and each repeated
# one a frame of 297 clocks later, with a margin for the strobe to be seen.
set first_clocks 100
set frame_clocks 297
proc conversion_clocks {conversions code} {
    global first_clocks frame_clocks
    set margin 2
    return [expr {$first_clocks + $code + $margin + ($conversions - 1) * $frame_clocks}]
}

# Convert one input from power-down
proc convert_deck {input trim conversions} {
    global header netlist root vdd vddd controller clock_period release_time solver_options first_clocks frame_clocks crossing_bracket_mv
    set stop [expr {$release_time + [conversion_clocks $conversions 255] * $clock_period}]
    # The run ends a few ns after the last valid strobe, seen through a
    # bench RC of 10 ns that passes only the strobe of the last conversion's
    # frame.
    set last_frame $release_time
    if {$conversions > 1} {
        set last_frame [expr {$release_time + ($first_clocks + 256 + ($conversions - 2) * $frame_clocks) * $clock_period}]
    }
    set half [expr {$vddd / 2.0}]
    set text "* hipramp conversion of $input V\n"
    append text [adc_model::circuit $header $netlist $root $trim $vddd]
    append text "\n* input, clock, reset and power-down\n"
    append text "vin_source vin_source 0 $input\nrin vin_source vin 1k\n"
    append text "vclk clk_source 0 pulse(0 $vddd 10n 100p 100p 9.9n 20n)\nrclk clk_source clk 50\n"
    # Give rst_n and pd an edge after time zero, because d_cosim passes
    # an input to the controller only when it changes.
    append text "vrstn rstn_source 0 pwl(0 $vddd 2n $vddd 2.1n 0 50n 0 50.1n $vddd)\nrrstn rstn_source rst_n 1k\n"
    append text "vpd pd_source 0 pwl(0 0 2n 0 2.1n $vddd $release_time $vddd [expr {$release_time + 100e-12}] 0)\nrpd pd_source pd 1k\n"
    append text "\n* controller\n"
    append text "abridge_in \[clk rst_n pd cmp\] \[clk_d rst_n_d pd_d cmp_d\] bridge_in\n"
    # Use one threshold, because an unknown band between in_low and in_high
    # reaches Icarus as two rising edges for every clock edge.
    append text ".model bridge_in adc_bridge(in_low=$half in_high=$half)\n"
    append text "actrl \[clk_d rst_n_d pd_d cmp_d\] \[pd_a_d rst_d phi_top_d phi_in_d phi_ramp_d clr_d valid_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d\] null ctrl\n"
    # The controller's outputs follow its inputs by 1 ns, the clock-to-output
    # delay of its cells. The largest time step is held to that delay,
    # because d_cosim cuts back any longer step that held an input event, and
    # those cuts stopped the runs at clock edges with 'Timestep too small'.
    append text ".model ctrl d_cosim simulation=\"ivlng\" delay=1n sim_args=\[\"$controller\"\]\n"
    append text "abridge_out \[pd_a_d rst_d phi_top_d phi_in_d phi_ramp_d clr_d valid_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d\] \[pd_a_o rst_o phi_top_o phi_in_o phi_ramp_o clr_o valid c7 c6 c5 c4 c3 c2 c1 c0\] bridge_out\n"
    append text ".model bridge_out dac_bridge(out_low=0 out_high=$vddd t_rise=100p t_fall=100p)\n"
    # Drive each analog control input from a kit buffer cell on vddd, as the
    # controller's output cells will. A bridge driving the resistive input
    # directly stopped the Newton iteration at some clock edges.
    append text "\n* controller output cells\n"
    append text ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"\n"
    foreach name {pd_a rst phi_top phi_in phi_ramp clr} {
        append text "xbuffer_$name ${name}_a ${name}_o vddd 0 sg13g2_buf_1\nc$name ${name}_a 0 5f\n"
    }
    append text "ccmp cmp 0 5f\ncvalid valid 0 5f\n"
    append text "rvalid_watch valid valid_watch 10k\ncvalid_watch valid_watch 0 1p\n"
    append text "\n.option $solver_options\n"
    append text "\n.control\nsave v(pd) v(valid) v(valid_watch) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vvdda) i(vref_source) v(xdut.top) v(vref) v(xdut.ramp) v(xdut.vrs) v(rst_a) v(phi_ramp_a)\n"
    append text [format "stop when time > %.4e when v(valid_watch) > %g\n" $last_frame $half]
    append text "tran 1n $stop 0 1n\n"
    append text "let t_end = time\[length(time) - 1\]\nprint t_end\n"
    append text "let top_excess = v(xdut.top) - v(vref)\n"
    append text "meas tran t_release when v(pd)=$half fall=1\n"
    # Take vrs just before the first ramp gate closes as its settled level,
    # and compare vrs with it 1 ns before each reset release, the last moment
    # before the count starts. The release edge itself injects charge through
    # the reset switch, so its dip within the next 20 ns is kept apart.
    append text "meas tran t_gate when v(phi_ramp_a)=$half rise=1\n"
    append text "let t_level = t_gate - 2n\n"
    append text "meas tran vrs_level find v(xdut.vrs) at=\$&t_level\n"
    for {set index 1} {$index <= $conversions} {incr index} {
        append text "meas tran t_count$index when v(rst_a)=$half fall=$index\n"
        append text "let t_before = t_count$index - 1n\n"
        append text "let t_after = t_count$index + 20n\n"
        append text "meas tran vrs_count$index find v(xdut.vrs) at=\$&t_before\n"
        append text "meas tran vrs_release$index min v(xdut.vrs) from=\$&t_count$index to=\$&t_after\n"
        # Take the instants the top plate crosses either side of the latch
        # threshold, so the decks need not wait for the latch deck.
        foreach {name level} [list below [expr {-$crossing_bracket_mv * 1e-3}] above [expr {$crossing_bracket_mv * 1e-3}]] {
            append text [format "meas tran t_${name}$index when top_excess=%.6e rise=1 from=\$&t_count$index\n" $level]
        }
        append text "meas tran t_valid$index when v(valid)=$half rise=$index\n"
        append text "let t_read = t_valid$index + 4n\n"
        foreach bit {7 6 5 4 3 2 1 0} {
            append text "meas tran bit${index}_$bit find v(c$bit) at=\$&t_read\n"
        }
    }
    append text "meas tran i_avg avg i(vvdda) from=\$&t_release to=\$&t_valid1\n"
    append text "meas tran i_ref avg i(vref_source) from=\$&t_release to=\$&t_valid1\n"
    append text ".endc\n.end\n"
    return $text
}

proc convert_result {log conversions} {
    global vdd vddd
    for {set index 1} {$index <= $conversions} {incr index} {
        if {![regexp -line "^t_valid$index\\s*=" $log]} {
            return ""
        }
    }
    set required {t_release i_avg i_ref vrs_level t_end}
    for {set index 1} {$index <= $conversions} {incr index} {
        lappend required t_valid$index vrs_count$index vrs_release$index t_count$index t_below$index t_above$index
        foreach bit {7 6 5 4 3 2 1 0} {
            lappend required bit${index}_$bit
        }
    }
    set figures [adc_measure::read_figures $log $required]
    set codes {}
    set kicks {}
    set dips {}
    set crossings {}
    for {set index 1} {$index <= $conversions} {incr index} {
        lappend crossings [list [dict get $figures t_count$index] [dict get $figures t_below$index] [dict get $figures t_above$index]]
        set bits {}
        foreach bit {7 6 5 4 3 2 1 0} {
            lappend bits [dict get $figures bit${index}_$bit]
        }
        lappend codes [adc_measure::code_from_bits $bits $vddd]
        lappend kicks [expr {([dict get $figures vrs_count$index] - [dict get $figures vrs_level]) * 1e3}]
        lappend dips [expr {([dict get $figures vrs_release$index] - [dict get $figures vrs_level]) * 1e3}]
    }
    set wakeup [expr {([dict get $figures t_valid1] - [dict get $figures t_release]) * 1e6}]
    # Count what the macro takes from vref as well as from vdda.
    set power [expr {(-[dict get $figures i_avg] * $vdd - [dict get $figures i_ref] * 0.7) * 1e6}]
    return [dict create codes $codes wakeup_us $wakeup power_uw $power vrs_mv $kicks vrs_release_mv $dips crossings $crossings \
        end_s [dict get $figures t_end]]
}

# Order two jobs by their simulated clocks
proc compare_clocks {job_clocks first second} {
    set a [expr {[dict exists $job_clocks [lindex $first 0]] ? [dict get $job_clocks [lindex $first 0]] : 0}]
    set b [expr {[dict exists $job_clocks [lindex $second 0]] ? [dict get $job_clocks [lindex $second 0]] : 0}]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}


# Model runs
# The controller RTL and the real-number model run in Icarus, with the
# parameters of this corner and sample fixed into the image. The noise
# estimate enters the code-density and sine runs from a fixed seed.
set model_seed 1
set density_hits 66
set density_hits_floor 64
set sine_conversions 4096
# 25 cycles in 4096 frames of 297 clocks: 1.03 kHz, coherent because 25 is odd
set sine_cycles 25
set sine_offset 0.55
set sine_amplitude 0.29

proc model_image {name parameters} {
    global work root
    set image [file join $work $name.vvp]
    set options {}
    dict for {key value} $parameters {
        lappend options -Phipramp_model_bench.$key=$value
    }
    if {[catch {exec iverilog -g2012 {*}$options -o $image \
            [file join $root rtl hipramp_ctrl.sv] [file join $root model hipramp_model.sv] \
            [file join $root tb hipramp_model_bench.sv] 2>@1} message]} {
        error "the model did not compile: $message"
    }
    return $image
}

proc model_job {name image args} {
    global work
    set folder [file join $work $name]
    return [list $name $folder "" [list vvp -n $image +output=[file join $folder codes.txt] {*}$args]]
}

# Model runs of this corner and sample
# Starts as soon as the model decks have ended, while the conversions run.
proc model_start {} {
    uplevel #0 {
        set latch [adc_model::latch_result [dict get $decks::results model_latch log] $vddd]
        set preamp [adc_model::preamp_result [dict get $decks::results model_preamp log] $::env(SIGNOFF_TEMP)]
        puts stderr [format "adc: latch threshold %.3f mV, delay %.2f ns; preamp gain %.2f, lag %.2f ns, noise estimate %.1f uV" \
            [dict get $latch threshold_mv] [dict get $latch delay_ns] [dict get $preamp preamp_gain] \
            [dict get $preamp lag_ns] [dict get $preamp noise_uv]]
        set ramp [adc_model::ramp_result [dict get $decks::results model_ramp log]]
        set parameters [dict create \
            VRS [dict get $ramp vrs] COUNT_MV [dict get $ramp count_mv] TRIM $trim \
            START_DELAY_NS [dict get $ramp start_delay_ns] BOW_MV [dict get $ramp bow_mv] \
            RAMP_TOP [dict get $ramp ramp_top] GAIN [dict get $ramp gain] \
            PEDESTAL_MV [dict get $ramp pedestal_mv] THRESHOLD_MV [dict get $latch threshold_mv] \
            LAG_NS [dict get $preamp lag_ns] DELAY_NS [dict get $latch delay_ns] \
            CONTROL_DELAY_NS [dict get $ramp control_delay_ns] SEED $model_seed]
        puts stderr "adc: model parameters $parameters, noise estimate [format %.1f [dict get $preamp noise_uv]] uV"
        set quiet [model_image model_quiet [dict merge $parameters {NOISE_UV 0.0}]]
        set noisy [model_image model_noisy [dict merge $parameters [list NOISE_UV [dict get $preamp noise_uv]]]]
        set points_file [file join $work model_inputs.txt]
        set handle [open $points_file w]
        puts $handle [join $first_inputs \n]
        close $handle

        # Sweep 10 mV past both ends of the calibrated input range for the
        # code density, in two halves run side by side. The codes below
        # the range are left out because the first two are narrowed by the
        # ramp's start delay and the preamp lag, which together exceed a
        # clock, and no input of the range lands on them.
        set count_volts [expr {[dict get $ramp count_mv] * 1e-3}]
        set low [expr {$adc_measure::low_input - 0.01}]
        set high [expr {$adc_measure::high_input + 0.01}]
        set middle [expr {($low + $high) / 2.0}]
        set half_conversions [expr {int(ceil($density_hits * ($high - $low) / $count_volts / 2.0))}]
        set model_jobs {}
        lappend model_jobs [model_job model_points $quiet +mode=points +inputs=$points_file]
        lappend model_jobs [model_job model_density_low $noisy +mode=ramp +low=$low +high=$middle +conversions=$half_conversions]
        lappend model_jobs [model_job model_density_high $noisy +mode=ramp +low=$middle +high=$high +conversions=$half_conversions]
        lappend model_jobs [model_job model_sine $noisy +mode=sine +offset=$sine_offset +amplitude=$sine_amplitude \
            +cycles=$sine_cycles +conversions=$sine_conversions]
        set model_jobs
    }
}

proc main {} {
    uplevel #0 {
        set corner $::env(SIGNOFF_CORNER)
        puts stderr "adc: corner $corner, vdd $vdd V, $workers workers, trim search at $trim_temp C and $trim_vdd V"
        set test_header [trim_header $header [file join $work trim_header.spice] $trim_temp $trim_vdd]

        # first round: design code at both conditions
        # At the trim conditions themselves (tt and its samples) the corner's
        # deck would repeat the trim deck, so it is not run.
        set at_trim_conditions [expr {$::env(SIGNOFF_TEMP) == $trim_temp && $vdd == $trim_vdd && $vddd == $trim_vdd}]
        set counts [dict create]
        set jobs [list [list trim_$design_trim [file join $work trim_$design_trim] [ramp_deck $test_header $design_trim $trim_vdd]]]
        if {!$at_trim_conditions && !$window} {
            lappend jobs [list corner_design [file join $work corner_design] [ramp_deck $header $design_trim $vdd]]
        }
        set done [decks::run $jobs]
        dict set counts $design_trim [ramp_result [dict get $done trim_$design_trim log] $design_trim $work]
        if {$at_trim_conditions || $window} {
            set count_design [dict get $counts $design_trim]
        } else {
            set count_design [ramp_result [dict get $done corner_design log] $design_trim $work]
        }
        puts stderr [format "adc: trim %2d count %.4f mV at the trim conditions" $design_trim [dict get $counts $design_trim]]
        if {!$at_trim_conditions && !$window} {
            puts stderr [format "adc: trim %2d count %.4f mV at the corner" $design_trim $count_design]
        }

        # later rounds: the predicted code and its neighbours
        set guess [adc_measure::predict_trim $design_trim [dict get $counts $design_trim] $count_window_low]
        set wanted [lsort -integer -unique [list [expr {max(0, $guess - 1)}] $guess [expr {min(63, $guess + 1)}]]]
        set rounds 1
        while 1 {
            set jobs {}
            foreach code $wanted {
                if {![dict exists $counts $code]} {
                    lappend jobs [list trim_$code [file join $work trim_$code] [ramp_deck $test_header $code $trim_vdd]]
                }
            }
            if {[llength $jobs]} {
                set done [decks::run $jobs]
                foreach job $jobs {
                    set code [string range [lindex $job 0] 5 end]
                    dict set counts $code [ramp_result [dict get $done trim_$code log] $code $work]
                    puts stderr [format "adc: trim %2d count %.4f mV" $code [dict get $counts $code]]
                }
            }
            incr rounds
            lassign [adc_measure::choose_trim $counts $count_window_low] verdict value
            if {$verdict eq "chosen"} {
                set trim $value
                break
            }
            if {$rounds > 8} {
                error "no trim code chosen after $rounds rounds of the search"
            }
            set wanted $value
        }
        if {[dict get $counts $trim] < $count_window_low} {
            puts stderr "adc: the largest trim code stays below $count_window_low mV"
        }
        set count_trim [dict get $counts $trim]
        puts stderr "adc: trim code $trim after $rounds rounds"

        # conversions and the model's decks, in parallel
        set jobs {}
        set hooks {}
        set model_jobs {}
        if {$with_model} {
            lappend model_jobs [list model_latch [file join $work model_latch] [adc_model::latch_deck $header $netlist $root $design_trim $vddd]]
            lappend model_jobs [list model_ramp [file join $work model_ramp] \
                [adc_model::ramp_deck [adc_model::circuit $header $netlist $root $trim $vddd] $vddd]]
            lappend model_jobs [list model_preamp [file join $work model_preamp] [adc_model::preamp_deck $header $netlist $root $design_trim $vddd]]
            set hooks [list [list {model_ramp model_latch model_preamp} model_start]]
        }
        # Order the runs by their expected codes, from the count size at the
        # corner scaled from the design code to the chosen one, and start the
        # longest first, so the last to end is a short one.
        set count_expected [expr {$count_design * $count_trim / [dict get $counts $design_trim]}]
        set plan [dict create]
        set job_clocks [dict create]
        set job_inputs [dict create]
        set expected_clocks [dict create]
        foreach input $first_inputs {
            set conversions [expr {$input in $repeat_inputs ? 2 : 1}]
            set expected [expr {max(0, int(($input - 0.224) / ($count_expected / 1000.0)))}]
            dict set expected_clocks convert_$input [conversion_clocks $conversions $expected]
            dict set plan $input conversions $conversions
            dict set job_inputs convert_$input $input
            lappend jobs [list convert_$input [file join $work convert_$input] \
                [convert_deck $input $trim $conversions]]
        }
        # Queue the model decks behind the two longest conversions, so the
        # model runs in Icarus can start while the rest convert.
        set jobs [lsort -decreasing -command [list compare_clocks $expected_clocks] $jobs]
        set jobs [concat [lrange $jobs 0 1] $model_jobs [lrange $jobs 2 end]]
        set done [decks::run $jobs $hooks]
        set results [dict create]
        foreach input $first_inputs {
            set result [convert_result [dict get $done convert_$input log] [dict get $plan $input conversions]]
            if {$result eq ""} {
                error "no valid code from $input V within [conversion_clocks [dict get $plan $input conversions] 255] clocks (see [file join $work convert_$input])"
            }
            dict set job_clocks convert_$input [expr {[dict get $result end_s] / $clock_period}]
            dict set results $input [dict merge $result [dict get $done convert_$input]]
        }
        foreach input $first_inputs {
            puts stderr [format "adc: %s V gives %s, wake-up %.3f us, %.1f uW, vrs before each count %s mV, lowest after each release %s mV, %.1f s (CPU %.1f s)" $input \
                [dict get $results $input codes] [dict get $results $input wakeup_us] [dict get $results $input power_uw] \
                [lmap value [dict get $results $input vrs_mv] {format %.4f $value}] \
                [lmap value [dict get $results $input vrs_release_mv] {format %.3f $value}] \
                [dict get $results $input seconds] [dict get $results $input cpu]]
        }

        # figures
        puts "trim_code = $trim"
        puts [format "count_trim_mv = %.5f" $count_trim]
        # Take the count size at the corner from the model's ramp deck.
        if {$with_model} {
            set count_corner [dict get $ramp count_crossings_mv]
            puts [format "count_mv = %.5f" $count_corner]
            puts [format "count_drift_pct = %.3f" [adc_measure::drift_pct $count_corner $count_trim]]
        }
        set kicks {}
        set dips {}
        foreach input $first_inputs {
            set label [string map {. p} $input]
            set codes [dict get $results $input codes]
            puts "code_$label = [lindex $codes 0]"
            if {[llength $codes] > 1} {
                puts "code2_$label = [lindex $codes 1]"
            }
            lappend kicks {*}[dict get $results $input vrs_mv]
            lappend dips {*}[dict get $results $input vrs_release_mv]
        }
        puts [format "vrs_settle_mv = %.4f" [adc_measure::worst_magnitude $kicks]]
        puts [format "vrs_release_mv = %.3f" [adc_measure::worst_magnitude $dips]]
        set wakeups {}
        foreach input $first_inputs {
            lappend wakeups [dict get $results $input wakeup_us]
        }
        puts [format "wakeup_us = %.4f" [tcl::mathfunc::max {*}$wakeups]]
        # Average over the longest first conversion, so every clocked block
        # counts for a whole count.
        if {!$window} {
            set power_input [expr {"0.85" in $first_inputs ? "0.85" : [lindex $first_inputs 0]}]
            puts [format "active_power_uw = %.2f" [dict get $results $power_input power_uw]]
            puts [format "raw_gain_error_pct = %.3f" [adc_measure::raw_gain_error_pct $count_design]]
        }

        if {"0.25" in $first_inputs && "0.85" in $first_inputs} {
            set line [adc_measure::calibration \
                [lindex [dict get $results 0.25 codes] 0] [lindex [dict get $results 0.85 codes] 0]]
            set errors {}
            foreach input $error_inputs {
                if {$input ni $first_inputs} {
                    continue
                }
                set codes [dict get $results $input codes]
                set checked [expr {$input in {0.25 0.85} ? [lrange $codes 1 end] : $codes}]
                foreach code $checked {
                    set error [adc_measure::error_lsb $line $code $input]
                    lappend errors $error
                    puts stderr [format "adc: %s V code %d error %+.3f LSB" $input $code $error]
                }
            }
            puts [format "err_max_lsb = %.4f" [adc_measure::worst_magnitude $errors]]
            puts [format "raw_offset_lsb = %.3f" [adc_measure::raw_offset_lsb $line]]
        }


        if {!$with_model} {
            write_runs
            return
        }

        # real-number model against the circuit
        set rows {}
        foreach line [split [string trim [files::read [file join $work model_points codes.txt] "model output"]] \n] {
            if {![regexp {^input=(\S+) code=(\d+) trip_level=(\S+) clocks=\d+$} $line -> input code level]} {
                error "unreadable model line '$line'"
            }
            dict set model_points [format %g $input] [list $code $level]
        }
        foreach input $first_inputs {
            if {![dict exists $model_points [format %g $input]]} {
                error "the model gave no code for $input V"
            }
            lassign [dict get $model_points [format %g $input]] model_code model_level
            foreach code [dict get $results $input codes] crossing [dict get $results $input crossings] {
                lassign $crossing t_count t_below t_above
                set t_cross [adc_measure::crossing_at $t_below $t_above $crossing_bracket_mv [dict get $latch threshold_mv]]
                set circuit_level [model_measure::circuit_level $t_count $t_cross [dict get $preamp lag_ns]]
                lappend rows [dict create input $input model_level $model_level circuit_level $circuit_level \
                    model_code $model_code circuit_code $code]
                puts stderr [format "adc: %s V model code %d level %.3f, circuit code %d level %.3f, %+.3f LSB" \
                    $input $model_code $model_level $code $circuit_level \
                    [model_measure::trip_error_lsb $model_level $circuit_level [dict get $ramp count_mv]]]
            }
        }
        set agreement [model_measure::agreement $rows [dict get $ramp count_mv]]
        set density [concat [model_measure::read_codes [file join $work model_density_low codes.txt]] \
            [model_measure::read_codes [file join $work model_density_high codes.txt]]]
        set dnl [model_measure::dnl $density $density_hits_floor [dict get $ramp count_mv]]
        set sine [model_measure::sndr [model_measure::read_codes [file join $work model_sine codes.txt]] $sine_cycles]
        puts stderr [format "adc: model DNL %.3f LSB at code %d (%.1f hits a code), SNDR %.2f dB at %.1f Hz" \
            [dict get $dnl max] [dict get $dnl worst_code] [dict get $dnl mean_hits] [dict get $sine sndr_db] \
            [expr {$sine_cycles / ($sine_conversions * $frame_clocks * 20e-9)}]]

        puts [format "model_err_max_lsb = %.4f" [dict get $agreement worst_lsb]]
        puts "model_code_difference = [dict get $agreement worst_code_difference]"
        puts [format "dnl_max_lsb = %.4f" [dict get $dnl max]]
        puts [format "sndr_db = %.3f" [dict get $sine sndr_db]]
        puts [format "model_count_mv = %.5f" [dict get $ramp count_mv]]
        puts [format "model_vrs_v = %.5f" [dict get $ramp vrs]]
        puts [format "model_start_delay_ns = %.3f" [dict get $ramp start_delay_ns]]
        puts [format "model_bow_mv = %.4f" [dict get $ramp bow_mv]]
        puts [format "model_gain = %.5f" [dict get $ramp gain]]
        puts [format "model_pedestal_mv = %.4f" [dict get $ramp pedestal_mv]]
        puts [format "model_threshold_mv = %.4f" [dict get $latch threshold_mv]]
        puts [format "model_latch_delay_ns = %.3f" [dict get $latch delay_ns]]
        puts [format "model_lag_ns = %.3f" [dict get $preamp lag_ns]]
        puts [format "model_noise_estimate_uv = %.2f" [dict get $preamp noise_uv]]

        write_runs
    }
}

# Write the run times, one line a simulator run, which tools/bench_times.tcl
# sums over the bench's corners and samples
proc write_runs {} {
    global work job_inputs job_clocks plan
    set handle [open [file join $work runs.tsv] w]
    puts $handle "run\twall_s\tcpu_s\tclocks\tconversions"
    foreach row $decks::run_table {
        lassign $row name seconds cpu
        set clocks 0
        set conversions 0
        if {[dict exists $job_inputs $name]} {
            set clocks [dict get $job_clocks $name]
            set conversions [dict get $plan [dict get $job_inputs $name] conversions]
        }
        puts $handle [format "%s\t%.1f\t%.1f\t%.0f\t%d" $name $seconds $cpu $clocks $conversions]
    }
    close $handle
}

if {[catch main message]} {
    puts stderr "adc: $message"
    exit 1
}
