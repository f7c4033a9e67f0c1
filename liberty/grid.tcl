# grid.tcl -- the characterisation grid of each cell, and each driver's unseen points.
#
# Characterisation grid (grid::table_axes): geometric axes, input_net_transition from
# 10 ps to 1.5 ns and total_output_net_capacitance from 0.5 fF to the cell's
# max_capacitance, the load at which its slowest arc's slower output slew (20-80%) reaches
# 1.5 ns with a 1.5 ns input, over every input and side state that sensitises it, measured
# in ngspice by liberty/max_capacitance.tcl (the figure and its run are beside each cell).
# The point counts stand beside each cell.
#
# Unseen points (architecture.md, Characterisation; second review, case 4): three input
# slews, the geometric midpoints of the first, a middle and the last interval of a slew
# axis; and three total loads on the driver for each net: the net's own y1 (no extra load:
# the pi that the reduced SPEF ships), and the geometric midpoints of a middle and of the
# last interval above y1 among a load axis's intervals. The axes they are the midpoints of
# (grid::unseen_axes) are fixed: 7 geometric points from 10 ps to 1.5 ns, and 7 from 0.5 fF
# to the load written beside each driver as unseen_load_end, the driver's max_capacitance
# as measured at issue 7 on the kit's SPICE netlist. They do not follow the
# characterisation grid, so the list does not move when the grid grows or a figure is
# measured again; tests/correlate.test holds that no unseen point is a grid value. A net
# whose y1 leaves fewer than two intervals above it has no full set of points, and
# unseen_points fails.
#
# Deck timing (architecture.md, Characterisation, its last paragraph; review R4): beside
# each cell stand three figures measured by liberty/drive_resistance.tcl, from which
# correlate times its playback decks and characterise its delay decks
# (correlate.tcl, playback_timing):
#   r_drive      ohm: the cell's resistance, from its output 20-80% slews at
#                max_capacitance / 4 and max_capacitance (slew = ln 4 R C), the slower
#                edge at the input slew (10 ps or 1.5 ns) that gives the larger figure,
#                over every input.
#   r_fast       ohm: the same for the faster edge, the least of the figures.
#   t_intrinsic  s: at 0.5 fF, the time from the end of the input ramp to the output's 50%
#                crossing plus 20 of the output's own time constants (20-80% slew / ln 4),
#                the greatest over both edges, both input slews and every input.
#   t_intrinsic_10ps, t_intrinsic_1500ps  s: the same at each end of the slew axis alone;
#                characterise takes t_intrinsic at its point's slew, linear between them.
#   edge_10ps, edge_1500ps  s: the fastest output 20-80% edge at 0.5 fF at each end of the
#                slew axis; characterise's first time step is 1/50 of the greater of this
#                (at its slew, linear between them) and ln 4 r_fast C.
# The window after each input edge is ramp + t_intrinsic + 20 (r_drive C_total + T_net),
# T_net the net's own greatest Elmore delay (0 for a lumped load). r_drive C_total + T_net
# is the greatest Elmore delay of the net behind a resistance r_drive, and no time
# constant of an RC network exceeds its greatest Elmore delay; 20 of them leave
# exp(-20) = 2e-9 of a linear response, far below the settle check's 1% of vdd. The first
# run's greatest time step is ln 4 r_fast C_total / 50, 1/50 of the fastest output edge
# expected; correlate and characterise check it against the edges they measure and run a
# point again when it is too coarse.
#
# Every figure below was measured with the cells as read_kit includes them: the kit's
# layout extracted with its capacitance (build/extracted/CELL.spice, written by
# signoff extract signoff/sky130_cells.toml), at sky130A corner tt.

namespace eval ::stray_ledger::grid {
    namespace path ::stray_ledger
    variable drivers [dict create]
    variable cells [dict create]
}

# geometric A B N: N values from A to B, geometric.
proc ::stray_ledger::grid::geometric {a b n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$a * pow($b / $a, double($i) / ($n - 1))}]
    }
    return $out
}

proc ::stray_ledger::grid::midpoints {axis} {
    set out {}
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        lappend out [expr {sqrt([lindex $axis $i] * [lindex $axis $i+1])}]
    }
    return $out
}

# unseen_axes CELL: the fixed axes whose midpoints are the driver's unseen points: dict
# {slew LIST load LIST} in s and F.
proc ::stray_ledger::grid::unseen_axes {cell} {
    variable drivers
    if {![dict exists $drivers $cell]} {
        fail "grid: no unseen points for cell $cell; drivers: [join [dict keys $drivers] {, }]"
    }
    set d [dict get $drivers $cell]
    return [dict create slew [geometric 10e-12 1.5e-9 7] \
                load [geometric 0.5e-15 [dict get $d unseen_load_end] 7]]
}

