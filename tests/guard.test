# ==========================================================================================
# guard.test  constraint axes, added grid points and the interpolation guard
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

proc ::round_list {values {digits 4}} { lmap v $values { format %.${digits}f $v } }

# ------------------------------------------------------------------------------------------
# Added grid points
# ------------------------------------------------------------------------------------------

test guard-1.1 {with_extra: added points join the axis in order} -body {
    ::round_list [::stray_ledger::grid::with_extra c slew {1.0 2.0 4.0} {3.0 1.5}] 1
} -result {1.0 1.5 2.0 3.0 4.0}

test guard-1.2 {with_extra: a point at an end, outside, on a point or not a number fails, naming it} -body {
    set out {}
    foreach extra {{4.0} {0.5} {2.0000001} {x}} {
        lappend out [catch {::stray_ledger::grid::with_extra c load {1.0 2.0 4.0} $extra} m] $m
    }
    set out
} -result {1 {grid: c's load_extra point 4 lies outside its axis, 1 to 4} 1 {grid: c's load_extra point 0.5 lies outside its axis, 1 to 4} 1 {grid: c's load_extra point 2 is the axis's point 2} 1 {grid: c's load_extra holds 'x', not a finite number}}

test guard-1.3 {inv_4's axes: 10 geometric points each, with 0.651 and 1.136 ns and 3.52 and 7.69 fF added} -body {
    set ax [::stray_ledger::grid::table_axes sky130_fd_sc_hd__inv_4]
    list [llength [dict get $ax slew]] [llength [dict get $ax load]] \
        [::round_list [lmap v [lrange [dict get $ax slew] 7 end] { expr {$v * 1e12} }] 1] \
        [::round_list [lmap v [lrange [dict get $ax load] 2 6] { expr {$v * 1e15} }] 3]
} -result {12 12 {492.6 651.0 859.6 1136.0 1500.0} {2.383 3.520 5.202 7.690 11.355}}

test guard-1.4 {constraint_axis: both flip-flops hold 8 points from 10 ps to 1.5 ns, none of them the slews of check_constraints's cases} -body {
    set out {}
    foreach cell {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__sdfxtp_1} {
        set ax [::stray_ledger::grid::constraint_axis $cell]
        set hits {}
        foreach v $ax { foreach x {22.5 40 300 600 1000 1225} { if {abs($v * 1e12 - $x) < 1e-6} { lappend hits $x } } }
        lappend out [::round_list [lmap v $ax { expr {$v * 1e12} }] 0] $hits
    }
    set out
} -result {{10 35 110 270 550 950 1200 1500} {} {10 35 110 270 550 950 1200 1500} {}}

test guard-1.5 {constraint_axis: an axis not increasing, of 2 points, or not ending at 1.5 ns fails; a combinational cell has none} -body {
    set saved $::stray_ledger::grid::cells
    set out {}
    foreach axis {{10e-12 5e-12 1.5e-9} {10e-12 1.5e-9} {10e-12 35e-12 1e-9}} {
        dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__dfxtp_1 constraint_axis $axis
        lappend out [catch {::stray_ledger::grid::constraint_axis sky130_fd_sc_hd__dfxtp_1} m] $m
    }
    set ::stray_ledger::grid::cells $saved
    lappend out [catch {::stray_ledger::grid::constraint_axis sky130_fd_sc_hd__inv_4} m] $m
} -result {1 {grid: sky130_fd_sc_hd__dfxtp_1's constraint_axis is not increasing at '5e-12'} 1 {grid: sky130_fd_sc_hd__dfxtp_1's constraint_axis {10e-12 1.5e-9} must hold 3 points or more from 10 ps to 1.5 ns} 1 {grid: sky130_fd_sc_hd__dfxtp_1's constraint_axis {10e-12 35e-12 1e-9} must hold 3 points or more from 10 ps to 1.5 ns} 1 {grid: sky130_fd_sc_hd__inv_4 has no constraint_axis; it is not a clocked cell}}

# ------------------------------------------------------------------------------------------
# Chord shortfall
# ------------------------------------------------------------------------------------------

# The shortfall of a chord of f = -a x^2 at the middle of an interval h is a h^2 / 4, which is
# |f''| h^2 / 8; the guard takes 1.5 times that.
test guard-2.1 {chord_shortfall: f = -8 x^2 on a unit axis gives 1.5 x 8 / 4 = 3 on every interval, by hand} -body {
    ::round_list [::stray_ledger::char::chord_shortfall {0 1 2 3} {0 -8 -32 -72}]
} -result {3.0000 3.0000 3.0000}

test guard-2.2 {chord_shortfall: a convex row gives the concave row's guard, since the sign of a bend inside an interval is not known, and a straight row none} -body {
    list [::round_list [::stray_ledger::char::chord_shortfall {0 1 2 3} {0 8 32 72}]] \
         [::round_list [::stray_ledger::char::chord_shortfall {0 1 2 3} {5 4 3 2}]]
} -result {{3.0000 3.0000 3.0000} {0.0000 0.0000 0.0000}}

test guard-2.2b {chord_shortfall: sdfxtp_1's SCE setup column of commit 56cdab9, convex at 1200 ps by its grid values, guards its last interval} -body {
    # 382.13, 392.95 and 421.12 ps at 950, 1200 and 1500 ps: second difference
    # 2 (28.17 / 300 - 10.82 / 250) / 550 = 1.8408e-4 /ps, and 1.5 x that x 300^2 / 8 = 3.106 ps,
    # against the 0.79 ps by which the criterion stood above the chord at 1350 ps.
    format %.3f [lindex [::stray_ledger::char::chord_shortfall {950 1200 1500} {382.13 392.95 421.12}] end]
} -result 3.106

test guard-2.3 {point_shortfall: each point takes the greater interval beside it, the wide interval first and last} -body {
    # f = -x^2: on {0 1 3} the intervals give 1.5 x 2 x 1 / 8 = 0.375 and 1.5 x 2 x 4 / 8 = 1.5;
    # on {0 2 3} the same two the other way round.
    list [::round_list [::stray_ledger::char::point_shortfall {0 1 3} {0 -1 -9}]] \
         [::round_list [::stray_ledger::char::point_shortfall {0 2 3} {0 -4 -9}]]
} -result {{0.3750 1.5000 1.5000} {1.5000 1.5000 0.3750}}

test guard-2.4 {chord_shortfall: an interval takes the greater bend of its two ends, in both orders} -body {
    # second differences -2 at x = 1 and -8 at x = 2, then -8 and -2: the middle interval
    # takes 8 both ways.
    list [::round_list [::stray_ledger::char::chord_shortfall {0 1 2 3} {0 -1 -4 -15}]] \
         [::round_list [::stray_ledger::char::chord_shortfall {0 1 2 3} {0 0 -8 -18}]]
} -result {{0.3750 1.5000 1.5000} {1.5000 1.5000 0.3750}}

test guard-2.5 {chord_shortfall: values of another length and a value that is not a number fail} -body {
    list [catch {::stray_ledger::char::chord_shortfall {0 1 2} {0 1}} m1] $m1 \
         [catch {::stray_ledger::char::chord_shortfall {0 1 2} {0 nan 1}} m2] $m2
} -result {1 {characterise: chord_shortfall has 2 value(s) on an axis of 3 point(s)} 1 {characterise: chord_shortfall: 'nan' is not a finite number}}

# ------------------------------------------------------------------------------------------
# Guarded tables
# ------------------------------------------------------------------------------------------

test guard-3.1 {constraint_guard: f = -x^2 - y^2 on {0 1 3} x {0 2 3} is raised by the shortfall along each axis, by hand} -body {
    # along index_1, 0.375 1.5 1.5; along index_2, 1.5 1.5 0.375
    set rows {}
    foreach x {0 1 3} {
        set row {}
        foreach y {0 2 3} { lappend row [expr {-$x * $x - $y * $y}] }
        lappend rows $row
    }
    set g [::stray_ledger::char::constraint_guard {0 1 3} {0 2 3} $rows]
    lmap row $g crow $rows { ::round_list [lmap v $row c $crow { expr {$v - $c} }] 3 }
} -result {{1.875 1.875 0.750} {3.000 3.000 1.875} {3.000 3.000 1.875}}

test guard-3.2 {constraint_guard: a point takes the greatest shortfall of the neighbouring columns, in both orders} -body {
    # One column is -8 x^2, 3 on every interval by guard-2.1, and the other straight; a
    # table of two columns has no shortfall along index_2.
    set a {{0 0} {-8 -1} {-32 -2} {-72 -3}}
    set b {{0 0} {-1 -8} {-2 -32} {-3 -72}}
    set ga [::stray_ledger::char::constraint_guard {0 1 2 3} {0 1} $a]
    set gb [::stray_ledger::char::constraint_guard {0 1 2 3} {0 1} $b]
    list [::round_list [lmap row $ga crow $a { expr {[lindex $row 1] - [lindex $crow 1]} }] 2] \
         [::round_list [lmap row $gb crow $b { expr {[lindex $row 0] - [lindex $crow 0]} }] 2]
} -result {{3.00 3.00 3.00 3.00} {3.00 3.00 3.00 3.00}}

test guard-3.3 {constraint_guard: a plane and a table of one point, as CI's sample cuts it, stay as they are} -body {
    list [::stray_ledger::char::constraint_guard {0 1 2} {0 1 3} {{0 1 3} {2 3 5} {4 5 7}}] \
         [::stray_ledger::char::constraint_guard {10e-12} {10e-12} {{-3.1e-11}}]
} -result {{{0.0 1.0 3.0} {2.0 3.0 5.0} {4.0 5.0 7.0}} -3.1e-11}

test guard-3.4 {constraint_guard: a table with a row too short or too many rows fails} -body {
    list [catch {::stray_ledger::char::constraint_guard {0 1} {0 1} {{0 1} {2}}} m1] $m1 \
         [catch {::stray_ledger::char::constraint_guard {0 1} {0 1} {{0 1} {2 3} {4 5}}} m2] $m2
} -result {1 {characterise: a constraint table's row has 1 value(s) for 2 index_2 point(s)} 1 {characterise: a constraint table has 3 row(s) for 2 index_1 point(s)}}

test guard-3.5 {guard_greatest: the greatest raise over every table, in both orders} -body {
    set crit {D {setup {rise {{1 2} {3 4}} fall {{1 2} {3 4}}}}}
    set a {D {setup {rise {{1.5 2} {3 4}} fall {{1 2} {3 4.25}}}}}
    set b {D {setup {rise {{1 2} {3 4.25}} fall {{1.5 2} {3 4}}}}}
    list [::stray_ledger::char::guard_greatest $a $crit] [::stray_ledger::char::guard_greatest $b $crit]
} -result {0.5 0.5}

cleanupTests
