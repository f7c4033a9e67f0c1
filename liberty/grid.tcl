# ==========================================================================================
# grid.tcl  characterisation grids, cell figures and unseen points
# ==========================================================================================

namespace eval ::stray_ledger::grid {
    namespace path ::stray_ledger
    variable drivers [dict create]
    variable cells   [dict create]
}

# ------------------------------------------------------------------------------------------
# Axes and points
# ------------------------------------------------------------------------------------------

# geometric axis
proc ::stray_ledger::grid::geometric {a b n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$a * pow($b / $a, double($i) / ($n - 1))}]
    }
    return $out
}

# geometric midpoints
proc ::stray_ledger::grid::midpoints {axis} {
    set out {}
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        lappend out [expr {sqrt([lindex $axis $i] * [lindex $axis $i+1])}]
    }
    return $out
}

# fixed axes of the unseen points
proc ::stray_ledger::grid::unseen_axes {cell} {
    variable drivers
    if {![dict exists $drivers $cell]} {
        fail "grid: no unseen points for cell $cell; drivers: [join [dict keys $drivers] {, }]"
    }
    set d [dict get $drivers $cell]
    return [dict create slew [geometric 10e-12 1.5e-9 7] \
                load [geometric 0.5e-15 [dict get $d unseen_load_end] 7]]
}

# characterisation axes
proc ::stray_ledger::grid::table_axes {cell} {
    set d [cell $cell]
    set slew [geometric 10e-12 1.5e-9 [dict get $d n_slew]]
    set load [geometric 0.5e-15 [dict get $d max_capacitance] [dict get $d n_load]]
    return [dict create slew [with_extra $cell slew $slew [dget $d slew_extra {}]] \
                load [with_extra $cell load $load [dget $d load_extra {}]]]
}

# axis with its added points
#
# An added point must lie strictly inside the axis and apart from its points by more than
# a relative 1e-6, so that no interval is empty.
proc ::stray_ledger::grid::with_extra {cell name axis extra} {
    set out $axis
    foreach x $extra {
        if {![rc::finite $x]} { fail "grid: $cell's ${name}_extra holds '$x', not a finite number" }
        if {$x <= [lindex $axis 0] || $x >= [lindex $axis end]} {
            fail [format "grid: %s's %s_extra point %.6g lies outside its axis, %.6g to %.6g" \
                      $cell $name $x [lindex $axis 0] [lindex $axis end]]
        }
        foreach v $axis {
            if {abs($x / $v - 1) <= 1e-6} {
                fail [format "grid: %s's %s_extra point %.6g is the axis's point %.6g" $cell $name $x $v]
            }
        }
        lappend out $x
    }
    return [lsort -real -unique $out]
}

# constraint axis of a clocked cell
proc ::stray_ledger::grid::constraint_axis {cell} {
    set d [cell $cell]
    if {![dict exists $d constraint_axis]} { fail "grid: $cell has no constraint_axis; it is not a clocked cell" }
    set axis [dict get $d constraint_axis]
    set last ""
    foreach x $axis {
        if {![rc::finite $x]} { fail "grid: $cell's constraint_axis holds '$x', not a finite number" }
        if {$last ne "" && $x <= $last} { fail "grid: $cell's constraint_axis is not increasing at '$x'" }
        set last $x
    }
    if {[llength $axis] < 3 || [lindex $axis 0] != 10e-12 || [lindex $axis end] != 1.5e-9} {
        fail "grid: $cell's constraint_axis {$axis} must hold 3 points or more from 10 ps to 1.5 ns"
    }
    return $axis
}

# a characterised cell's figures
proc ::stray_ledger::grid::cell {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        fail "grid: no grid for cell $cell; cells with a grid: [join [dict keys $cells] {, }]"
    }
    return [dict get $cells $cell]
}

# three unseen slews
proc ::stray_ledger::grid::unseen_slews {cell} {
    set m [midpoints [dict get [unseen_axes $cell] slew]]
    return [list [lindex $m 0] [lindex $m [expr {[llength $m] / 2}]] [lindex $m end]]
}

# three unseen loads on a net
proc ::stray_ledger::grid::unseen_loads {cell y1} {
    set ax [dict get [unseen_axes $cell] load]
    if {$y1 <= [lindex $ax 0] || $y1 >= [lindex $ax end]} {
        fail [format "grid: net y1 %.3f fF is outside %s's load axis (%.3f to %.3f fF)" \
                  [expr {$y1*1e15}] $cell [expr {[lindex $ax 0]*1e15}] [expr {[lindex $ax end]*1e15}]]
    }
    set above {}
    foreach m [midpoints $ax] { if {$m > $y1} { lappend above $m } }
    if {[llength $above] < 2} {
        fail [format "grid: net y1 %.3f fF leaves %d interval(s) of %s's load axis above it; 2 are planned" \
                  [expr {$y1*1e15}] [llength $above] $cell]
    }
    return [list $y1 [lindex $above [expr {([llength $above] - 1) / 2}]] [lindex $above end]]
}

