# hipramp macro wake-up

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname $bench_dir]
source [file join $root tools files.tcl]
source [file join $root tools gate_spice.tcl]
source [file join $root tools decks.tcl]

# environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "wake: $name is not set; run this bench through signoff"
        exit 2
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set work $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set vddd [expr {[info exists ::env(SIGNOFF_VDDD)] ? $::env(SIGNOFF_VDDD) : $vdd}]
set gates [file join $root build ctrl hipramp_ctrl_gates.spice]
if {[catch {gate_spice::registers $gates} registers]} {
    puts stderr "wake: $registers; run make first"
    exit 2
}

# options
if {[llength $argv] == 0} {
    set decks::workers 1
} elseif {[llength $argv] == 2 && [lindex $argv 0] eq "--workers"
          && [string is integer -strict [lindex $argv 1]] && [lindex $argv 1] >= 1} {
    set decks::workers [lindex $argv 1]
} else {
    puts stderr "wake: usage: tclsh benches/wake.tcl ?--workers N?"
    exit 2
}
if {[auto_execok /usr/bin/time] eq ""} {
    puts stderr "wake: /usr/bin/time is missing (Debian package time); it gives each run's CPU time"
    exit 2
}

# Clock edge k, at the middle of its 100 ps rise
set period 20e-9
proc edge_time {k} {
    global period
    return [expr {10.05e-9 + $k * $period}]
}

# Report progress
proc progress {message} {
    puts stderr "wake: $message"
    flush stderr
}

# register states of the runs
# Each forced state is a list of register values, by name and width. The
# sequencer's states are numbered as in the controller: SAMPLE 1, COUNT 6.
# The phase registers take the values that the state drives, so the forced
# controller looks exactly like one that was running. Both forced runs start
# with pd_sync at 00, which would release pd_a at once without the preset,
# so a third run of pd_sync alone would show nothing more.
set sleep_phases {ramp_rst 1 phi_top 1 phi_in 1 phi_ramp 0 clr 1}
set count_phases {ramp_rst 0 phi_top 0 phi_in 0 phi_ramp 1 clr 0}
set cases [list \
    power_up {} \
    count_200 [concat [list pd_sync {2 0} state {3 6} count {8 200} tripped {1 0}] [dict map {k v} $count_phases {list 1 $v}]] \
    sample_wait_3 [concat [list pd_sync {2 0} state {3 1} wait_count {8 3}] [dict map {k v} $sleep_phases {list 1 $v}]]]

# .ic lines that force registers
# A flip-flop's slave node net5 drives Q, and a register that resets to 1
# holds its value inverted, so the node is the value xor the reset value.
proc force_lines {state level} {
    global registers
    set lines {}
    dict for {name field} $state {
        lassign $field width value
        for {set bit 0} {$bit < $width} {incr bit} {
            set key [expr {$width == 1 ? $name : "$name\[$bit\]"}]
            if {![dict exists $registers $key]} {
                error "the gate netlist has no register $key"
            }
            lassign [dict get $registers $key] instance reset
            set stored [expr {(($value >> $bit) & 1) ^ $reset}]
            lappend lines [format ".ic v(xdut.xctrl.%s.net5)=%g" $instance [expr {$stored * $level}]]
        }
    }
    return [join $lines \n]
}

