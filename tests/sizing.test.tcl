# Sizing driver tests

set sizing_tests [file dirname [file normalize [info script]]]
foreach part {figures cost simplex pool opamp_problem} {
    source [file join $sizing_tests .. sizing $part.tcl]
}
set sizing_rundir [file join /tmp hipramp-sizing-tests-[pid]]

# Op-amp problem without sizes, for the stand-in op-amp and the case files
set sizing_stub $sizing::opamp::problem
dict set sizing_stub parameters {}
dict set sizing_stub area {}
dict set sizing_stub margins {nmos {xm3 xm4 xm5} pmos {xm1 xm2 xmt xm6}}

# Read the typed figures of Table 4 as measures, with one corner holding one column
proc table4 {column} {
    set handle [open [file join $::sizing_tests fixtures parallel_sizing_table4.txt] r]
    set measures {}
    set values [dict create]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign $line name direction goal penalty human computer
        lappend measures [dict create name $name quantity $name direction $direction \
                goal $goal penalty $penalty corners {worst}]
        dict set values $name [expr {$column eq "human" ? $human : $computer}]
    }
    close $handle
    return [list $measures $values]
}

# Good outcome of one corner
proc good {measures} {
    dict create status ok measures $measures
}

# Outcome of a case file, read as the tt corner of the op-amp problem
proc case_outcome {name} {
    set path [file join $::sizing_tests cases $name]
    sizing::cost::outcome [list sizing::opamp::measures $::sizing_stub tt {}] \
            [dict create log $path status 0 reason ""]
}

# Score with one corner failed and the others good
proc failed_score {outcome} {
    set measures {{name gain quantity gain direction max goal 60 penalty 1 corners {tt slow_cold}}}
    sizing::cost::score $measures [dict create tt $outcome slow_cold [good {gain 80}]]
}

# Failed columns in the human design: gain (60 - 57.2)/1 = 2.8,
# bandwidth (100 - 83.5)/10 = 1.65, rms noise (3.75 - 3)/0.1 = 7.5,
# spot noise (16.7 - 15)/1 = 1.7, overshoot (0.11 - 0.1)/0.01 = 1.0,
# slew rate (20 - 13.3)/1 = 6.7, settling (11.3 - 10)/1 = 1.3,
# rise (13.5 - 10)/1 = 3.5, fall (13.6 - 10)/1 = 3.6. The other five
# measures meet their goals and add 0. Total 29.75.
case "sizer: cost of the human design, Table 4" {
    lassign [table4 human] measures values
    set score [sizing::cost::score $measures [dict create worst [good $values]]]
    assert_near [dict get $score cost] 29.75 1e-9 "cost"
    assert_equal [dict get $score failed] 0 "failed"
}

# Only the gain fails in the computer design: (60 - 56.1)/1 = 3.9.
case "sizer: cost of the computer design, Table 4" {
    lassign [table4 computer] measures values
    set score [sizing::cost::score $measures [dict create worst [good $values]]]
    assert_near [dict get $score cost] 3.9 1e-9 "cost"
}

# Spread the human column over three corners, each measure's Table 4 value at
# one corner in turn and better values at the other two, so the cost is 29.75 again.
case "sizer: Table 4 spread over three corners" {
    lassign [table4 human] measures values
    set corners {a b c}
    set spread {}
    foreach measure $measures {
        dict set measure corners $corners
        lappend spread $measure
    }
    set outcomes [dict create]
    set index 0
    foreach corner $corners {
        set corner_values [dict create]
        set row 0
        foreach measure $measures {
            set name [dict get $measure name]
            set value [dict get $values $name]
            if {$row % 3 != $index} {
                set better [expr {abs($value) * 0.05 + 1.0}]
                set value [expr {[dict get $measure direction] eq "max" ? $value + $better : $value - $better}]
            }
            dict set corner_values $name $value
            incr row
        }
        dict set outcomes $corner [good $corner_values]
        incr index
    }
    set score [sizing::cost::score $spread $outcomes]
    assert_near [dict get $score cost] 29.75 1e-9 "cost"
    set term [lindex [dict get $score terms] 3]
    assert_equal [dict get $term corner] a "corner of the gain"
}

case "sizer: worst of a maximised measure, either order" {
    lassign [sizing::cost::worst max {tt 72.0 slow_cold 61.5}] value corner
    assert_near $value 61.5 0 "worst"
    assert_equal $corner slow_cold "corner"
    lassign [sizing::cost::worst max {tt 61.5 slow_cold 72.0}] value corner
    assert_near $value 61.5 0 "worst"
    assert_equal $corner tt "corner"
}

