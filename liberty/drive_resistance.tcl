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
# for each output edge (rise, fall), each input slew and each input of the cell (with the
# side state of spice::default_side). The loads are the upper quarter
# of the load axis, C_a = max_capacitance / 4 and C_b = max_capacitance, where the slew
# grows linearly with the load; the input slews are the slew axis's ends, 10 ps and
# 1.5 ns. Each measurement is spice::output_slew (decks/driver_slew.sp).
#
#   r_drive      the greatest R over both edges, both input slews and every input (the
#                slower edge at the input slew that gives the larger figure), ohm. correlate's window
#                holds 20 time constants of it with the point's total load.
#   r_fast       the least R over both edges, both input slews and every input (the
#                faster edge), ohm.
#                correlate's first greatest time step is 1/50 of ln 4 r_fast times the
#                total load, the fastest output edge expected at the point.
#   t_intrinsic  the cell's own time at the axis's smallest load, C_0 = 0.5 fF: the time
#                from the end of the input ramp (slew / 0.6) to the output's 50% crossing,
#                plus 20 time constants of the output's own edge there (its 20-80% slew /
#                ln 4); the greatest over both edges, both input slews and every input,
#                and not below
#                0, s. It covers what R C does not at small loads: clkbuf_8's first
#                stage and each cell's own output capacitance.
#
# Prints one line a measurement (CELL IN OUT slew S load F rise_slew S fall_slew S
# rise_delay S fall_delay S) and one line a driver:
#
#   CELL OUT r_drive OHM r_fast OHM t_intrinsic S
#
# The figures are copied by hand into liberty/grid.tcl beside the driver, with the date of
# the run. The loads come from grid.tcl's max_capacitance, which liberty/max_capacitance.tcl
# measures; run that first when a cell is new.
read_kit -pdk sky130A -corner tt
foreach {cell ins out} {sky130_fd_sc_hd__inv_4 A Y sky130_fd_sc_hd__clkbuf_8 A X
                        sky130_fd_sc_hd__nand3_1 {A B C} Y} {
    set cmax [dict get [::stray_ledger::grid::cell $cell] max_capacitance]
    set c0 0.5e-15
    set ca [expr {$cmax / 4.0}]
    set cb $cmax
    set rs {}
    set ti 0.0
    foreach in $ins {
        foreach slew {10e-12 1.5e-9} {
            set m [dict create]
            foreach c [list $c0 $ca $cb] {
                set r [::stray_ledger::spice::output_slew -cell $cell -in $in -out $out -slew $slew -load $c]
                dict set m $c $r
                puts [format "%s %s %s slew %.6g load %.6g rise_slew %.6g fall_slew %.6g rise_delay %.6g fall_delay %.6g" \
                    $cell $in $out $slew $c [dict get $r rise_slew] [dict get $r fall_slew] \
                    [dict get $r rise_delay] [dict get $r fall_delay]]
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
            }
        }
    }
    puts [format "%s %s r_drive %.6g r_fast %.6g t_intrinsic %.6g" $cell $out \
        [tcl::mathfunc::max {*}$rs] [tcl::mathfunc::min {*}$rs] $ti]
}
