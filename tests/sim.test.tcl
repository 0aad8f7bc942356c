# Conversion run through signoff sim

set sim_root [file dirname [file dirname [file normalize [info script]]]]
set sim_cases [file join $sim_root tests cases]
source [file join $sim_root tools sim.tcl]

proc sim_case {name} {
    global sim_cases
    return [files::read [file join $sim_cases $name]]
}

# Stand in for signoff
# The stub copies a bench log and a values table where signoff sim leaves
# them, prints its arguments and exits with the given status.
set sim_work [file join $sim_root build tests sim]
set sim_stub [file join $sim_work bin signoff]
file mkdir [file dirname $sim_stub]
files::write $sim_stub {#!/bin/sh
echo "signoff stub: $* with inputs $HIPRAMP_INPUTS"
folder=build/signoff/hipramp.sim.adc/spec
mkdir -p $folder/adc/tt
if [ -n "$SIM_CASE_LOG" ]; then cp "$SIM_CASE_LOG" $folder/adc/tt/command.log; fi
if [ -n "$SIM_CASE_VALUES" ]; then cp "$SIM_CASE_VALUES" $folder/values.csv; fi
exit "$SIM_CASE_STATUS"
}
file attributes $sim_stub -permissions 0755

# Run the script on the stub from an empty project folder
# Return the exit status and both streams together.
proc sim_run {log values status {search_path ""} {earlier clear}} {
    global sim_root sim_cases sim_work sim_stub
    if {$earlier ne "keep"} {
        file delete -force [file join $sim_work build]
    }
    set saved_path $::env(PATH)
    set ::env(PATH) [expr {$search_path eq "" ? "[file dirname $sim_stub]:$saved_path" : $search_path}]
    set ::env(SIM_CASE_LOG) [expr {$log eq "" ? "" : [file join $sim_cases $log]}]
    set ::env(SIM_CASE_VALUES) [expr {$values eq "" ? "" : [file join $sim_cases $values]}]
    set ::env(SIM_CASE_STATUS) $status
    set here [pwd]
    cd $sim_work
    set failed [catch {exec [info nameofexecutable] [file join $sim_root tools sim.tcl] \
        signoff/hipramp.toml tt 0.55 2>@1} output options]
    cd $here
    set ::env(PATH) $saved_path
    unset ::env(SIM_CASE_LOG) ::env(SIM_CASE_VALUES) ::env(SIM_CASE_STATUS)
    set code 0
    if {$failed} {
        set code -1
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] eq "CHILDSTATUS"} {
            set code [lindex $reason 2]
        }
    }
    return [list $code $output]
}

# figures read from the bench log of a 0.55 V run at tt
case "sim: figures of one conversion, known answer" {
    set figures [adc_measure::read_figures [sim_case sim_good.log] [sim::required 0.55]]
    set lines [sim::summary $figures 0.55 tt]
    assert_equal [lindex $lines 0] "0.55 V gives code 127 at tt, with trim code 20" "code line"
    assert_equal [lindex $lines 1] "wake-up 4.532 us, active power 60.19 uW" "wake-up line"
    if {![string match "*need both 0.25 and 0.85 V*" [lindex $lines end]]} {
        error "no word on the code error: '[lindex $lines end]'"
    }
}

case "sim: both ends of the range ask for the code error" {
    set names [sim::required {0.25 0.55 0.85}]
    foreach name {code_0p25 code_0p55 code_0p85 err_max_lsb raw_offset_lsb wakeup_us} {
        if {$name ni $names} {
            error "$name is not required"
        }
    }
    if {"err_max_lsb" in [sim::required 0.55]} {
        error "a single input asks for the code error"
    }
}

case "sim: a missing figure, a garbled line and a failed bench fail" {
    foreach {name pattern} {
        sim_missing.log "*missing*wakeup_us*"
        sim_garbled.log "*wakeup_us has no number*"
        sim_failed.log "*missing*code_0p55*"
    } {
        assert_error {adc_measure::read_figures [sim_case $name] [sim::required 0.55]} $pattern
        puts -nonewline "($name) "
    }
}

case "sim: rows that signoff took, known answer" {
    set rows [sim::accepted_rows [sim_case sim_values_good.csv] tt]
    assert_equal [llength $rows] 9 "rows at tt"
    assert_equal [lindex $rows 0] wakeup "first row"
}

case "sim: an empty or garbled values table fails" {
    assert_error {sim::accepted_rows [sim_case sim_values_failed.csv] tt} "*no figure*"
    assert_error {sim::accepted_rows [sim_case sim_values_good.csv] slow_cold} "*no figure*"
    assert_error {sim::accepted_rows [sim_case sim_values_garbled.csv] tt} "*garbled line*"
    assert_error {sim::accepted_rows "" tt} "*no header*"
}

case "sim: a run that gave its figures passes despite the status of signoff" {
    lassign [sim_run sim_good.log sim_values_good.csv 1] code output
    assert_equal $code 0 "exit status"
    foreach text {
        "signoff stub: sim signoff/hipramp.toml adc --corner tt --samples 0 with inputs 0.55"
        "sim: 0.55 V gives code 127 at tt, with trim code 20"
        "sim: wake-up 4.532 us, active power 60.19 uW"
    } {
        if {[string first $text $output] < 0} {
            error "no line '$text' in: $output"
        }
    }
}

case "sim: a failed bench, a signoff error and a missing tool fail" {
    foreach {what arguments pattern} [list \
        "failed bench" {sim_failed.log sim_values_failed.csv 1} "*no figure from the run*" \
        "signoff error" {sim_good.log sim_values_good.csv 2} "*exited with 2*" \
        "no bench log" {"" sim_values_good.csv 1} "*no bench log*" \
        "no signoff" [list sim_good.log sim_values_good.csv 0 /nonexistent] "*did not run*"] {
        lassign [sim_run {*}$arguments] code output
        if {$code != 1 || ![string match $pattern $output]} {
            error "$what: status $code, output: $output"
        }
        puts -nonewline "($what) "
    }
}

case "sim: a log from an earlier run is not read" {
    lassign [sim_run sim_good.log sim_values_good.csv 1] code output
    assert_equal $code 0 "first run"
    set log [file join $sim_work build signoff hipramp.sim.adc spec adc tt command.log]
    file mtime $log [expr {[clock seconds] - 3600}]
    lassign [sim_run "" sim_values_good.csv 1 "" keep] code output
    if {$code != 1 || ![string match "*no bench log*" $output]} {
        error "the old log was read: status $code, output: $output"
    }
}
