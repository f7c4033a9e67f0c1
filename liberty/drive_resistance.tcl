# ==========================================================================================
# drive_resistance.tcl  drive resistance and intrinsic time for grid.tcl
# ==========================================================================================

read_kit -pdk sky130A -corner tt

# cells, default and named
set cells {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__nand3_1
           sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__nand2_1}
if {[llength $::argv]} { set cells $::argv }
foreach cell $cells {
    # loads
    set cmax [dict get [::stray_ledger::grid::cell $cell] max_capacitance]
    set c0   0.5e-15
    set ca   [expr {$cmax / 4.0}]
    set cb   $cmax

    # every input and side state
    set truth [::stray_ledger::char::truth drive_resistance $cell]
    set items {}
    foreach arc [::stray_ledger::char::arcs drive_resistance $cell $truth] {
        foreach side [dict get $arc states] {
            lappend items [dict create in [dict get $arc pin] out [dict get $arc out] side $side]
        }
    }

    # points in one pool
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

    # figures at each slew end
    set rs {}
    set ti 0.0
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
                # resistance from two loads
                set sa [dict get $m $ca ${edge}_slew]
                set sb [dict get $m $cb ${edge}_slew]
                lappend rs [expr {($sb - $sa) / (log(4.0) * ($cb - $ca))}]

                # t_intrinsic from the ramp's end
                set t [expr {[dict get $m $c0 ${edge}_delay] - $ramp / 2.0 \
                             + 20.0 * [dict get $m $c0 ${edge}_slew] / log(4.0)}]
                set ti [expr {max($ti, $t)}]
                dict set ti_at $slew [expr {max([dict get $ti_at $slew], $t)}]

                # fastest edge at 0.5 fF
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