# table_axes CELL: the characterisation grid of CELL: dict {slew LIST load LIST} in s and
# F, input_net_transition and total_output_net_capacitance.
proc ::stray_ledger::grid::table_axes {cell} {
    set d [cell $cell]
    return [dict create slew [geometric 10e-12 1.5e-9 [dict get $d n_slew]] \
                load [geometric 0.5e-15 [dict get $d max_capacitance] [dict get $d n_load]]]
}

# cell CELL: the characterised cell's figures: dict {output PIN max_capacitance F n_slew N
# n_load N r_drive OHM r_fast OHM t_intrinsic S t_intrinsic_10ps S t_intrinsic_1500ps S
# edge_10ps S edge_1500ps S}; a cell with no grid fails, naming the cells that have one.
proc ::stray_ledger::grid::cell {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        fail "grid: no grid for cell $cell; cells with a grid: [join [dict keys $cells] {, }]"
    }
    return [dict get $cells $cell]
}

# unseen_slews CELL: the three unseen input slews (s).
proc ::stray_ledger::grid::unseen_slews {cell} {
    set m [midpoints [dict get [unseen_axes $cell] slew]]
    return [list [lindex $m 0] [lindex $m [expr {[llength $m] / 2}]] [lindex $m end]]
}

# unseen_loads CELL Y1: the three total loads on the driver for a net of first moment Y1 (F).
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

# unseen_points CELL Y1: nine dicts {id slew total}, p1..p9, slews outer, loads inner.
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

# driver CELL: the driver's pins, its unseen axes' end and its cell figures (cell): dict
# {input PIN output PIN inverting 0|1 unseen_load_end F max_capacitance F n_slew N n_load N
# r_drive OHM r_fast OHM t_intrinsic S}; a cell that is not a driver here fails.
proc ::stray_ledger::grid::driver {cell} {
    variable drivers
    if {![dict exists $drivers $cell]} {
        fail "grid: $cell is not a driver; drivers: [join [dict keys $drivers] {, }]"
    }
    return [dict merge [cell $cell] [dict get $drivers $cell]]
}

# ---- Drivers: pins and the end of the unseen points' load axis ------------------------
# unseen_load_end is the driver's max_capacitance as liberty/max_capacitance.tcl measured it
# on the kit's SPICE netlist (run 2026-12-20, issue 7): fixed here so that the unseen points
# do not move.
dict set ::stray_ledger::grid::drivers sky130_fd_sc_hd__inv_4 \
    [dict create input A output Y inverting 1 unseen_load_end 564.725e-15]
dict set ::stray_ledger::grid::drivers sky130_fd_sc_hd__clkbuf_8 \
    [dict create input A output X inverting 0 unseen_load_end 1137.298e-15]

# ---- Characterised cells -------------------------------------------------------------
# max_capacitance: bin/stray-ledger liberty/max_capacitance.tcl, run 2026-12-20 on the
# extracted cells (build/extracted), its printed figure rounded to 0.001 fF; the run that
# added a221oi_1 and mux2i_2 printed the first three cells' figures again to the last digit.
# r_drive, r_fast, t_intrinsic, t_intrinsic_10ps, t_intrinsic_1500ps, edge_10ps,
# edge_1500ps: bin/stray-ledger liberty/drive_resistance.tcl, run 2026-12-20 on the
# extracted cells, its printed figures (r_drive, r_fast and t_intrinsic the same for the
# first three cells in the earlier run, with fewer figures), over every input and side
# state that sensitises it.

# sky130_fd_sc_hd__inv_4, A to Y. max_capacitance printed 5.629191119679403e-13.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__inv_4 [dict create output Y \
    max_capacitance 562.919e-15 n_slew 10 n_load 10 \
    r_drive 1891.55 r_fast 599.905 t_intrinsic 986.368e-12 \
    t_intrinsic_10ps 185.906e-12 t_intrinsic_1500ps 986.368e-12 edge_10ps 4.83635e-12 edge_1500ps 121.214e-12]

# sky130_fd_sc_hd__clkbuf_8, A to X. max_capacitance printed 1.1330419987347072e-12.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__clkbuf_8 [dict create output X \
    max_capacitance 1133.042e-15 n_slew 10 n_load 10 \
    sample {slew {0 5 9} load {0 5 9}} \
    r_drive 945.822 r_fast 600.901 t_intrinsic 416.895e-12 \
    t_intrinsic_10ps 416.895e-12 t_intrinsic_1500ps 123.733e-12 edge_10ps 20.9491e-12 edge_1500ps 56.6856e-12]

