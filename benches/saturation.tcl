# hipramp op-amp saturation margin

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname $bench_dir]
source [file join $root tools files.tcl]
foreach part {figures opamp_problem} {
    source [file join $root sizing $part.tcl]
}

# environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "saturation: $name is not set; run this bench through signoff"
        exit 2
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set work $::env(SIGNOFF_DIR)

# The sizing problem names the devices and the ramp levels, so the sizing run
# and this row judge the same devices at the same levels.
set problem $sizing::opamp::problem

# Circuit of the loop deck, without its title, its includes and its control block
proc loop_circuit {path} {
    set lines {}
    foreach line [lrange [split [files::read $path "loop deck"] \n] 1 end] {
        if {[regexp -nocase {^\s*\.control} $line]} {
            return [join $lines \n]
        }
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend lines $line
        }
    }
    error "the loop deck $path has no .control block"
}

# Control lines that print vds - vdss of one device in mV, as magnitudes.
# Clear the vector first, because a failed let keeps its old value.
proc margin_lines {device path model} {
    set psp "@n.xcore.$path.n$model"
    return [string map [list DEVICE $device PSP $psp] {
  unlet margin
  let margin = 1000 * (abs(PSP[vds]) - abs(PSP[vdss]))
  echo "margin_DEVICE_$level = $&margin"}]
}

proc deck {header netlist circuit levels margins} {
    return [string map [list {{header}} $header {{netlist}} $netlist {{circuit}} $circuit \
            {{levels}} $levels {{margins}} $margins] {* hipramp op-amp saturation margin
.include "{header}"
.include "{netlist}"
{circuit}

.control
set num_threads=1

* Hold the ramp at each level as the loop deck does, then read the margins
foreach level {levels}
  alterparam rst_on=0
  alterparam hold_v=0
  reset
  op
  let shift = $level - v(vrs)
  alterparam hold_v=$&shift
  reset
  op
  let ramp_level = v(ramp)
  echo "ramp_$level = $&ramp_level"
{margins}
end
echo "done = 1"
.endc
.end
}]
}

# Find the devices in the netlist that runs
puts "saturation: finding the op-amp devices in $netlist"
if {[catch {
    set instances [sizing::opamp::instances $problem [files::read $netlist netlist] \
            [files::read [file join $root spice opamp.spice] "op-amp schematic"] \
            [files::read [file join $root spice ramp_core.spice] "ramp core schematic"]]
} message]} {
    puts stderr "saturation: $message"
    exit 1
}
set margins {}
dict for {device found} $instances {
    lassign $found path model
    puts "saturation: $device is $path"
    append margins [margin_lines $device $path $model]
}

# Run the deck
set deck_path [file join $work saturation.sp]
set log_path [file join $work saturation.log]
files::write $deck_path [deck $header $netlist [loop_circuit [file join $root benches loop.sp]] \
        [join [dict get $problem levels]] $margins]
puts "saturation: running $deck_path"
if {[catch {exec ngspice -b $deck_path > $log_path 2> [file join $work saturation.err]} message]} {
    puts stderr "saturation: ngspice failed: $message"
    exit 1
}

# Read every margin and take the smallest
set expected {}
foreach level [dict get $problem levels] {
    lappend expected ramp_$level
    foreach device [sizing::opamp::margin_devices $problem] {
        lappend expected margin_${device}_$level
    }
}
if {[catch {
    set figures [sizing::figures::read $log_path $expected]
    lassign [sizing::opamp::margin $problem $figures] worst device level
} message]} {
    puts stderr "saturation: $message"
    exit 1
}
# Refuse a margin read where the hold missed its ramp level.
foreach at [dict get $problem levels] {
    if {abs([dict get $figures ramp_$at] - $at) > 0.005} {
        puts stderr "saturation: the ramp sat at [dict get $figures ramp_$at] V where the hold asked for $at V"
        exit 1
    }
}
foreach at [dict get $problem levels] {
    set row {}
    foreach name [sizing::opamp::margin_devices $problem] {
        lappend row "$name [format %.0f [dict get $figures margin_${name}_$at]]"
    }
    puts "saturation: ramp [format %.3f [dict get $figures ramp_$at]] V: [join $row {, }] mV"
}
puts "saturation: smallest vds - vdss [format %.1f $worst] mV, $device ([lindex [dict get $instances $device] 0]) at $level V"
puts "margin_mv = [format %.2f $worst]"
