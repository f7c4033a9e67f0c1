# ==========================================================================================
# pkgIndex.tcl  the stray_ledger package and its files
# ==========================================================================================

package ifneeded stray_ledger 0.1 [list apply {{dir} {
    foreach f {session.tcl spice.tcl pool.tcl rcgraph.tcl
               fem.tcl openroad_fs.tcl
               magic_tech.tcl read_kit.tcl read_stack.tcl load_structure.tcl extract_rc.tcl
               check_capacitance.tcl reduce_net.tcl correlate.tcl liberty.tcl characterise.tcl characterise_ff.tcl
               check_constraints.tcl
               drive_net.tcl write_spef.tcl readback.tcl sta_path.tcl map_design.tcl
               ../../liberty/grid.tcl} {
        uplevel #0 [list source [file join $dir $f]]
    }
    package provide stray_ledger 0.1
}} $dir]
