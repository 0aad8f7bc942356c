# Flow netlist walk

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project flow netlist.tcl]
set cases [file join $project tests cases]

set design [netlist::load [file join $cases flow_netlist.v] controls]

case "flow: two buffers after a flip-flop count as registered" {
    assert_equal [netlist::driver_of $design twice] {register sg13g2_dfrbp_1}
}

case "flow: a NAND counts as unregistered" {
    assert_equal [netlist::driver_of $design nand_out] {logic sg13g2_nand2_1}
}

case "flow: a port straight from Q is registered" {
    assert_equal [netlist::driver_of $design direct] {register sg13g2_dfrbp_1}
}

case "flow: an inverter after a flip-flop counts as unregistered" {
    assert_equal [netlist::driver_of $design inverted] {logic sg13g2_inv_1}
}

case "flow: Q_N of a flip-flop counts as registered" {
    assert_equal [netlist::driver_of $design inverse] {register sg13g2_dfrbp_1}
}

case "flow: assigns are followed to a tie cell and a flip-flop" {
    assert_equal [netlist::driver_of $design bus\[0\]] {logic sg13g2_tielo}
    assert_equal [netlist::driver_of $design bus\[1\]] {register sg13g2_dfrbp_1}
}

case "flow: unregistered ports of the case" {
    set ports {twice nand_out direct inverted inverse bus[0]}
    assert_equal [netlist::unregistered $design $ports] [list nand_out inverted {bus[0]}]
}

case "flow: every instance is counted" {
    assert_equal [netlist::cell_count $design] 9
}

case "flow: a port that is not in the netlist fails" {
    assert_error {netlist::unregistered $design {twice phi_top}} "*phi_top is not in the netlist*"
}

case "flow: a missing netlist fails" {
    assert_error {netlist::load [file join $cases flow_netlist_missing.v] controls} "*missing*"
}

case "flow: a truncated netlist fails" {
    assert_error {netlist::load [file join $cases flow_netlist_truncated.v] controls} "*no endmodule*"
}

case "flow: a garbled netlist fails" {
    assert_error {netlist::load [file join $cases flow_netlist_garbled.v] controls} "*unreadable statement*always*"
}

case "flow: a netlist without the module fails" {
    assert_error {netlist::load [file join $cases flow_netlist.v] hipramp_ctrl} "*no module hipramp_ctrl*"
}
