# ----------------------------------------------------------------------
# test_netlist.tcl: gate-level Verilog to SPICE on a small netlist
# ----------------------------------------------------------------------

source [file join $::root flow netlist.tcl]

proc convert_case {name} {
    netlist::convert [case_file $name] [case_file netlist_cells.spice]
}

# Two flops, a NAND with a constant input, a tie cell, a fill cell and
# an assign from a register to a port.
case small_netlist {
    lassign [convert_case netlist_small.v] module ports lines skipped
    same $module counter module
    same $ports {clk rst_n q0 q1 dvdd vss} ports
    same $skipped 1 "fill cells left out"
    same [llength $lines] 4 cells
    same [lindex $lines 0] "Xstate_0___dff_pn0_ q0 open_state_0___dff_pn0__q_n clk _0_ rst_n dvdd vss sg13g2_dfrbp_1" "first flop"
    same [lindex $lines 1] "Xstate_1___dff_pn0_ q1 open_state_1___dff_pn0__q_n clk high rst_n dvdd vss sg13g2_dfrbp_1" "flop behind the assign"
    same [lindex $lines 2] "X_1_ _0_ q0 dvdd dvdd vss sg13g2_nand2_1" "constant input"
    same [lindex $lines 3] "X_2_ high dvdd vss sg13g2_tiehi" "tie cell"
}

case open_input_fails {
    fails {convert_case netlist_open_input.v} "*input A of sg13g2_nand2_1 is not connected*"
}

case unknown_cell_fails {
    fails {convert_case netlist_unknown_cell.v} "*sg13g2_tiehi_1 of _2_ is not in the kit's SPICE*"
}

case garbled_netlist_fails {
    fails {convert_case netlist_garbled.v} "*instance _2_: unreadable*"
}

case missing_netlist_fails {
    fails {convert_case netlist_absent.v} "*no netlist*"
}