# Macro deck without its control block
# The macro runs with its supplies, trim code 20, the host's pins through
# their source resistances and 5 fF on every output, from a forced state.
proc macro_circuit {title pd_source clock_start forced} {
    global header netlist gates root vddd
    return [string map [list {{title}} $title {{header}} $header {{netlist}} $netlist {{gates}} $gates \
        {{root}} $root {{vddd}} $vddd {{pd_source}} $pd_source {{clock_start}} $clock_start \
        {{forced}} $forced] {* hipramp macro {title}
.include "{header}"
.include "{netlist}"
.include "{gates}"
.include "{root}/spice/hipramp.spice"
.include "{root}/spice/hipramp_macro.spice"

xdut vdda 0 vddd 0 vin vref clk rst_n pd t5 t4 t3 t2 t1 t0
+ c7 c6 c5 c4 c3 c2 c1 c0 valid hipramp_macro

* supplies, reference and input
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vref_source vref_source 0 0.7
rref vref_source vref 100
vin_source vin_source 0 0.55
rin vin_source vin 1k

* trim code 20
vtrim_high trim_high 0 {vddd}
rt5 0 t5 1k
rt4 trim_high t4 1k
rt3 0 t3 1k
rt2 trim_high t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* host pins and loads
{pd_source}
rpd pd_source pd 1k
vrstn rstn_source 0 {vddd}
rrstn rstn_source rst_n 1k
vclk clk_source 0 pulse(0 {vddd} {clock_start} 100p 100p 9.9n 20n)
rclk clk_source clk 50
ccode7 c7 0 5f
ccode6 c6 0 5f
ccode5 c5 0 5f
ccode4 c4 0 5f
ccode3 c3 0 5f
ccode2 c2 0 5f
ccode1 c1 0 5f
ccode0 c0 0 5f
cvalid valid 0 5f

* forced state
{forced}

* Use KLU, because the runs spend their time in the clock edges of 245 cells.
* The trapezoidal rule stopped the power-up run at slow_cold with 'Timestep
* too small' as the rail came up, so the header's gear rule stays. The
* power-up run at slow_cold and a forced run at tt stopped the same way near
* the analog's power-down gate while pd_a rose, until every node got 10 GOhm
* to ground (0.1 nA a volt, which no figure of this bench can feel) and the
* largest step was cut to 0.2 ns.
.option klu rshunt=1e10
}]
}

# Wake-up deck
# The power-up run starts asleep and releases pd at 12 ns. A forced run
# starts with pd already low and the switched rail at half of vddd, a level
# at which every flip-flop holds its state, with the registers forced there.
# The clock starts at 30 ns, and the rail is good 24 to 33 ns after the
# release, so each run ends a few ns after the edge that must bring SAMPLE.
set release_time 12e-9
proc wake_deck {name state} {
    global vddd release_time
    if {[llength $state]} {
        set pd_source "vpd pd_source 0 0"
        set stop 80e-9
        set forced [format ".ic v(xdut.vddd_sw)=%g\n%s" [expr {$vddd / 2.0}] [force_lines $state [expr {$vddd / 2.0}]]]
    } else {
        set pd_source [format "vpd pd_source 0 pwl(0 %g %g %g %g 0)" $vddd $release_time $vddd [expr {$release_time + 100e-12}]]
        set stop 100e-9
        set forced "* none, from the simulator's own operating point"
    }
    set state_nodes {}
    set state_measures {}
    foreach bit {0 1 2} {
        set node "v(xdut.xctrl.xreg_state_$bit.net5)"
        lappend state_nodes $node
        lappend state_measures "meas tran state${bit}_low min $node from=\$&t_sample to=$stop" \
            "meas tran state${bit}_high max $node from=\$&t_sample to=$stop"
    }
    set control_measures {}
    foreach control {ramp_rst phi_top phi_in clr} {
        lappend control_measures "meas tran ${control}_low min v(xdut.$control) from=\$&t_good to=$stop"
    }
    lappend control_measures "meas tran phi_ramp_high max v(xdut.phi_ramp) from=\$&t_good to=$stop" \
        "meas tran valid_high max v(valid) from=0 to=$stop"
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend control_measures "meas tran code${bit}_low min v(c$bit) from=0 to=$stop" \
            "meas tran code${bit}_high max v(c$bit) from=0 to=$stop"
    }
    set circuit [macro_circuit "wake-up, $name" $pd_source 30e-9 $forced]
    return [string map [list {{circuit}} $circuit {{stop}} $stop {{half}} [expr {$vddd / 2.0}] \
        {{state_nodes}} [join $state_nodes] {{state_measures}} [join $state_measures \n] \
        {{control_measures}} [join $control_measures \n]] {{circuit}
.control
save v(pd) v(xdut.pd_rail) v(xdut.pd_a) v(xdut.pd_analog) v(xdut.vddd_sw)
+ v(xdut.ramp_rst) v(xdut.phi_top) v(xdut.phi_in) v(xdut.phi_ramp) v(xdut.clr)
+ v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) {state_nodes}
tran 0.1n {stop} 0 0.2n

* rail good, controller release and analog release
meas tran t_good when v(xdut.pd_rail)={half} fall=1
meas tran t_pd_a when v(xdut.pd_a)={half} fall=last
meas tran t_analog when v(xdut.pd_analog)={half} fall=1
meas tran rail_at_pd_a find v(xdut.vddd_sw) at=$&t_pd_a
meas tran analog_before min v(xdut.pd_analog) from=0 to=$&t_pd_a
meas tran pd_a_before min v(xdut.pd_a) from=$&t_good to=$&t_pd_a

* controls from the rail-good instant, outputs throughout
{control_measures}

* sequencer from the clock after pd_a falls
let t_sample = t_pd_a + 22n
{state_measures}
.endc
.end
}]
}

