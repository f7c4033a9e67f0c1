# ==========================================================================================
# max_capacitance.tcl  max_capacitance of combinational cells for grid.tcl
# ==========================================================================================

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

    # every input and side state
    set truth [::stray_ledger::char::truth max_capacitance $cell]
    set items {}
    foreach arc [::stray_ledger::char::arcs max_capacitance $cell $truth] {
        foreach side [dict get $arc states] {
            lappend items [dict create cell $cell in [dict get $arc pin] out [dict get $arc out] side $side]
        }
    }

    # bisections in step
    set loads [::stray_ledger::spice::loads_for_slew -items $items -slew 1.5e-9 -target 1.5e-9 \
                   -steps 20 -high $high]

    # least over the items
    set least ""
    foreach it $items c $loads {
        set st [::stray_ledger::char::when [dict get $it side]]
        puts "$cell [dict get $it in] [dict get $it out] [expr {$st eq "" ? "-" : $st}] max_capacitance $c"
        if {$least eq "" || $c < $least} { set least $c; set out [dict get $it out] }
    }
    puts "$cell $out max_capacitance $least"
}
