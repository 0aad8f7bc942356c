# CI time table and configuration order

set times_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $times_root tools bench_times.tcl]
source [file join $times_root tools ci_plan.tcl]

# Write a file under a scratch folder
proc times_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run folders of one bench: a command run with runs.tsv, a deck run timed by its log
proc times_bench {spec} {
    file delete -force $spec
    times_file $spec/convert/tt/command.log.cmd "tclsh"
    times_file $spec/convert/tt/command.log "done"
    file mtime $spec/convert/tt/command.log.cmd 1000
    file mtime $spec/convert/tt/command.log 1300
    times_file $spec/convert/tt/runs.tsv "run\twall_s\tcpu_s\tclocks\tconversions\nconvert_0.55\t250.0\t240.0\t200\t1\nmodel\t30.0\t20.5\t0\t0\n"
    times_file $spec/short/tt/run.log.cmd "ngspice"
    times_file $spec/short/tt/run.log "done"
    file mtime $spec/short/tt/run.log.cmd 1000
    file mtime $spec/short/tt/run.log 1042
}

case "time table: a command run sums its simulator runs, a deck run takes its span" {
    set spec [file join $times_root build tests bench_times spec]
    times_bench $spec
    set found [bench_times::spec_folder $spec main/]
    assert_equal [llength $found] 2 "benches"
    lassign [lindex $found 0] name seconds longest runs convert_cpu clocks conversion single problems
    assert_equal $name convert "first bench"
    assert_near $seconds 260.5 1e-9 "command core-s"
    assert_equal $longest 300 "command span"
    assert_near [expr {$convert_cpu / $clocks}] 1.2 1e-9 "seconds a clock"
    assert_near $single 240.0 1e-9 "one conversion"
    lassign [lindex $found 1] name seconds longest
    assert_near $seconds 42 1e-9 "deck core-s"
    assert_equal $problems {} "no problem"
}

case "time table: a garbled runs.tsv and a run without its log are problems" {
    set spec [file join $times_root build tests bench_times spec]
    times_bench $spec
    times_file $spec/convert/tt/runs.tsv "run\twall_s\tcpu_s\tclocks\tconversions\nconvert_0.55\t250.0\tlots\t200\t1\n"
    file delete $spec/short/tt/run.log
    set found [bench_times::spec_folder $spec main/]
    assert_equal [llength [lindex $found 0 end]] 1 "garbled table"
    assert_equal [lindex $found 0 3] 0 "no run counted"
    assert_equal [string match "*main/short/tt has no log*" [lindex $found 1 end]] 1 "missing log"
}

case "time table: the configurations' run table must be whole" {
    set path [file join $times_root build tests bench_times runs.tsv]
    times_file $path "hipramp\t800\t0\nramp_core\t90\t1\n"
    assert_equal [bench_times::read_runs $path] [list {hipramp 800 0} {ramp_core 90 1}] "two lines"
    times_file $path "hipramp\t800\n"
    assert_error {bench_times::read_runs $path} "*garbled line*"
    times_file $path ""
    assert_error {bench_times::read_runs $path} "*lists no configuration*"
}

case "CI plan: the most bench minutes first, then the most faults, limits files left out" {
    set here [pwd]
    cd $times_root
    set status [catch {ci_plan::order tests/cases/ci_signoff} order]
    cd $here
    assert_equal $status 0 "read"
    assert_equal $order {tests/cases/ci_signoff/long.toml tests/cases/ci_signoff/faulted.toml tests/cases/ci_signoff/short.toml} "order"
}
