# Model characterisation decks

namespace eval adc_model {
    variable model_input 0.55
    variable pd_edge 2
    variable ramp_samples 8
    variable ramp_last 256
    variable latch_node_cap 5e-15
    variable latch_hold 50
    variable ramp_clocks 13
}

# Clock edge k of the bench clock, at the middle of its 100 ps rise
proc adc_model::edge_time {k} {
    return [expr {10.05e-9 + $k * 20e-9}]
}

# Edges of the controller's phases, counted from the pd_a edge
# The controller leaves power-down one edge after pd_a falls, holds off 80
# clocks, opens the top and input switches a clock apart, keeps the
# integrator in reset for 13 clocks after the ramp gate, releases the clear
# and then the reset.
proc adc_model::phase_edges {{hold 80}} {
    variable pd_edge
    variable ramp_clocks
    set top [expr {$pd_edge + $hold + 1}]
    set ramp [expr {$top + 2}]
    return [dict create pd $pd_edge top $top input [expr {$top + 1}] ramp $ramp \
        clear [expr {$ramp + $ramp_clocks}] count [expr {$ramp + $ramp_clocks + 1}]]
}

# One switch control as the controller drives it
# The source steps 1 ns after its clock edge, the delay given to the
# controller in the conversion decks, and drives a kit buffer cell on vddd.
proc adc_model::control {name initial changes supply} {
    set points "0 [expr {$initial * $supply}]"
    set level $initial
    foreach {k value} $changes {
        set t [expr {10e-9 + $k * 20e-9 + 1e-9}]
        append points [format " %.4e %g %.4e %g" $t [expr {$level * $supply}] [expr {$t + 100e-12}] [expr {$value * $supply}]]
        set level $value
    }
    return "v$name ${name}_o 0 pwl($points)\nxbuffer_$name ${name}_a ${name}_o vddd 0 sg13g2_buf_1\nc$name ${name}_a 0 5f\n"
}

# Controls of one sample and count
# The ramp deck keeps the comparator clear on, so the latch rests and the
# top plate carries no kickback. The latch deck releases the clear and
# keeps the integrator in reset, because the ramp core only loads its pins
# there.
proc adc_model::sequence {supply hold release_clear release_reset} {
    set edges [phase_edges $hold]
    set text [control pd_a 1 [list [dict get $edges pd] 0] $supply]
    append text [control phi_top 1 [list [dict get $edges top] 0] $supply]
    append text [control phi_in 1 [list [dict get $edges input] 0] $supply]
    append text [control phi_ramp 0 [list [dict get $edges ramp] 1] $supply]
    append text [control clr 1 [expr {$release_clear ? [list [dict get $edges clear] 0] : {}}] $supply]
    append text [control rst 1 [expr {$release_reset ? [list [dict get $edges count] 0] : {}}] $supply]
    return $text
}

proc adc_model::clock {supply} {
    return "vclk clk_source 0 pulse(0 $supply 10n 100p 100p 9.9n 20n)\nrclk clk_source clk 50\n"
}

proc adc_model::stdcells {} {
    return ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"\n"
}