# nine unseen points
proc ::stray_ledger::grid::unseen_points {cell y1} {
    set out {}
    set k 0
    foreach s [unseen_slews $cell] {
        foreach c [unseen_loads $cell $y1] {
            lappend out [dict create id p[incr k] slew $s total $c]
        }
    }
    return $out
}

# a driver's pins and figures
proc ::stray_ledger::grid::driver {cell} {
    variable drivers
    if {![dict exists $drivers $cell]} {
        fail "grid: $cell is not a driver; drivers: [join [dict keys $drivers] {, }]"
    }
    return [dict merge [cell $cell] [dict get $drivers $cell]]
}

# ------------------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------------------

# unseen_load_end is the driver's max_capacitance as liberty/max_capacitance.tcl measured it
# on the kit's SPICE netlist (run 2026-12-20, issue 7), fixed here so that the unseen points
# do not move.
dict set ::stray_ledger::grid::drivers sky130_fd_sc_hd__inv_4    \
    [dict create input A output Y inverting 1 unseen_load_end 564.725e-15]
dict set ::stray_ledger::grid::drivers sky130_fd_sc_hd__clkbuf_8 \
    [dict create input A output X inverting 0 unseen_load_end 1137.298e-15]

# ------------------------------------------------------------------------------------------
# Characterised cells
# ------------------------------------------------------------------------------------------

# Every figure was measured on the extracted cells at sky130A corner tt. max_capacitance is
# the printed figure rounded to 0.001 fF, and the other figures stand as printed.
#
# CI's sample, characterise -sample 1, runs a cell on the subset of its grid that its sample
# key names, and a cell with no sample key on its whole grid. The sample is inv_4 on its
# whole grid; nand2_1 and clkbuf_8 at slew and load indices 0, 5 and 9; and dfxtp_1 with CLK
# to Q at slew and load indices 0, 5 and 9, D's setup and hold, the pulse widths and the
# input energies at the constraint axis's first point (10 ps), and the leakage of the four
# states with CLK low. sdfxtp_1 is not in the sample.
#
# The first five cells' figures are from bin/stray-ledger liberty/max_capacitance.tcl and
# bin/stray-ledger liberty/drive_resistance.tcl, runs of 2026-12-20. The max_capacitance run
# that added a221oi_1 and mux2i_2 printed the first three cells' figures again to the last
# digit, and an earlier drive_resistance.tcl run, with fewer figures, printed the same
# r_drive, r_fast and t_intrinsic for those three.
#
# A cell's slew and load axes are geometric, with the points of slew_extra and load_extra
# added where its tables bend harder than the geometric axis follows. A clocked cell's
# constraint_axis serves the setup, hold, pulse-width and input-energy tables on both of
# their axes. It is denser towards 1.5 ns than a geometric axis, since setup grows
# concavely with the data slew and hold with the CLK slew up to the last interval.

# inv_4, A to Y
# max_capacitance printed 5.629191119679403e-13. Its cell_fall bends hard at light loads
# between 0.86 and 1.5 ns, where the output starts to fall before the input's 50% point;
# there the geometric grid's bilinear value missed 5% (docs/commands.md section 14.12).
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__inv_4    [dict create output Y \
    max_capacitance 562.919e-15  n_slew 10 n_load 10 \
    slew_extra {651e-12 1136e-12} load_extra {3.52e-15 7.69e-15} \
    r_drive 1891.55 r_fast 599.905 t_intrinsic 986.368e-12 \
    t_intrinsic_10ps 185.906e-12 t_intrinsic_1500ps 986.368e-12 edge_10ps 4.83635e-12 edge_1500ps 121.214e-12]

# clkbuf_8, A to X
# max_capacitance printed 1.1330419987347072e-12
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__clkbuf_8 [dict create output X \
    max_capacitance 1133.042e-15 n_slew 10 n_load 10 \
    sample {slew {0 5 9} load {0 5 9}} \
    r_drive 945.822 r_fast 600.901 t_intrinsic 416.895e-12 \
    t_intrinsic_10ps 416.895e-12 t_intrinsic_1500ps 123.733e-12 edge_10ps 20.9491e-12 edge_1500ps 56.6856e-12]

