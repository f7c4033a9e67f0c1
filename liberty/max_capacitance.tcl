# liberty/max_capacitance.tcl -- measures each characterised cell's max_capacitance for
# liberty/grid.tcl: the lumped load at which the slower of its output's rise and fall
# 20-80% slews reaches 1.5 ns, with a 1.5 ns input slew (the slew axis's end), by
# bisection in log(load), 20 steps, between 0.5 fF and the high end given beside each
# cell. A cell with several inputs is measured from each input in each side state that
# sensitises it (char::arcs; a non-unate input in the states of both its arcs), all of a
# cell's bisections in step (spice::loads_for_slew), and its figure is the least: the load
# at which its slowest arc reaches 1.5 ns.
#
#   bin/stray-ledger liberty/max_capacitance.tcl
#
# Cells are simulated as read_kit includes them: the kit's layout extracted with its
# capacitance (build/extracted/CELL.spice).
#
# Prints one line an input and side state (CELL IN OUT STATE max_capacitance F) and one
# line a cell (CELL OUT max_capacitance F, the least). The figure is copied by hand into
# liberty/grid.tcl beside the cell, with the date of the run.
read_kit -pdk sky130A -corner tt

# bracket top per cell
set highs {
    sky130_fd_sc_hd__inv_4    2e-12
    sky130_fd_sc_hd__clkbuf_8 10e-12
    sky130_fd_sc_hd__nand3_1  2e-12
    sky130_fd_sc_hd__a221oi_1 2e-12
    sky130_fd_sc_hd__mux2i_2  2e-12
    sky130_fd_sc_hd__nand2_1  2e-12
}
set cells [expr {[llength $::argv] ? $::argv : [dict keys $highs]}]
foreach cell $cells {
    if {![dict exists $highs $cell]} {
        error "max_capacitance.tcl: no bracket for $cell; cells: [join [dict keys $highs] {, }]"
    }
    set high [dict get $highs $cell]
    set truth [::stray_ledger::char::truth max_capacitance $cell]
    set items {}
    foreach arc [::stray_ledger::char::arcs max_capacitance $cell $truth] {
        foreach side [dict get $arc states] {
            lappend items [dict create cell $cell in [dict get $arc pin] out [dict get $arc out] side $side]
        }
    }
    set loads [::stray_ledger::spice::loads_for_slew -items $items -slew 1.5e-9 -target 1.5e-9 \
                   -steps 20 -high $high]
    set least ""
    foreach it $items c $loads {
        set st [::stray_ledger::char::when [dict get $it side]]
        puts "$cell [dict get $it in] [dict get $it out] [expr {$st eq "" ? "-" : $st}] max_capacitance $c"
        if {$least eq "" || $c < $least} { set least $c; set out [dict get $it out] }
    }
    puts "$cell $out max_capacitance $least"
}