# Read the measures of a run
# A measure that failed is missing from the log, and counts as a failure of
# its check rather than as a pass.
proc read_measures {log names} {
    set figures [dict create]
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    foreach name $names {
        if {[regexp -line "^$name\\s*=\\s*($number)" $log -> value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Judge one wake-up
# The analog must stay powered down until pd_a falls, pd_a must fall on the
# second clock edge after the rail is good, with the rail up, and the
# sequencer must then be in SAMPLE. The analog controls must hold their sleep
# levels from the rail-good instant, and valid and code must not move.
proc judge_wake {name log} {
    global vddd
    set half [expr {$vddd / 2.0}]
    set names {t_good t_pd_a t_analog rail_at_pd_a analog_before pd_a_before
        ramp_rst_low phi_top_low phi_in_low clr_low phi_ramp_high valid_high}
    foreach bit {0 1 2} {
        lappend names state${bit}_low state${bit}_high
    }
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend names code${bit}_low code${bit}_high
    }
    set figures [read_measures $log $names]
    set failures {}
    foreach figure $names {
        if {![dict exists $figures $figure]} {
            lappend failures "no $figure"
        }
    }
    if {[llength $failures]} {
        return [list $failures {}]
    }
    dict with figures {}

    # second clock edge after the rail is good
    set first [expr {int(ceil(($t_good - 10.05e-9) / 20e-9))}]
    set second [edge_time [expr {$first + 1}]]
    if {$t_pd_a < $second || $t_pd_a > $second + 3e-9} {
        lappend failures [format "pd_a fell at %.2f ns, the second edge after the rail was good is at %.2f ns" \
            [expr {$t_pd_a * 1e9}] [expr {$second * 1e9}]]
    }
    if {$t_analog < $t_pd_a || $analog_before < $half} {
        lappend failures "the analog left power-down before pd_a fell"
    }
    if {$pd_a_before < $half} {
        lappend failures "pd_a fell before its edge"
    }
    if {$rail_at_pd_a < 0.95 * $vddd} {
        lappend failures [format "the rail was at %.3f V when pd_a fell" $rail_at_pd_a]
    }

    # SAMPLE is state 1
    foreach bit {0 1 2} want {1 0 0} {
        set low [set state${bit}_low]
        set high [set state${bit}_high]
        if {($want && $low < $half) || (!$want && $high > $half)} {
            lappend failures "state bit $bit is not that of SAMPLE after pd_a fell"
        }
    }

    # sleep levels and held outputs
    foreach control {ramp_rst phi_top phi_in clr} {
        if {[set ${control}_low] < $half} {
            lappend failures "$control left its sleep level"
        }
    }
    if {$phi_ramp_high > $half} {
        lappend failures "phi_ramp left its sleep level"
    }
    if {$valid_high > $half} {
        lappend failures "valid rose"
    }
    foreach bit {7 6 5 4 3 2 1 0} {
        if {[set code${bit}_low] < $half && [set code${bit}_high] > $half} {
            lappend failures "code bit $bit changed"
        }
    }
    set timing [dict create rail_good_ns [expr {$t_good * 1e9}] pd_a_ns [expr {$t_pd_a * 1e9}]]
    return [list $failures $timing]
}

# Droop deck
# The controller is forced into COUNT at count 126 with its rail up, so the
# second edge takes the count from 127 to 128, where every count bit
# toggles, while the clock tree and the counter run from the decoupling.
proc droop_deck {} {
    global vddd count_phases
    set state [concat [list pd_sync {2 0} state {3 6} count {8 126} tripped {1 0}] \
        [dict map {k v} $count_phases {list 1 $v}]]
    set forced [format ".ic v(xdut.vddd_sw)=%g\n%s" $vddd [force_lines $state $vddd]]
    set count_nodes {}
    set count_measures {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend count_nodes "v(xdut.xctrl.xreg_count_$bit.net5)"
        lappend count_measures "meas tran count_$bit find v(xdut.xctrl.xreg_count_$bit.net5) at=60n"
    }
    set circuit [macro_circuit "rail droop in a count" "vpd pd_source 0 0" 10e-9 $forced]
    return [string map [list {{circuit}} $circuit {{count_nodes}} [join $count_nodes] \
        {{count_measures}} [join $count_measures \n]] {{circuit}
.control
save v(xdut.vddd_sw) i(vvddd) {count_nodes}
tran 0.1n 60n 0 0.2n
meas tran rail_min min v(xdut.vddd_sw) from=8n to=60n
meas tran rail_avg avg v(xdut.vddd_sw) from=8n to=60n
meas tran vddd_current avg i(vvddd) from=8n to=60n
{count_measures}
.endc
.end
}]
}

# runs
# The droop deck is the longest at slow_cold, so it starts first.
set jobs [list [list droop [file join $work droop] [droop_deck]]]
dict for {name state} $cases {
    lappend jobs [list $name [file join $work $name] [wake_deck $name $state]]
}
progress "running [llength $jobs] decks on $decks::workers workers"
set failed [catch {decks::run $jobs} message]
set handle [open [file join $work runs.tsv] w]
puts $handle "run\twall_s\tcpu_s\tclocks\tconversions"
foreach row $decks::run_table {
    lassign $row name seconds cpu
    progress "$name ran in $seconds s, $cpu CPU-s"
    puts $handle [format "%s\t%.1f\t%.1f\t0\t0" $name $seconds $cpu]
}
close $handle
if {$failed} {
    puts stderr "wake: $message"
    exit 1
}

set failures 0
set timing {}
dict for {name state} $cases {
    lassign [judge_wake $name [dict get $decks::results $name log]] found times
    foreach failure $found {
        progress "$name: FAIL: $failure"
    }
    if {![llength $found]} {
        progress [format "%s: rail good at %.2f ns, pd_a fell at %.2f ns" $name \
            [dict get $times rail_good_ns] [dict get $times pd_a_ns]]
    }
    incr failures [llength $found]
    if {$name eq "power_up" && [llength $times]} {
        set timing $times
    }
}

set log [dict get $decks::results droop log]
set droop [read_measures $log {rail_min rail_avg vddd_current count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7}]
if {[dict size $droop] != 11} {
    puts stderr "wake: the droop run gave [dict size $droop] of its 11 measures (see $work/droop/run.log)"
    exit 1
}
set count 0
for {set bit 0} {$bit < 8} {incr bit} {
    set count [expr {$count | (([dict get $droop count_$bit] > $vddd / 2.0) << $bit)}]
}
# The count started at 126 and runs one a clock from the first edge.
if {$count != 129} {
    progress "droop: FAIL: the count reached only $count"
    incr failures
}
progress "droop: count $count at 60 ns"

puts "failures = $failures"
if {[llength $timing]} {
    puts [format "rail_good_ns = %.3f" [expr {[dict get $timing rail_good_ns] - $release_time * 1e9}]]
    puts [format "pd_a_ns = %.3f" [expr {[dict get $timing pd_a_ns] - $release_time * 1e9}]]
}
puts [format "droop_pct = %.3f" [expr {100.0 * ($vddd - [dict get $droop rail_min]) / $vddd}]]
puts [format "rail_drop_mv = %.3f" [expr {1000.0 * ($vddd - [dict get $droop rail_avg])}]]
puts [format "count_current_ua = %.3f" [expr {-1e6 * [dict get $droop vddd_current]}]]
