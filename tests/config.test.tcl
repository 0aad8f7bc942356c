# Configuration reader of the project's scripts

set config_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $config_root tools config.tcl]

# Tables of a case file, read from the repository root as the scripts do
proc config_case {name} {
    global config_root
    set here [pwd]
    cd $config_root
    set status [catch {config::tables tests/cases/$name} result]
    cd $here
    if {$status} {
        error $result
    }
    return $result
}

case "config: tables in order, the include first where it stands" {
    set tables [config_case config_main.toml]
    assert_equal [lmap table $tables {lindex $table 0}] {spec library bench spec corner} "sections"
    set first [lindex $tables 0 1]
    assert_equal [dict get $first name] first_row "included row"
    assert_equal [dict get $first corners] {tt slow_cold} "one-line array"
    assert_equal [dict get $first stretch] true "boolean"
    assert_near [dict get $first max] 1.0 0 "number"
}

case "config: an array over lines, with a comment, and the keys after it" {
    set row [lindex [config_case config_main.toml] 3 1]
    assert_equal [dict get $row name] late_row "name"
    assert_equal [dict get $row out_of_reach] {doc/one.md doc/two.md} "array items"
    assert_equal [dict get $row about] "a row after an array over lines" "key after the array"
}

case "config: bench minutes and an inline table as written" {
    set tables [config_case config_main.toml]
    assert_equal [dict get [lindex $tables 2 1] minutes] 10 "minutes"
    assert_equal [dict get [lindex $tables 4 1] params] "{vddd = 1.2}" "inline table"
}

case "config: a line that is not a key and value fails" {
    assert_error {config_case config_garbled.toml} "*config_garbled.toml:3: cannot read 'minutes: 10'*"
}

case "config: an array without its closing bracket fails" {
    assert_error {config_case config_open_array.toml} "*array out_of_reach has no closing bracket*"
}

case "config: a missing configuration fails" {
    assert_error {config_case config_absent.toml} "*cannot read the configuration*config_absent.toml*"
}