case "sizer: worst of a minimised measure, either order" {
    lassign [sizing::cost::worst min {tt 24.0 fast_hot 31.0}] value corner
    assert_near $value 31.0 0 "worst"
    assert_equal $corner fast_hot "corner"
    lassign [sizing::cost::worst min {tt 31.0 fast_hot 24.0}] value corner
    assert_near $value 31.0 0 "worst"
    assert_equal $corner tt "corner"
}

# Gain 58 dB against 60 dB with penalty 1 dB costs 2, and current 33 uA
# against 30 uA with penalty 1 uA costs 3, whichever corner holds them.
case "sizer: cost of unequal corners, both orders" {
    set measures {
        {name gain quantity gain direction max goal 60 penalty 1 corners {tt slow_cold}}
        {name current quantity current direction min goal 30 penalty 1 corners {tt slow_cold}}
    }
    set first [dict create tt [good {gain 70 current 33}] slow_cold [good {gain 58 current 20}]]
    set second [dict create tt [good {gain 58 current 20}] slow_cold [good {gain 70 current 33}]]
    assert_near [dict get [sizing::cost::score $measures $first] cost] 5.0 1e-12 "first order"
    assert_near [dict get [sizing::cost::score $measures $second] cost] 5.0 1e-12 "second order"
}

case "sizer: worst refuses bad input" {
    assert_error {sizing::cost::worst max {}} "*no corner values*"
    assert_error {sizing::cost::worst max {tt abc}} "*not a number*"
    assert_error {sizing::cost::worst up {tt 1}} "*max or min*"
}

# The good log is the bench's output on the stand-in op-amp at tt. Its worst
# margin is the reset mode's, 62.0969 deg against 62.7504 deg at 0.85 V, and
# its smallest saturation margin is xm5's at 0.25 V, 100.312 mV.
case "sizer: good ngspice output reads" {
    set figures [sizing::figures::read [file join $sizing_tests cases sizing_good.log] \
            [sizing::opamp::expected $sizing_stub tt]]
    assert_near [dict get $figures gain_0.55] 56.3178 1e-9 "gain at 0.55 V"
    assert_near [dict get $figures supply_ua] 15.3137 1e-9 "supply current"
    assert_near [dict get $figures pm_reset] 62.0969 1e-9 "reset margin"
    set outcome [case_outcome sizing_good.log]
    assert_equal [dict get $outcome status] ok "status"
    assert_near [dict get $outcome measures gain] 53.7705 1e-9 "worst gain"
    assert_near [dict get $outcome measures pm] 62.0969 1e-9 "worst phase margin"
    assert_near [dict get $outcome measures ugf] 11.5876 1e-9 "reset crossing"
    assert_near [dict get $outcome measures saturation] 100.312 1e-9 "saturation margin"
    assert_equal [dict get $outcome measures saturation_at] "xm5 at 0.25 V" "saturation device"
}

case "sizer: absent ngspice output fails" {
    set path [file join $sizing_tests cases sizing_absent.log]
    assert_error {sizing::figures::read $path} "*output missing*does not exist*"
    set score [failed_score [case_outcome sizing_absent.log]]
    assert_near [dict get $score cost] $sizing::cost::failed_cost 0 "cost"
    assert_equal [dict get $score failed] 1 "failed"
}

case "sizer: missing figures fail" {
    set path [file join $sizing_tests cases sizing_missing.log]
    set expected [sizing::opamp::expected $sizing_stub tt]
    assert_error {sizing::figures::read $path $expected} "*missing figures*ugf_0.55, pm_0.55*"
    set score [failed_score [case_outcome sizing_missing.log]]
    assert_near [dict get $score cost] $sizing::cost::failed_cost 0 "cost"
}

case "sizer: empty ngspice output fails" {
    set path [file join $sizing_tests cases sizing_empty.log]
    assert_error {sizing::figures::read $path} "*output empty*"
    set score [failed_score [case_outcome sizing_empty.log]]
    assert_near [dict get $score cost] $sizing::cost::failed_cost 0 "cost"
}

case "sizer: truncated ngspice output fails" {
    set path [file join $sizing_tests cases sizing_truncated.log]
    assert_error {sizing::figures::read $path} "*output truncated*"
    set score [failed_score [case_outcome sizing_truncated.log]]
    assert_near [dict get $score cost] $sizing::cost::failed_cost 0 "cost"
    assert_equal [string match "*tt: ngspice output truncated*" [dict get $score reason]] 1 "reason"
}