# Analog top with the ramp and top-plate nets brought out
# The latch and preamp decks drive the sampler's ramp input and the
# comparator's input from the bench. They keep the analog top's own
# instances in its own order, so that a mismatch sample draws the same
# values for every device as in the conversion decks.
proc adc_model::open_top {root} {
    set path [file join $root spice hipramp.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach {old new} {
        ".subckt hipramp " ".subckt hipramp_open "
        "+ trim5 trim4 trim3 trim2 trim1 trim0 cmp\n" "+ trim5 trim4 trim3 trim2 trim1 trim0 cmp ramp_in top_s top_c\n"
        " vin vref ramp top sampler" " vin vref ramp_in top_s sampler"
        " ib_cmp top vref cmp comparator" " ib_cmp top_c vref cmp comparator"
        ".ends hipramp" ".ends hipramp_open"
    } {
        set old [subst -nocommands -novariables $old]
        set new [subst -nocommands -novariables $new]
        if {[regsub -all -- [string map {. \\. + \\+} $old] $text [string map {& \\&} $new] text] != 1} {
            error "$path no longer holds '[string trim $old]' exactly once, so the open analog top cannot be made"
        }
    }
    return $text
}

# Common circuit of every deck
# The analog top comes first, so that every deck of one sample draws the
# same mismatch in the same order. Given the three nets of the open top,
# the deck drives the sampler's ramp input and the comparator's input.
proc adc_model::circuit {header netlist root trim supply {open {}}} {
    set bits {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($trim >> $bit) & 1}]
    }
    set text ".include \"$header\"\n.include \"$netlist\"\n"
    if {[llength $open]} {
        append text [open_top $root]
        append text "\nxdut vdda 0 pd_a_a rst_a phi_top_a phi_in_a phi_ramp_a clr_a clk vin vref t5 t4 t3 t2 t1 t0 cmp $open hipramp_open\n\n"
    } else {
        append text ".include \"[file join $root spice hipramp.spice]\"\n\n"
        append text "xdut vdda 0 pd_a_a rst_a phi_top_a phi_in_a phi_ramp_a clr_a clk vin vref t5 t4 t3 t2 t1 t0 cmp hipramp\n\n"
    }
    append text "* supplies and reference\n"
    append text "vvdda vdda 0 {vdd}\nvvddd vddd 0 {vddd}\n"
    append text "vref_source vref_source 0 0.7\nrref vref_source vref 100\n\n"
    append text "* static trim through the pad resistance\n"
    foreach bit {5 4 3 2 1 0} value $bits {
        append text "vtrim$bit trim${bit}_source 0 [expr {$value * $supply}]\nrtrim$bit trim${bit}_source t$bit 1k\n"
    }
    return $text
}

