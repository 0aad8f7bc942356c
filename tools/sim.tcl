# One conversion through signoff sim

set sim_tools [file dirname [file normalize [info script]]]
source [file join $sim_tools files.tcl]
source [file join [file dirname $sim_tools] benches adc_measure.tcl]
package require csv

namespace eval sim {
    # figures of every run of the adc bench with the model characterised
    variable figures {
        trim_code count_trim_mv count_mv count_drift_pct vrs_settle_mv vrs_release_mv wakeup_us
        active_power_uw raw_gain_error_pct model_err_max_lsb model_code_difference dnl_max_lsb sndr_db
    }
}

# List the figures that a run of these inputs must print
proc sim::required {inputs} {
    variable figures
    set names $figures
    foreach input $inputs {
        lappend names code_[string map {. p} $input]
    }
    # The bench draws the two-point line only when both of its ends convert.
    if {"0.25" in $inputs && "0.85" in $inputs} {
        lappend names err_max_lsb raw_offset_lsb
    }
    return $names
}

# List the rows that signoff took from the run at a corner
# signoff leaves the figures of a failed run out of values.csv, so a run
# that gave no row there failed, whatever its log holds.
proc sim::accepted_rows {text corner} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv has no header line"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != 5
            || ![string is double -strict [lindex $fields 2]]} {
            error "values.csv has a garbled line: '$line'"
        }
        if {[lindex $fields 1] eq $corner} {
            lappend rows [lindex $fields 0]
        }
    }
    if {![llength $rows]} {
        error "signoff took no figure from the run at $corner"
    }
    return $rows
}

# Write the figures as a few plain lines
proc sim::summary {figures inputs corner} {
    set lines {}
    foreach input $inputs {
        lappend lines [format "%s V gives code %s at %s, with trim code %s" \
            $input [dict get $figures code_[string map {. p} $input]] $corner [dict get $figures trim_code]]
    }
    lappend lines [format "wake-up %.3f us, active power %.2f uW" \
        [dict get $figures wakeup_us] [dict get $figures active_power_uw]]
    lappend lines [format "count size %.4f mV at 27 C and 1.2 V, %.4f mV at the corner (drift %.3f %%), raw gain error %.3f %%" \
        [dict get $figures count_trim_mv] [dict get $figures count_mv] [dict get $figures count_drift_pct] \
        [dict get $figures raw_gain_error_pct]]
    lappend lines [format "vrs within %.4f mV of its level before the count, dips %.3f mV after the reset release" \
        [dict get $figures vrs_settle_mv] [dict get $figures vrs_release_mv]]
    lappend lines [format "model against the circuit %.4f LSB (code difference %s), model DNL %.4f LSB, model SNDR %.2f dB" \
        [dict get $figures model_err_max_lsb] [dict get $figures model_code_difference] \
        [dict get $figures dnl_max_lsb] [dict get $figures sndr_db]]
    if {[dict exists $figures err_max_lsb]} {
        lappend lines [format "code error %.4f LSB and raw offset %.3f LSB against the two-point line" \
            [dict get $figures err_max_lsb] [dict get $figures raw_offset_lsb]]
    } else {
        lappend lines "no code error or raw offset, which need both 0.25 and 0.85 V, so signoff lists those rows as not measured"
    }
    return $lines
}

# Run signoff sim and read what the conversion printed
# signoff sim exits 1 whenever a row has no figure, as the code error and
# raw offset rows have none from a single input, so its status alone does
# not tell a failed run. A status other than 0 or 1 still fails.
proc sim::run {config corner inputs} {
    set ::env(HIPRAMP_INPUTS) $inputs
    set folder [file join build signoff [file rootname [file tail $config]].sim.adc spec]
    set log [file join $folder adc $corner command.log]
    puts "sim: converting $inputs V at $corner with signoff sim"
    flush stdout
    set started [clock seconds]
    if {[catch {exec signoff sim $config adc --corner $corner --samples 0 >@ stdout 2>@ stderr} message options]} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "signoff sim did not run: $message"
        }
        set status [lindex $reason 2]
        if {$status != 1} {
            error "signoff sim exited with $status"
        }
    }

    # Read only files that this run wrote.
    set values [file join $folder values.csv]
    foreach {path what} [list $log "bench log" $values "values table"] {
        if {![file isfile $path] || [file mtime $path] < $started} {
            error "signoff sim wrote no $what $path"
        }
    }
    accepted_rows [files::read $values "values table"] $corner
    if {[catch {adc_measure::read_figures [files::read $log "bench log"] [required $inputs]} figures]} {
        error "$figures (see $log)"
    }
    return $figures
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv config corner
    set inputs [lrange $::argv 2 end]
    set usable [expr {[llength $::argv] >= 3}]
    foreach input $inputs {
        if {![string is double -strict $input]} {
            set usable 0
        }
    }
    if {!$usable} {
        puts stderr "usage: tclsh tools/sim.tcl CONFIG CORNER INPUT_VOLTS..."
        exit 2
    }
    if {[catch {sim::run $config $corner $inputs} figures]} {
        puts "sim: FAIL: $figures"
        exit 1
    }
    puts ""
    foreach line [sim::summary $figures $inputs $corner] {
        puts "sim: $line"
    }
}