# nand3_1, A, B and C to Y
# max_capacitance printed 1.3913307186820887e-13 from A, 1.3831122091294802e-13 from B and
# 1.3757037450325401e-13 from C, the least, C's.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__nand3_1  [dict create output Y \
    max_capacitance 137.570e-15  n_slew 10 n_load 10 \
    r_drive 7570.6  r_fast 6029.29 t_intrinsic 2444.86e-12 \
    t_intrinsic_10ps 750.106e-12 t_intrinsic_1500ps 2444.86e-12 edge_10ps 33.2447e-12 edge_1500ps 168.225e-12]

# a221oi_1, A1, A2, B1, B2 and C1 to Y
# Each input in every side state that sensitises it, 21 arcs and states. max_capacitance
# printed 4.2112462250163016e-14, the least, from C1 with A1&!A2&B1&!B2; the most,
# 6.861e-14, was from C1 with all others low.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__a221oi_1 [dict create output Y \
    max_capacitance 42.112e-15   n_slew 10 n_load 10 \
    r_drive 22536.1 r_fast 3047.59 t_intrinsic 4408.63e-12 \
    t_intrinsic_10ps 2841.06e-12 t_intrinsic_1500ps 4408.63e-12 edge_10ps 16.0437e-12 edge_1500ps 178.233e-12]

# mux2i_2, A0, A1 and S to Y, S in both senses
# Each input in every side state that sensitises it, 6 in all. max_capacitance printed
# 1.3432839180741682e-13, the least, from A1 with !A0&S.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__mux2i_2  [dict create output Y \
    max_capacitance 134.328e-15  n_slew 10 n_load 10 \
    r_drive 7495.98 r_fast 2220.44 t_intrinsic 3536.85e-12 \
    t_intrinsic_10ps 1296.47e-12 t_intrinsic_1500ps 3536.85e-12 edge_10ps 26.8413e-12 edge_1500ps 50.6604e-12]

# sdfxtp_1, clocked on CLK rising, Q out
# Every figure from bin/stray-ledger liberty/ff_figures.tcl, run 2026-12-20, on CLK to Q
# decks with D carrying the value. max_capacitance printed 1.415552841e-13.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__sdfxtp_1 [dict create output Q clock CLK q Q \
    max_capacitance 141.555e-15  n_slew 10 n_load 10 \
    constraint_axis {10e-12 35e-12 110e-12 270e-12 550e-12 950e-12 1200e-12 1.5e-9} \
    r_drive 7564.06 r_fast 3036.36 t_intrinsic 630.328e-12 \
    t_intrinsic_10ps 630.328e-12 t_intrinsic_1500ps 0.0         edge_10ps 18.1677e-12 edge_1500ps 18.1565e-12]

# nand2_1, A and B to Y
# Figures from bin/stray-ledger liberty/max_capacitance.tcl sky130_fd_sc_hd__nand2_1 and
# bin/stray-ledger liberty/drive_resistance.tcl sky130_fd_sc_hd__nand2_1, runs of
# 2026-12-21. max_capacitance printed 1.4001184765556866e-13 from A and
# 1.3920902832561663e-13 from B, the least, B's.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__nand2_1  [dict create output Y \
    max_capacitance 139.209e-15  n_slew 10 n_load 10 \
    sample {slew {0 5 9} load {0 5 9}} \
    r_drive 7568.2  r_fast 4007.4  t_intrinsic 1870.46e-12 \
    t_intrinsic_10ps 485.938e-12 t_intrinsic_1500ps 1870.46e-12 edge_10ps 17.2334e-12 edge_1500ps 152.092e-12]

# dfxtp_1, clocked on CLK rising, D in, Q out
# Every figure from bin/stray-ledger liberty/ff_figures.tcl sky130_fd_sc_hd__dfxtp_1, run
# 2026-12-21. max_capacitance printed 1.415388772e-13.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__dfxtp_1  [dict create output Q clock CLK q Q \
    max_capacitance 141.539e-15  n_slew 10 n_load 10 \
    constraint_axis {10e-12 35e-12 110e-12 270e-12 550e-12 950e-12 1200e-12 1.5e-9} \
    sample {slew {0 5 9} load {0 5 9} caxis {0} constraint_pins {D} leakage {{CLK 0}}} \
    r_drive 7563.91 r_fast 3035.94 t_intrinsic 635.059e-12 \
    t_intrinsic_10ps 635.059e-12 t_intrinsic_1500ps 0.0         edge_10ps 18.326e-12  edge_1500ps 18.3484e-12]
