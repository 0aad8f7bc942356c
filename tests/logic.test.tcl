# Logic bench counts and runs

set logic_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $logic_root benches logic.tcl]

# Run the bench script with SIGNOFF_DIR set to dir, or unset when dir is empty
# A search path may replace PATH. Return the exit status, stdout and stderr.
proc logic_run_bench {dir {search_path ""}} {
    global logic_root
    set saved [array get ::env SIGNOFF_DIR]
    set saved_path $::env(PATH)
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    if {$search_path ne ""} {
        set ::env(PATH) $search_path
    }
    close [file tempfile output_path]
    close [file tempfile errors_path]
    set here [pwd]
    cd $logic_root
    set status [catch {exec [info nameofexecutable] benches/logic.tcl >$output_path 2>$errors_path} message options]
    cd $here
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set ::env(PATH) $saved_path

    # exit status and both streams
    set code 0
    if {$status} {
        set code -1
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] eq "CHILDSTATUS"} {
            set code [lindex $reason 2]
        }
    }
    set texts {}
    foreach path [list $output_path $errors_path] {
        set handle [open $path]
        lappend texts [string trimright [read $handle] \n]
        close $handle
        file delete $path
    }
    return [list $code {*}$texts]
}

case "logic: counts of a finished run, known answer" {
    set log "ok   first conversion: code 100, model 100\nFAIL frame 2: valid\nfailures = 3\nunknown_outputs = 12\n"
    set counts [logic_bench::read_counts $log]
    assert_equal [dict get $counts failures] 3 "failures"
    assert_equal [dict get $counts unknown_outputs] 12 "unknown outputs"
}

case "logic: counts read in decimal, zeros and trailing blanks" {
    set counts [logic_bench::read_counts "failures = 010  \nunknown_outputs = 0\n"]
    assert_equal [dict get $counts failures] 10 "leading zero"
    assert_equal [dict get $counts unknown_outputs] 0 "zero"
}

case "logic: a missing count is refused, never read as zero" {
    assert_error {logic_bench::read_counts "failures = 0\n"} "*no unknown_outputs line*"
    assert_error {logic_bench::read_counts "unknown_outputs = 0\n"} "*no failures line*"
    assert_error {logic_bench::read_counts "ok   reset\n"} "*no failures and no unknown_outputs line*"
    assert_error {logic_bench::read_counts ""} "*no failures*"
}

case "logic: a garbled count is refused" {
    assert_error {logic_bench::read_counts "failures = x\nunknown_outputs = 0\n"} "*failures is not a count*"
    assert_error {logic_bench::read_counts "failures = 2\nunknown_outputs = -1\n"} "*unknown_outputs is not a count*"
    assert_error {logic_bench::read_counts "failures = 1.5\nunknown_outputs = 0\n"} "*not a count*"
    assert_error {logic_bench::read_counts "failures =\nunknown_outputs = 0\n"} "*not a count*"
    assert_error {logic_bench::read_counts "failures = 3 of 9\nunknown_outputs = 0\n"} "*not a count*"
}

case "logic: a count printed twice is refused" {
    assert_error {logic_bench::read_counts "failures = 0\nfailures = 1\nunknown_outputs = 0\n"} "*printed twice*"
}

case "logic: the bench refuses to run without SIGNOFF_DIR" {
    lassign [logic_run_bench ""] code output errors
    assert_equal [expr {$code != 0}] 1 "non-zero exit"
    assert_equal $output "" "stdout"
    if {![string match "*SIGNOFF_DIR is not set*" $errors]} {
        error "no clear message: '$errors'"
    }
}

# Run with a search path that holds no Icarus
case "logic: the bench refuses to run without iverilog" {
    set empty [file join $logic_root build tests logic_no_tools]
    file delete -force $empty
    file mkdir $empty
    lassign [logic_run_bench [file join $empty work] $empty] code output errors
    assert_equal [expr {$code != 0}] 1 "non-zero exit"
    assert_equal $output "" "stdout"
    if {![string match "*iverilog is missing*" $errors]} {
        error "no clear message: '$errors'"
    }
}

case "logic: the bench runs and every check passes" {
    set dir [file join $logic_root build tests logic]
    file delete -force $dir
    lassign [logic_run_bench $dir] code output errors
    assert_equal $code 0 "exit status"
    assert_equal $output "failures = 0\nunknown_outputs = 0" "counts"
    if {![string match "*ok   pd with the clock stopped: analog powered down without a clock edge*" $errors]} {
        error "the stopped-clock case did not pass"
    }
}