case "sizer: garbled ngspice output fails" {
    set path [file join $sizing_tests cases sizing_garbled.log]
    assert_error {sizing::figures::read $path} "*output garbled*gain_0.55*"
    set score [failed_score [case_outcome sizing_garbled.log]]
    assert_near [dict get $score cost] $sizing::cost::failed_cost 0 "cost"
}

case "sizer: failed measurement fails" {
    set path [file join $sizing_tests cases sizing_meas_failed.log]
    assert_error {sizing::figures::read $path} "*ngspice reported an error*meas ac ugf*failed!*"
    set score [failed_score [case_outcome sizing_meas_failed.log]]
    assert_near [dict get $score cost] $sizing::cost::failed_cost 0 "cost"
}

case "sizer: ngspice exit status fails the trial" {
    set path [file join $sizing_tests cases sizing_good.log]
    set outcome [sizing::cost::outcome [list sizing::opamp::measures $sizing_stub tt {}] \
            [dict create log $path status 1 reason ""]]
    assert_equal [dict get $outcome status] failed "status"
    assert_near [dict get [failed_score $outcome] cost] $sizing::cost::failed_cost 0 "cost"
}

# Bowl with its bottom at (0.3, 0.7, 0.55), value 2 there
proc bowl {point} {
    lassign $point x y z
    expr {2.0 + ($x - 0.3)**2 + 4.0 * ($y - 0.7)**2 + 2.0 * ($z - 0.55)**2}
}

case "sizer: simplex finds the bottom of a bowl" {
    set result [sizing::simplex::minimize bowl {0.9 0.1 0.1} 0.1 300]
    lassign [dict get $result point] x y z
    assert_near $x 0.3 1e-3 "x"
    assert_near $y 0.7 1e-3 "y"
    assert_near $z 0.55 1e-3 "z"
    assert_near [dict get $result value] 2.0 1e-6 "value"
    assert_equal [dict get $result evaluations] 300 "evaluations"
}

case "sizer: simplex stays in the box and is repeatable" {
    proc edge_bowl {point} {
        lassign $point x y
        expr {($x + 0.5)**2 + ($y - 0.5)**2}
    }
    set first [sizing::simplex::minimize edge_bowl {0.8 0.8} 0.1 80]
    set second [sizing::simplex::minimize edge_bowl {0.8 0.8} 0.1 80]
    assert_equal [dict get $first history] [dict get $second history] "history"
    lassign [dict get $first point] x y
    assert_near $x 0.0 1e-9 "x on the edge"
    assert_near $y 0.5 1e-3 "y"
}

case "sizer: simplex stops at the target" {
    set result [sizing::simplex::minimize bowl {0.9 0.1 0.1} 0.1 300 2.01]
    assert_equal [dict get $result stopped] target "stopped by"
    assert_equal [expr {[dict get $result value] <= 2.01}] 1 "value at the target"
    assert_equal [expr {[dict get $result evaluations] < 300}] 1 "before the budget"
}

# Divider deck whose output is 1k / (r + 1k)
proc divider {r} {
    return "divider $r\nv1 a 0 1\nr1 a b $r\nr2 b 0 1k\n.control\nop\nlet ratio = v(b)\necho \"ratio = \$&ratio\"\necho \"done = 1\"\n.endc\n.end\n"
}

case "sizer: pool returns every job under its own corner" {
    set jobs {}
    foreach {name r} {tt 1k slow_cold 3k fast_hot 9k extra 4k} {
        lappend jobs [dict create name $name deck [divider $r]]
    }
    foreach workers {3 1} {
        set results [sizing::pool::run $jobs $workers [file join $sizing_rundir pool$workers]]
        assert_equal [lsort [dict keys $results]] {extra fast_hot slow_cold tt} "names with $workers workers"
        foreach {name expected} {tt 0.5 slow_cold 0.25 fast_hot 0.1 extra 0.2} {
            set figures [sizing::figures::read [dict get $results $name log] {ratio}]
            assert_near [dict get $figures ratio] $expected 1e-9 "$name with $workers workers"
            assert_equal [dict get $results $name status] 0 "$name status"
        }
        set folders {}
        dict for {name result} $results {
            lappend folders [dict get $result folder]
        }
        assert_equal [llength [lsort -unique $folders]] $workers "folders used"
    }
    set handle [open [file join $sizing_rundir pool3 worker2 .spiceinit] r]
    set init [read $handle]
    close $handle
    assert_equal [string match "*set num_threads=1*" $init] 1 "one thread"
}

