# Schematic reader of the layout scripts

set schematic_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $schematic_root layout schematic.tcl]
set schematic_case [file join $schematic_root tests cases schematic_block.spice]

case "layout schematic: devices of one subcircuit, known answer" {
    set devices [schematic::devices $schematic_case block]
    assert_equal [lsort [dict keys $devices]] {xm1 xm2 xn xo xr} "devices of block only"
    assert_equal [dict get $devices xm1 nets] {out in tail vss} "nets"
    assert_equal [dict get $devices xm1 model] sg13_lv_nmos "model"
    assert_equal [dict get $devices xm1 fingers] 4 "fingers"
    assert_near [dict get $devices xm1 w] 8.0 1e-9 "width from a parameter expression"
    assert_near [dict get $devices xm1 l] 0.5 1e-9 "length from a parameter"
    assert_near [dict get $devices xm2 l] 0.13 1e-9 "continuation line"
    assert_equal [dict get $devices xm2 fingers] 1 "one finger by default"
    assert_near [dict get $devices xr l] 32.5 1e-9 "resistor length"
}

case "layout schematic: finger widths on the generator's grid" {
    set devices [schematic::devices $schematic_case block]
    assert_near [schematic::finger_width $devices block xm1] 2.0 1e-9 "8 um in 4 fingers"
    assert_near [schematic::finger_width $devices block xn] 0.25 1e-9 "0.25 um on the 10 nm grid"
    assert_error {schematic::finger_width $devices block xo} "*cannot contact*"
}

case "layout schematic: a missing subcircuit or device fails" {
    assert_error {schematic::devices $schematic_case nothing} "*no devices of .subckt nothing*"
    set devices [schematic::devices $schematic_case block]
    assert_error {schematic::field $devices block xz w} "*xz is not in its netlist*"
    assert_error {schematic::size "{2*undefined}" {}} "*is no number*"
}
