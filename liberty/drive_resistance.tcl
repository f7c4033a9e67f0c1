# liberty/drive_resistance.tcl -- measures each characterised cell's drive resistance and
# intrinsic time for liberty/grid.tcl, from which correlate times its playback decks and
# characterise its delay decks (the window after each input edge and the greatest time
# step). Cells are simulated as read_kit includes them: the kit's layout extracted with
# its capacitance (build/extracted/CELL.spice).
#
#   bin/stray-ledger liberty/drive_resistance.tcl
#
# For a resistance R driving a capacitance C from a step, the 20-80% slew is ln 4 R C. So
# from the output's 20-80% slews at two loads C_a < C_b,
#
#   R = (slew(C_b) - slew(C_a)) / (ln 4 (C_b - C_a)),
#
# for each output edge (rise, fall), each input slew and each input of the cell in each
# side state that sensitises it (char::arcs). The loads are the upper quarter of the load
# axis, C_a = max_capacitance / 4 and C_b = max_capacitance, where the slew grows linearly
# with the load; the input slews are the slew axis's ends, 10 ps and 1.5 ns. Each
# measurement is one point of spice::slew_points (decks/driver_slew.sp); a cell's points
# run in one pool.
#
#   r_drive      the greatest R over both edges, both input slews, every input and side
#                state (the slower edge at the input slew that gives the larger figure),
#                ohm. correlate's and characterise's windows hold 20 time constants of it
#                with the point's total load.
#   r_fast       the least R over the same, ohm. The first greatest time step is 1/50 of
#                ln 4 r_fast times the total load, the fastest output edge expected.
#   t_intrinsic  the cell's own time at the axis's smallest load, C_0 = 0.5 fF: the time
#                from the end of the input ramp (slew / 0.6) to the output's 50% crossing,
#                plus 20 time constants of the output's own edge there (its 20-80% slew /
#                ln 4); the greatest over the same, and not below 0, s. It covers what
#                R C does not at small loads: clkbuf_8's first stage and each cell's own
#                output capacitance.
#   t_intrinsic_10ps, t_intrinsic_1500ps
#                the same at each end of the slew axis alone. characterise's delay decks
#                take t_intrinsic at their own input slew, linear in the slew between
#                the two (char::point_timing).
#   edge_10ps, edge_1500ps
#                the fastest output 20-80% edge at 0.5 fF, over both edges, every input
#                and side state, at each end of the slew axis, s. characterise's first
#                time step is 1/50 of the greater of ln 4 r_fast C and this edge at its
#                input slew (linear in the slew between the two).
#
# Prints one line a measurement (CELL IN OUT STATE slew S load F rise_slew S fall_slew S
# rise_delay S fall_delay S) and one line a cell:
#
#   CELL OUT r_drive OHM r_fast OHM t_intrinsic S t_intrinsic_10ps S t_intrinsic_1500ps S
#       edge_10ps S edge_1500ps S
#
# The figures are copied by hand into liberty/grid.tcl beside the cell, with the date of
# the run. The loads come from grid.tcl's max_capacitance, which liberty/max_capacitance.tcl
# measures; run that first when a cell is new.
read_kit -pdk sky130A -corner tt
set cells {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__nand3_1
           sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__nand2_1}
if {[llength $::argv]} { set cells $::argv }
foreach cell $cells {
    set cmax [dict get [::stray_ledger::grid::cell $cell] max_capacitance]
    set c0 0.5e-15
    set ca [expr {$cmax / 4.0}]
    set cb $cmax
    set truth [::stray_ledger::char::truth drive_resistance $cell]
    set items {}
    foreach arc [::stray_ledger::char::arcs drive_resistance $cell $truth] {
        foreach side [dict get $arc states] {
            lappend items [dict create in [dict get $arc pin] out [dict get $arc out] side $side]
        }
    }
    set pts {}
    foreach it $items {
        foreach slew {10e-12 1.5e-9} {
            foreach c [list $c0 $ca $cb] {
                lappend pts [::stray_ledger::spice::point drive_resistance $cell [dict get $it in] \
                    [dict get $it out] $slew $c [dict get $it side]]
            }
        }
    }
    set rs_all [::stray_ledger::spice::slew_points drive_resistance $pts]
    set rs {}
    set ti 0.0
    # t_intrinsic and the fastest output edge at 0.5 fF, at each end of the slew axis.
    set ti_at [dict create 10e-12 0.0 1.5e-9 0.0]
    set edge_at [dict create]
    set k 0
    foreach it $items {
        set st [::stray_ledger::char::when [dict get $it side]]
        foreach slew {10e-12 1.5e-9} {
            set m [dict create]
            foreach c [list $c0 $ca $cb] {
                set r [lindex $rs_all $k]
                incr k
                dict set m $c $r
                puts [format "%s %s %s %s slew %.6g load %.6g rise_slew %.6g fall_slew %.6g rise_delay %.6g fall_delay %.6g" \
                    $cell [dict get $it in] [dict get $it out] [expr {$st eq "" ? "-" : $st}] $slew $c \
                    [dict get $r rise_slew] [dict get $r fall_slew] [dict get $r rise_delay] [dict get $r fall_delay]]
            }
            set ramp [expr {$slew / 0.6}]
            foreach edge {rise fall} {
                set sa [dict get $m $ca ${edge}_slew]
                set sb [dict get $m $cb ${edge}_slew]
                lappend rs [expr {($sb - $sa) / (log(4.0) * ($cb - $ca))}]
                # From the end of the input ramp (the input's 50% is ramp / 2 after its start)
                # to the output's 50%, and 20 of the output's own time constants after it.
                set t [expr {[dict get $m $c0 ${edge}_delay] - $ramp / 2.0 \
                             + 20.0 * [dict get $m $c0 ${edge}_slew] / log(4.0)}]
                set ti [expr {max($ti, $t)}]
                dict set ti_at $slew [expr {max([dict get $ti_at $slew], $t)}]
                set e0 [dict get $m $c0 ${edge}_slew]
                if {![dict exists $edge_at $slew] || $e0 < [dict get $edge_at $slew]} { dict set edge_at $slew $e0 }
            }
        }
    }
    puts [format "%s %s r_drive %.6g r_fast %.6g t_intrinsic %.6g t_intrinsic_10ps %.6g t_intrinsic_1500ps %.6g\
        edge_10ps %.6g edge_1500ps %.6g" $cell [dict get [lindex $items 0] out] \
        [tcl::mathfunc::max {*}$rs] [tcl::mathfunc::min {*}$rs] $ti [dict get $ti_at 10e-12] \
        [dict get $ti_at 1.5e-9] [dict get $edge_at 10e-12] [dict get $edge_at 1.5e-9]]
}
