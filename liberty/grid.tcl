# grid.tcl -- the characterisation grid of each driver and its unseen points.
#
# Axes are geometric: input_net_transition from 10 ps to 1.5 ns, and
# total_output_net_capacitance from 0.5 fF to the driver's max_capacitance, the load at which
# its slower output slew (20-80%) reaches 1.5 ns with a 1.5 ns input, measured in ngspice
# (the figure and the command that measured it are beside each driver).
#
# Unseen points (architecture.md, Characterisation; second review, case 4): three input
# slews, the geometric midpoints of the first, a middle and the last interval of the slew
# axis; and three total loads on the driver for each net: the net's own y1 (no extra load:
# the pi that the reduced SPEF ships), and the geometric midpoints of a middle and of the
# last interval above y1 among the load axis's intervals. The list does not move when a
# net changes; a net whose y1 leaves fewer than two intervals above it has no full set of
# points, and unseen_points fails.
#
# Deck timing (architecture.md, Characterisation, its last paragraph; review R4): beside
# each driver stand three figures measured by liberty/drive_resistance.tcl, from which
# correlate times its playback decks (correlate.tcl, playback_timing):
#   r_drive      ohm: the driver's resistance, from its output 20-80% slews at
#                max_capacitance / 4 and max_capacitance (slew = ln 4 R C), the slower
#                edge at the input slew (10 ps or 1.5 ns) that gives the larger figure.
#   r_fast       ohm: the same for the faster edge, the least of the four figures.
#   t_intrinsic  s: at 0.5 fF, the time from the end of the input ramp to the output's 50%
#                crossing plus 20 of the output's own time constants (20-80% slew / ln 4),
#                the greatest over both edges and both input slews.
# The window after each input edge is ramp + t_intrinsic + 20 (r_drive C_total + T_net),
# T_net the net's own greatest Elmore delay. r_drive C_total + T_net is the greatest Elmore
# delay of the net behind a resistance r_drive, and no time constant of an RC network
# exceeds its greatest Elmore delay; 20 of them leave exp(-20) = 2e-9 of a linear
# response, far below the settle check's 1% of vdd. The first run's greatest time step is
# ln 4 r_fast C_total / 50, 1/50 of the fastest output edge expected; correlate checks it
# against the edges it measures and runs a point again when it is too coarse.

namespace eval ::stray_ledger::grid {
    namespace path ::stray_ledger
    variable drivers [dict create]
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

# axes CELL: dict {slew LIST load LIST} in s and F.
proc ::stray_ledger::grid::axes {cell} {
    variable drivers
    if {![dict exists $drivers $cell]} {
        fail "grid: no grid for cell $cell; cells with a grid: [join [dict keys $drivers] {, }]"
    }
    set d [dict get $drivers $cell]
    return [dict create slew [geometric 10e-12 1.5e-9 [dict get $d n_slew]] \
                load [geometric 0.5e-15 [dict get $d max_capacitance] [dict get $d n_load]]]
}

# unseen_slews CELL: the three unseen input slews (s).
proc ::stray_ledger::grid::unseen_slews {cell} {
    set m [midpoints [dict get [axes $cell] slew]]
    return [list [lindex $m 0] [lindex $m [expr {[llength $m] / 2}]] [lindex $m end]]
}

# unseen_loads CELL Y1: the three total loads on the driver for a net of first moment Y1 (F).
proc ::stray_ledger::grid::unseen_loads {cell y1} {
    set ax [dict get [axes $cell] load]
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

# driver CELL: the driver's grid and pins: dict {input PIN output PIN inverting 0|1
# n_slew N n_load N max_capacitance F r_drive OHM r_fast OHM t_intrinsic S}; a cell that is
# not a driver here fails.
proc ::stray_ledger::grid::driver {cell} {
    variable drivers
    if {![dict exists $drivers $cell]} {
        fail "grid: $cell is not a driver; drivers: [join [dict keys $drivers] {, }]"
    }
    return [dict get $drivers $cell]
}

# sky130_fd_sc_hd__inv_4, pin A to Y, sky130A corner tt.
# max_capacitance 564.725 fF: measured by liberty/max_capacitance.tcl
# (bin/stray-ledger liberty/max_capacitance.tcl, run 2026-12-20), printed 5.647253024368225e-13,
# the same to the last digit in a second run.
# r_drive 1891.54 ohm, r_fast 600.867 ohm, t_intrinsic 642.461 ps: measured by
# liberty/drive_resistance.tcl (bin/stray-ledger liberty/drive_resistance.tcl, run
# 2026-12-20), the same to the last digit printed in a second run. r_drive is the rising
# output at a 10 ps input (1.5 ns gives 1573 ohm); r_fast the falling output at a 1.5 ns
# input; t_intrinsic the rising output at a 1.5 ns input (its 116.1 ps slew at 0.5 fF).
dict set ::stray_ledger::grid::drivers sky130_fd_sc_hd__inv_4 [dict create input A output Y inverting 1 \
    n_slew 7 n_load 7 max_capacitance 564.725e-15 r_drive 1891.54 r_fast 600.867 t_intrinsic 642.461e-12]

# sky130_fd_sc_hd__clkbuf_8, pin A to X (not inverting), sky130A corner tt.
# max_capacitance 1137.298 fF: measured by liberty/max_capacitance.tcl
# (bin/stray-ledger liberty/max_capacitance.tcl, run 2026-12-20), printed 1.137298367229292e-12.
# r_drive 945.918 ohm, r_fast 604.064 ohm, t_intrinsic 285.133 ps: measured by
# liberty/drive_resistance.tcl (bin/stray-ledger liberty/drive_resistance.tcl, run
# 2026-12-20), the same to the last digit printed in a second run. r_drive is the rising
# output at a 10 ps input (1.5 ns gives 944 ohm); r_fast the falling output at a 1.5 ns
# input; t_intrinsic the falling output at a 10 ps input (83.6 ps from the input's 50% to
# the output's at 0.5 fF: the cell's two stages).
dict set ::stray_ledger::grid::drivers sky130_fd_sc_hd__clkbuf_8 [dict create input A output X inverting 0 \
    n_slew 7 n_load 7 max_capacitance 1137.298e-15 r_drive 945.918 r_fast 604.064 t_intrinsic 285.133e-12]