case "sizer: sizes map to the unit box and back" {
    set problem $sizing::opamp::problem
    set start [sizing::opamp::sizes $problem [sizing::opamp::start $problem]]
    foreach parameter [dict get $problem parameters] {
        assert_near [dict get $start [dict get $parameter name]] [dict get $parameter start] 1e-9 \
                [dict get $parameter name]
    }
    set low [sizing::opamp::sizes $problem [lrepeat [llength [dict get $problem parameters]] 0.0]]
    assert_near [dict get $low l_out] 0.13 1e-9 "lower bound"
}

# A gain of 70 dB at 0.55 V falls 6.02 dB to 63.98 dB. From 0.30 V (66 dB) to
# 0.20 V (60 dB) that happens 2.02/6 of the way, at 0.26633 V. Above, from
# 0.90 V (68 dB) to 1.00 V (58 dB) it happens 4.02/10 of the way, at 0.9402 V.
case "sizer: swing from a gain curve, known answer" {
    set curve {0.10 40 0.20 60 0.30 66 0.55 70 0.90 68 1.00 58 1.10 30}
    lassign [sizing::opamp::swing $curve 0.55] low high
    assert_near $low [expr {0.30 - 0.1 * (66 - (70 - 20 * log10(2))) / 6.0}] 1e-9 "low end"
    assert_near $high [expr {0.90 + 0.1 * (68 - (70 - 20 * log10(2))) / 10.0}] 1e-9 "high end"
}

# The loop bench, benches/loop.sp through signoff, gives 62.1 deg at tt with
# the same stand-in op-amp in the ramp core, worst in reset mode.
case "sizer: op-amp bench on the stub at tt" {
    set stub [file join $sizing_tests cases opamp_stub.spice]
    set jobs [list [dict create name tt deck [sizing::opamp::deck $sizing_stub tt {} $stub]]]
    set results [sizing::pool::run $jobs 1 [file join $sizing_rundir bench]]
    set outcome [sizing::cost::outcome [list sizing::opamp::measures $sizing_stub tt {}] [dict get $results tt]]
    assert_equal [dict get $outcome status] ok "status"
    assert_near [dict get $outcome measures gain] 53.77 0.5 "gain"
    assert_near [dict get $outcome measures pm] 62.1 2 "phase margin"
    assert_near [dict get $outcome measures saturation] 100.3 5 "saturation margin"
    assert_near [dict get $outcome measures current] 15.3 1 "current"
}