# sky130_fd_sc_hd__nand3_1, A, B and C to Y. max_capacitance printed 1.3913307186820887e-13
# from A, 1.3831122091294802e-13 from B and 1.3757037450325401e-13 from C; the least, C's.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__nand3_1 [dict create output Y \
    max_capacitance 137.570e-15 n_slew 10 n_load 10 \
    r_drive 7570.6 r_fast 6029.29 t_intrinsic 2444.86e-12 \
    t_intrinsic_10ps 750.106e-12 t_intrinsic_1500ps 2444.86e-12 edge_10ps 33.2447e-12 edge_1500ps 168.225e-12]

# sky130_fd_sc_hd__a221oi_1, A1, A2, B1, B2 and C1 to Y, each in every side state that
# sensitises it (21 arcs and states). max_capacitance printed 4.2112462250163016e-14, the
# least, from C1 with A1&!A2&B1&!B2 (the most, 6.861e-14, from C1 with all others low).
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__a221oi_1 [dict create output Y \
    max_capacitance 42.112e-15 n_slew 10 n_load 10 \
    r_drive 22536.1 r_fast 3047.59 t_intrinsic 4408.63e-12 \
    t_intrinsic_10ps 2841.06e-12 t_intrinsic_1500ps 4408.63e-12 edge_10ps 16.0437e-12 edge_1500ps 178.233e-12]

# sky130_fd_sc_hd__mux2i_2, A0, A1 and S to Y (S in both senses), each in every side state
# that sensitises it (6). max_capacitance printed 1.3432839180741682e-13, the least, from A1
# with !A0&S.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__mux2i_2 [dict create output Y \
    max_capacitance 134.328e-15 n_slew 10 n_load 10 \
    r_drive 7495.98 r_fast 2220.44 t_intrinsic 3536.85e-12 \
    t_intrinsic_10ps 1296.47e-12 t_intrinsic_1500ps 3536.85e-12 edge_10ps 26.8413e-12 edge_1500ps 50.6604e-12]

# sky130_fd_sc_hd__sdfxtp_1, clocked on CLK rising, Q out. Figures from
# bin/stray-ledger liberty/ff_figures.tcl (CLK to Q decks, D carrying the value), run
# 2026-12-20: max_capacitance printed 1.415552841e-13. Its constraints (setup, hold on D,
# SCD, SCE) take n_constraint points on each of the data slew and CLK slew axes, 10 ps to
# 1.5 ns, geometric; min_pulse_width the same CLK slews. CI's sample (characterise -sample
# 1) runs CLK to Q at slew and load indices 0, 5 and 9, D's setup and hold, the pulse
# widths and the input energies at the constraint axis's first point (10 ps), and the
# leakage of the four states with CLK, SCD and SCE low.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__sdfxtp_1 [dict create output Q clock CLK q Q \
    max_capacitance 141.555e-15 n_slew 10 n_load 10 n_constraint 3 \
    r_drive 7564.06 r_fast 3036.36 t_intrinsic 630.328e-12 \
    t_intrinsic_10ps 630.328e-12 t_intrinsic_1500ps 0.0 edge_10ps 18.1677e-12 edge_1500ps 18.1565e-12]


# sky130_fd_sc_hd__nand2_1, A and B to Y. max_capacitance printed 1.4001184765556866e-13
# from A and 1.3920902832561663e-13 from B; the least, B's. Both figures from runs of
# 2026-12-21 (liberty/max_capacitance.tcl and liberty/drive_resistance.tcl with the cell's
# name).
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__nand2_1 [dict create output Y \
    max_capacitance 139.209e-15 n_slew 10 n_load 10 \
    sample {slew {0 5 9} load {0 5 9}} \
    r_drive 7568.2 r_fast 4007.4 t_intrinsic 1870.46e-12 \
    t_intrinsic_10ps 485.938e-12 t_intrinsic_1500ps 1870.46e-12 edge_10ps 17.2334e-12 edge_1500ps 152.092e-12]

# sky130_fd_sc_hd__dfxtp_1, clocked on CLK rising, D in, Q out. Figures from
# bin/stray-ledger liberty/ff_figures.tcl sky130_fd_sc_hd__dfxtp_1, run 2026-12-21:
# max_capacitance printed 1.415388772e-13.
dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__dfxtp_1 [dict create output Q clock CLK q Q \
    max_capacitance 141.539e-15 n_slew 10 n_load 10 n_constraint 3 \
    sample {slew {0 5 9} load {0 5 9} caxis {0} constraint_pins {D} leakage {{CLK 0}}} \
    r_drive 7563.91 r_fast 3035.94 t_intrinsic 635.059e-12 \
    t_intrinsic_10ps 635.059e-12 t_intrinsic_1500ps 0.0 edge_10ps 18.326e-12 edge_1500ps 18.3484e-12]
