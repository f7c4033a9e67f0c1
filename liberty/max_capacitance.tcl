# liberty/max_capacitance.tcl -- measures each characterised cell's max_capacitance for
# liberty/grid.tcl: the lumped load at which the slower of its output's rise and fall
# 20-80% slews reaches 1.5 ns, with a 1.5 ns input slew (the slew axis's end), by
# bisection in log(load), 20 steps, between 0.5 fF and the high end given beside each
# cell (2 pF for inv_4 and nand3_1, 10 pF for clkbuf_8). A cell with several inputs is
# measured from each, with the side state of spice::default_side, and its figure is the
# least: the load at which its slowest arc reaches 1.5 ns.
#
#   bin/stray-ledger liberty/max_capacitance.tcl
#
# Cells are simulated as read_kit includes them: the kit's layout extracted with its
# capacitance (build/extracted/CELL.spice).
#
# Prints one line an input (CELL IN OUT max_capacitance F) and one line a cell
# (CELL OUT max_capacitance F, the least). The figure is copied by hand into
# liberty/grid.tcl beside the cell, with the date of the run.
read_kit -pdk sky130A -corner tt
foreach {cell ins out high} {
    sky130_fd_sc_hd__inv_4    A       Y 2e-12
    sky130_fd_sc_hd__clkbuf_8 A       X 10e-12
    sky130_fd_sc_hd__nand3_1  {A B C} Y 2e-12
} {
    set least ""
    foreach in $ins {
        set c [::stray_ledger::spice::load_for_slew -cell $cell -in $in -out $out -slew 1.5e-9 \
                   -target 1.5e-9 -steps 20 -high $high]
        puts "$cell $in $out max_capacitance $c"
        if {$least eq "" || $c < $least} { set least $c }
    }
    puts "$cell $out max_capacitance $least"
}
