# Parallel merge of an extracted netlist

set extract_root [file dirname [file dirname [file normalize [info script]]]]
set extract_tool [file join $extract_root tools merge_extracted.tcl]

proc extract_merge {input} {
    global extract_tool
    set output [file join [file dirname $input] .. .. build tests merged_[file rootname [file tail $input]].spice]
    file mkdir [file dirname $output]
    set status [catch {exec tclsh $extract_tool $input $output 2>@1} message]
    set lines {}
    if {!$status} {
        set handle [open $output]
        set lines [split [read $handle] \n]
        close $handle
    }
    return [list $status $message $lines]
}

proc extract_device {lines name} {
    set found [lsearch -all -inline -regexp $lines "^$name "]
    if {[llength $found] != 1} {
        error "expected one line of $name, found [llength $found]"
    }
    set fields [dict create]
    foreach item [lrange [lindex $found 0] 6 end] {
        lassign [split $item =] key value
        dict set fields $key $value
    }
    return [list [lrange [lindex $found 0] 1 4] $fields]
}

case "extract: parallel fingers merge with summed width and areas" {
    lassign [extract_merge [file join $extract_root tests cases extracted_fingers.spice]] status message lines
    if {$status} { error $message }
    lassign [extract_device $lines X1] nets fields
    if {$nets ne {a g b vss}} { error "nets $nets" }
    assert_near [string trimright [dict get $fields w] u] 1.5 1e-9 width
    assert_near [dict get $fields ng] 3 0 fingers
    assert_near [dict get $fields ad] 0.3e-12 1e-18 "drain area"
    assert_near [dict get $fields as] 0.6e-12 1e-18 "source area"
    assert_near [dict get $fields pd] 3e-6 1e-12 "drain perimeter"
    assert_near [dict get $fields ps] 6e-6 1e-12 "source perimeter"
}

case "extract: shorted dummy dropped, other gate kept apart" {
    lassign [extract_merge [file join $extract_root tests cases extracted_fingers.spice]] status message lines
    if {$status} { error $message }
    if {[lsearch -regexp $lines {^X4 }] >= 0} { error "dummy X4 kept" }
    lassign [extract_device $lines X5] nets fields
    if {$nets ne {a vss b vss}} { error "nets $nets" }
    if {[lsearch -regexp $lines {^X6 a b vss cap_cmim}] < 0} { error "capacitor X6 lost" }
}

case "extract: parallel wiring capacitors summed, self capacitor dropped" {
    lassign [extract_merge [file join $extract_root tests cases extracted_fingers.spice]] status message lines
    if {$status} { error $message }
    set caps [lsearch -all -inline -regexp $lines {^Cm}]
    if {[llength $caps] != 1} { error "expected one wiring capacitor, found: $caps" }
    assert_near [lindex $caps 0 3] 3.5e-15 1e-21 "a to vss"
}

case "extract: an unread line fails" {
    set path [file join $extract_root build tests extracted_bad.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle ".subckt cell a b\nX1 a b a b sg13_lv_nmos w=0.5u l=1u wrong\n.ends cell"
    close $handle
    lassign [extract_merge $path] status message lines
    if {!$status} { error "a line it could not read passed" }
}

case "extract: a missing file fails" {
    lassign [extract_merge [file join $extract_root build tests no_such.spice]] status message lines
    if {!$status} { error "a missing netlist passed" }
}