# Write a scratch netlist and return its path
proc scratch_netlist {name text} {
    file mkdir $::sizing_rundir
    set path [file join $::sizing_rundir $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

case "sizer: trial sizes replace the .subckt defaults" {
    set path [scratch_netlist amp.spice ".subckt opamp a b params: w_pair=1u\n+ l_pair=2u\nm1 a b a b nch w={w_pair} l={l_pair}\n.ends opamp\n"]
    set text [sizing::opamp::sized_netlist $sizing::opamp::problem {w_pair 10.78 l_pair 3.54} $path]
    assert_equal [lindex [split $text \n] 0] ".subckt opamp a b params: w_pair=10.78u  l_pair=3.54u" "subckt line"
    assert_equal [string match "*w={w_pair} l={l_pair}*" $text] 1 "device line kept"
    assert_error {sizing::opamp::sized_netlist $sizing::opamp::problem {w_out 2.5} $path} "*no parameter w_out*"
}

case "sizer: sized netlist needs exactly one .subckt line" {
    set none [scratch_netlist none.spice "* empty\n"]
    assert_error {sizing::opamp::sized_netlist $sizing::opamp::problem {} $none} "*holds 0 .subckt opamp lines*"
    set two [scratch_netlist two.spice ".subckt opamp a\n.ends\n.subckt opamp b\n.ends\n"]
    assert_error {sizing::opamp::sized_netlist $sizing::opamp::problem {} $two} "*holds 2 .subckt opamp lines*"
}

case "sizer: block netlist reads the op-amp supply current" {
    set path [scratch_netlist core.spice ".include opamp.spice\n.subckt core vdda vssa x\nxop vdda vssa pd_i ib\n+ vrs vg out opamp ; integrator\nr1 x vssa 1k\n.ends core\n"]
    set lines [split [sizing::opamp::block_netlist $sizing::opamp::problem $path] \n]
    assert_equal [lsearch -glob $lines .include*] -1 "op-amp include dropped"
    assert_equal [lsearch -exact $lines "xop vdda_vop vssa pd_i ib vrs vg out opamp"] 1 "instance on the probe"
    assert_equal [lsearch -exact $lines "vop vdda vdda_vop 0"] 2 "probe source"
    assert_equal [lsearch -exact $lines "r1 x vssa 1k"] 3 "other lines kept"
}

case "sizer: netlists are read once a run" {
    set path [scratch_netlist once.spice ".subckt core a\nr1 a 0 1k\n.ends\n"]
    set first [sizing::opamp::block_netlist $sizing::opamp::problem $path]
    scratch_netlist once.spice ".subckt core a\nr1 a 0 2k\n.ends\n"
    assert_equal [sizing::opamp::block_netlist $sizing::opamp::problem $path] $first "second read"
}

case "sizer: block netlist refuses another include" {
    set path [scratch_netlist other.spice ".include comparator.spice\n.subckt core a\n.ends\n"]
    assert_error {sizing::opamp::block_netlist $sizing::opamp::problem $path} "*includes comparator.spice*"
}

case "sizer: deck blocks need exactly one op-amp" {
    set amp [scratch_netlist amp_only.spice ".subckt opamp a b params: w_pair=1u\n.ends opamp\n"]
    set problem $sizing_stub
    dict set problem cells [list [scratch_netlist no_amp.spice ".subckt core a\nr1 a 0 1k\n.ends\n"]]
    assert_error {sizing::opamp::cells $problem {} $amp} "*hold 0 instances of opamp*"
    set twice ".subckt core vdda\nxa vdda 0 opamp\nxb vdda 0 opamp\n.ends\n"
    dict set problem cells [list [scratch_netlist two_amps.spice $twice]]
    assert_error {sizing::opamp::cells $problem {} $amp} "*hold 2 instances of opamp*"
    dict set problem cells [list [scratch_netlist one_amp.spice ".subckt core vdda\nxa vdda 0 opamp\n.ends\n"]]
    assert_equal [string match "*vop vdda vdda_vop 0*" [sizing::opamp::cells $problem {} $amp]] 1 "one op-amp"
}

# Figures of one corner with every phase margin at 70 deg but one
proc margins_log {name low_figure} {
    set lines {"supply_ua = 27.0" "ugf_reset = 7.5"}
    foreach figure {pm_reset pm_0.25 pm_0.55 pm_0.85} {
        lappend lines "$figure = [expr {$figure eq $low_figure ? 58.5 : 70.0}]"
    }
    foreach level {0.25 0.55 0.85} {
        lappend lines "gain_$level = 71.0" "ugf_$level = 6.8"
        foreach device [sizing::opamp::margin_devices $::sizing_stub] {
            lappend lines "margin_${device}_$level = 120.0"
        }
    }
    foreach level [sizing::opamp::scan_levels $::sizing::opamp::problem tt] {
        lappend lines "scan_$level = 70.0"
    }
    lappend lines "done = 1"
    scratch_netlist $name [join $lines \n]\n
}

# The worst margin is 58.5 deg wherever it lies, and the crossing is the reset mode's
case "sizer: phase margin is the worst of reset and ramp modes, either order" {
    foreach low {pm_reset pm_0.85 pm_0.25} {
        set path [margins_log margins_$low.log $low]
        set measures [sizing::opamp::measures $sizing_stub tt {} $path]
        assert_near [dict get $measures pm] 58.5 1e-12 "worst with $low low"
        assert_near [dict get $measures ugf] 7.5 1e-12 "crossing with $low low"
    }
}

# Figures of two devices at the three levels, 100 mV everywhere but one
proc saturation_figures {device level value} {
    set figures [dict create]
    foreach name {xna xnb} {
        foreach at {0.25 0.55 0.85} {
            dict set figures margin_${name}_$at [expr {$name eq $device && $at eq $level ? $value : 100.0}]
        }
    }
    return $figures
}

set saturation_problem [dict create levels {0.25 0.55 0.85} margins {nmos {xna} pmos {xnb}}]

case "sizer: saturation margin, known answer" {
    lassign [sizing::opamp::margin $saturation_problem [saturation_figures xnb 0.55 42.5]] value device level
    assert_near $value 42.5 0 "margin"
    assert_equal $device xnb "device"
    assert_equal $level 0.55 "level"
}

# The smallest margin is found at the first device and level, and at the last
case "sizer: saturation margin is the worst wherever it lies, either order" {
    foreach {device level} {xna 0.25 xnb 0.85} {
        lassign [sizing::opamp::margin $saturation_problem [saturation_figures $device $level -12.0]] value found at
        assert_near $value -12.0 0 "margin at $device $level"
        assert_equal "$found $at" "$device $level" "place"
    }
    set figures [saturation_figures xna 0.25 61.0]
    dict set figures margin_xnb_0.85 60.0
    assert_equal [lrange [sizing::opamp::margin $saturation_problem $figures] 1 2] {xnb 0.85} "unequal worst values"
    set figures [saturation_figures xna 0.25 60.0]
    dict set figures margin_xnb_0.85 61.0
    assert_equal [lrange [sizing::opamp::margin $saturation_problem $figures] 1 2] {xna 0.25} "the other order"
}

case "sizer: saturation margin refuses a missing or garbled figure" {
    set figures [saturation_figures xna 0.25 50.0]
    dict unset figures margin_xnb_0.55
    assert_error {sizing::opamp::margin $saturation_problem $figures} "*no saturation margin margin_xnb_0.55*"
    set figures [saturation_figures xna 0.25 50.0]
    dict set figures margin_xna_0.85 "1.2.3"
    assert_error {sizing::opamp::margin $saturation_problem $figures} "*margin_xna_0.85 is not a number*"
    assert_error {sizing::opamp::margin [dict create levels {0.25} margins {nmos {} pmos {}}] {}} "*no devices*"
}

# Read a case file
proc case_text {name} {
    set handle [open [file join $::sizing_tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

set flat_problem [dict create levels {0.25} margins {nmos {xna xnb xno} pmos {xpa xpa2 xpb xpb2}}]

# The pair halves xpa and xpa2 merge into X12, and X13 and X20 hold their
# drain and source the other way round
case "sizer: saturation devices found in a flat core by their nets" {
    set found [sizing::opamp::instances $flat_problem [case_text sizing_flat_core.spice] \
            [case_text sizing_flat_opamp.spice] [case_text sizing_flat_schematic.spice]]
    set expected {xna {x20 sg13_lv_nmos} xnb {x21 sg13_lv_nmos} xno {x30 sg13_lv_nmos}
        xpa {x12 sg13_lv_pmos} xpa2 {x12 sg13_lv_pmos} xpb {x13 sg13_lv_pmos} xpb2 {x13 sg13_lv_pmos}}
    dict for {device place} $expected {
        assert_equal [dict get $found $device] $place $device
    }
}

case "sizer: saturation devices keep their names in a schematic core" {
    set netlist "[case_text sizing_flat_opamp.spice]\n[case_text sizing_flat_schematic.spice]"
    set found [sizing::opamp::instances $flat_problem $netlist \
            [case_text sizing_flat_opamp.spice] [case_text sizing_flat_schematic.spice]]
    assert_equal [dict get $found xnb] {xop.xnb sg13_lv_nmos} "sink"
    assert_equal [dict get $found xpb2] {xop.xpb2 sg13_lv_pmos} "pair half"
}

case "sizer: saturation lookup refuses a missing or doubled transistor" {
    set opamp [case_text sizing_flat_opamp.spice]
    set schematic [case_text sizing_flat_schematic.spice]
    set core [case_text sizing_flat_core.spice]
    set doubled [string map {".ends ramp_core" "X40 amp_out xop_f_b vssa vssa sg13_lv_nmos w=4u l=1u ng=1\n.ends ramp_core"} $core]
    assert_error {sizing::opamp::instances $flat_problem $doubled $opamp $schematic} "*xno matches 2 transistors*"
    set missing [string map {"X30 amp_out" "X30 n_y"} $core]
    assert_error {sizing::opamp::instances $flat_problem $missing $opamp $schematic} "*xno matches 0 transistors*"
    assert_error {sizing::opamp::instances $flat_problem "* empty\n" $opamp $schematic} "*no complete .subckt ramp_core*"
    set problem $flat_problem
    dict set problem margins nmos {xna xnz}
    assert_error {sizing::opamp::instances $problem $core $opamp $schematic} "*has no device xnz*"
}

case "sizer: problem matches the op-amp netlist" {
    sizing::opamp::check_netlist $sizing::opamp::problem \
            [file join $sizing_tests .. spice opamp.spice]
}

file delete -force $sizing_rundir