# Ramp and sampler deck
# The whole analog top runs one sample and count of the model input with
# the controller's timing, the latch resting. It gives the ramp from its
# reset level, and the top plate against the ramp where the ramp passes
# the sampled input.
proc adc_model::ramp_deck {circuit supply} {
    variable model_input
    variable ramp_samples
    variable ramp_last
    set half [expr {$supply / 2.0}]
    set edges [phase_edges]
    set stop [expr {[edge_time [expr {[dict get $edges count] + $ramp_last + 6}]]}]
    set text "* hipramp model ramp and sampler\n"
    append text $circuit
    append text "\n* input, clock and controls\n"
    append text "vin_source vin_source 0 $model_input\nrin vin_source vin 1k\n"
    # Hold the clock low, because with clr high the comparator's clock gate
    # is closed and the clock reaches no node of the ramp or the top plate.
    append text "vclk clk 0 0\n"
    append text [stdcells]
    append text [sequence $supply 80 0 1]
    append text "\n.option klu method=trap xtrtol=7 reltol=1e-4\n"
    append text "\n.control\nsave v(xdut.ramp) v(xdut.top) v(vref) v(rst_a)\n"
    # Hold the step to 1 ns, as in the conversions: at 5 ns the top plate's
    # pedestal moved by 0.06 mV and the start delay by 0.2 ns.
    append text [format "tran 1n %.4e 0 1n\n" $stop]
    append text "meas tran t_release when v(rst_a)=$half fall=1\n"
    append text "let t_level = t_release - 1n\n"
    append text "meas tran ramp_reset find v(xdut.ramp) at=\$&t_level\n"
    for {set k $ramp_samples} {$k <= $ramp_last} {incr k $ramp_samples} {
        append text "let t_sample = t_release + [expr {$k * 20}]n\n"
        append text "meas tran ramp_$k find v(xdut.ramp) at=\$&t_sample\n"
    }
    append text "meas tran ramp_top max v(xdut.ramp) from=\$&t_release\n"
    append text "meas tran t_low when v(xdut.ramp)=0.25 rise=1 from=\$&t_release\n"
    append text "meas tran t_high when v(xdut.ramp)=0.85 rise=1 from=\$&t_release\n"
    foreach {name offset} {below -0.05 at 0 above 0.05} {
        set level [expr {$model_input + $offset}]
        append text "meas tran t_$name when v(xdut.ramp)=$level rise=1 from=\$&t_release\n"
        append text "meas tran top_$name find v(xdut.top) at=\$&t_$name\n"
        append text "meas tran ramp_$name find v(xdut.ramp) at=\$&t_$name\n"
        append text "meas tran vref_$name find v(vref) at=\$&t_$name\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc adc_model::ramp_result {log} {
    variable ramp_samples
    variable ramp_last
    set required {t_release ramp_reset ramp_top t_low t_high}
    for {set k $ramp_samples} {$k <= $ramp_last} {incr k $ramp_samples} {
        lappend required ramp_$k
    }
    foreach name {below at above} {
        lappend required t_$name top_$name ramp_$name vref_$name
    }
    set figures [adc_measure::read_figures $log $required]
    set samples {}
    for {set k $ramp_samples} {$k <= $ramp_last} {incr k $ramp_samples} {
        lappend samples [list [expr {$k * 20.0}] [dict get $figures ramp_$k]]
    }
    set reset [dict get $figures ramp_reset]
    set fit [model_measure::ramp_fit $samples $reset]
    set gain [expr {([dict get $figures top_above] - [dict get $figures top_below])
                    / ([dict get $figures ramp_above] - [dict get $figures ramp_below])}]
    # Refer the top plate to the ramp at exactly the input.
    set pedestal [expr {[dict get $figures top_at] - [dict get $figures vref_at]
                        - $gain * ([dict get $figures ramp_at] - $adc_model::model_input)}]
    set edges [phase_edges]
    set control_delay [expr {([dict get $figures t_release] - [edge_time [dict get $edges count]]) * 1e9}]
    return [dict merge $fit [dict create vrs $reset ramp_top [dict get $figures ramp_top] gain $gain \
        count_crossings_mv [adc_measure::count_mv [dict get $figures t_low] [dict get $figures t_high]] \
        pedestal_mv [expr {$pedestal * 1e3}] control_delay_ns $control_delay]]
}

# Latch threshold deck
# The analog top samples the model input after a hold-off of 50 clocks,
# long enough for the bias to start, and a bench source then moves the
# sampler's ramp input through it at 0.16 mV a clock. The top plate at
# the edge of the first decision is the latch threshold, and the output
# set follows that edge by the latch delay.
proc adc_model::latch_deck {header netlist root trim supply} {
    variable model_input
    variable latch_hold
    set half [expr {$supply / 2.0}]
    set edges [phase_edges $latch_hold]
    set start [expr {[edge_time [dict get $edges count]] + 1e-9}]
    set near [expr {$start + 20 * 20e-9}]
    set stop [expr {$near + 100 * 20e-9}]
    set text "* hipramp model latch threshold\n"
    append text [circuit $header $netlist $root $trim $supply {ramp_in top top}]
    append text "ccmp cmp 0 5f\n"
    append text "vin_source vin_source 0 $model_input\nrin vin_source vin 1k\n"
    append text "\n* ramp input of the sampler from a bench source\n"
    append text [format "vramp ramp_source 0 pwl(0 0.224 %.4e 0.224 %.4e %g %.4e %g)\nrramp ramp_source ramp_in 100\ncramp ramp_in 0 20f\n" \
        $start $near [expr {$model_input - 0.008}] $stop [expr {$model_input + 0.008}]]
    append text [clock $supply]
    append text [stdcells]
    append text [sequence $supply $latch_hold 1 0]
    append text "\n.option klu method=trap xtrtol=7 reltol=1e-4\n"
    append text "\n.control\nsave v(top) v(vref) v(cmp) v(clr_a) v(ramp_in)\n"
    # End the sweep at the decision, because nothing after it is read.
    append text "stop when v(cmp) > $half\n"
    append text [format "tran 5n %.4e\n" $stop]
    append text [format "meas tran t_set when v(cmp)=$half rise=1 from=%.4e\n" $near]
    append text "let edge_index = floor((t_set - 10.05n) / 20n)\n"
    append text "let t_decision = 10.05n + edge_index * 20n\n"
    append text "let t_before = t_decision - 0.2n\n"
    append text "meas tran top_decision find v(top) at=\$&t_before\n"
    append text "meas tran vref_decision find v(vref) at=\$&t_before\n"
    append text "print t_decision\n"
    append text [format "meas tran cmp_early max v(cmp) from=%.4e to=%.4e\n" [expr {$start + 40e-9}] $near]
    append text ".endc\n.end\n"
    return $text
}

proc adc_model::latch_result {log supply} {
    if {[regexp -line {^cmp_early\s*=\s*(\S+)} $log -> early] && [string is double -strict $early] && $early > $supply / 2.0} {
        error "the latch tripped before the slow ramp began, so its threshold lies outside the deck's range"
    }
    set figures [adc_measure::read_figures $log {t_set t_decision top_decision vref_decision cmp_early}]
    if {[dict get $figures cmp_early] > $supply / 2.0} {
        error "the latch tripped before the slow ramp began, so its threshold lies outside the deck's range"
    }
    return [dict create threshold_mv [expr {([dict get $figures top_decision] - [dict get $figures vref_decision]) * 1e3}] \
        delay_ns [expr {([dict get $figures t_set] - [dict get $figures t_decision]) * 1e9}]]
}

# Preamp gain, bandwidth and noise deck
# The latch rests with the clock low, as between decisions. ngspice has no
# periodic noise analysis, so the preamp noise comes from .noise at this
# operating point and is an estimate.
proc adc_model::preamp_deck {header netlist root trim supply} {
    set text "* hipramp model preamp gain and noise\n"
    append text [circuit $header $netlist $root $trim $supply {ramp_in top_sampler inp}]
    append text "ccmp cmp 0 5f\n"
    append text "rramp ramp_in 0 1meg\nvin vin 0 0.55\n"
    append text "vpd pd_a_a 0 0\nvrst rst_a 0 $supply\nvtop phi_top_a 0 $supply\nvinput phi_in_a 0 $supply\n"
    append text "vrampgate phi_ramp_a 0 0\nvclr clr_a 0 0\nvclk clk 0 0\n"
    append text "vinp inp vref dc 0 ac 1\n"
    append text "\n.control\nop\n"
    append text "let ib_level = v(xdut.ib_cmp)\nprint ib_level\n"
    append text "ac dec 40 1k 10g\n"
    append text "let preamp_out = mag(v(xdut.xcomparator.pre_p) - v(xdut.xcomparator.pre_n))\n"
    append text "meas ac preamp_gain find preamp_out at=1k\n"
    append text "let corner_level = preamp_gain / sqrt(2)\n"
    append text "meas ac preamp_f3db when preamp_out=\$&corner_level fall=1\n"
    append text "noise v(xdut.xcomparator.pre_p,xdut.xcomparator.pre_n) vinp dec 40 1k 10g\n"
    append text "setplot noise2\n"
    append text "print onoise_total\n"
    append text ".endc\n.end\n"
    return $text
}

# Noise estimate of the comparator at the input
# The preamp's output noise over its own band is referred to the input by
# its gain, and the latch's sampled kT/C on its regeneration nodes is
# folded in through the same gain, as usual for a preamp and latch.
proc adc_model::preamp_result {log temperature} {
    variable latch_node_cap
    set figures [adc_measure::read_figures $log {ib_level preamp_gain preamp_f3db onoise_total}]
    set gain [dict get $figures preamp_gain]
    if {$gain < 2.0} {
        error "the preamp gain is $gain, so the bias did not start at the operating point"
    }
    set kt [expr {1.380649e-23 * ($temperature + 273.15)}]
    set preamp [expr {[dict get $figures onoise_total] / $gain}]
    set latch [expr {sqrt(2.0 * $kt / $latch_node_cap) / $gain}]
    set lag [expr {1.0 / (2.0 * acos(-1.0) * [dict get $figures preamp_f3db]) * 1e9}]
    return [dict create preamp_gain $gain lag_ns $lag \
        noise_uv [expr {sqrt($preamp * $preamp + $latch * $latch) * 1e6}] \
        preamp_noise_uv [expr {$preamp * 1e6}] latch_noise_uv [expr {$latch * 1e6}]]
}
