# ==========================================================================================
# check_constraints.test  setup and hold between grid points
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

set ::old [file join $::sl_root tests cases sky130_tt_9fb4d9c.lib]
set ::sdf_ns [dict create pins {D SCD SCE} values {0 0 0 1 1 0 1 1}]

# a row of check_constraints
proc ::row {key ok captured ratio} { dict create key $key ok $ok captured $captured ratio $ratio }

# ------------------------------------------------------------------------------------------
# Points and keys
# ------------------------------------------------------------------------------------------

test cc-1.1 {constraint_points: the diagonal cells' centres and the two corner cells', every one off the grid in both axes} -body {
    set ax {10 35 110 270 550 950 1500}
    set pts [::stray_ledger::char::constraint_points $ax $ax]
    set on 0
    foreach p $pts { foreach v $p { if {$v in $ax} { incr on } } }
    list [llength $pts] $on [lrange $pts end-2 end]
} -result {8 0 {{1225.0 1225.0} {1225.0 22.5} {22.5 1225.0}}}

test cc-1.2 {constraint_points: on 3 points the last cell's centre is not taken twice; an axis of one point fails} -body {
    list [::stray_ledger::char::constraint_points {0 2 4} {0 2 4}] \
         [catch {::stray_ledger::char::constraint_points {10} {10 20}} m] $m
} -result {{{1.0 1.0} {3.0 3.0} {3.0 1.0} {1.0 3.0}} 1 {check_constraints: an axis of 1 point(s) has no interval}}

test cc-1.3 {constraint_key: the cell's short name, the side state, the check and both slews in ps} -body {
    list [::stray_ledger::char::constraint_key sky130_fd_sc_hd__sdfxtp_1 SCD hold rise {D 0 SCE 1} 40e-12 600e-12] \
         [::stray_ledger::char::constraint_key sky130_fd_sc_hd__dfxtp_1 D setup fall {} 1000e-12 40e-12]
} -result {sdfxtp_1/SCD@!D&SCE/hold_rise/d40_c600 dfxtp_1/D/setup_fall/d1000_c40}

test cc-1.4 {sides_of_when: SCD with SCE high takes both D states; no when takes every sensitising state; a when that allows none fails} -body {
    list [lmap st [::stray_ledger::char::sides_of_when $::sdf_ns SCD SCE] { ::stray_ledger::char::when $st }] \
         [lmap st [::stray_ledger::char::sides_of_when $::sdf_ns D ""] { ::stray_ledger::char::when $st }] \
         [catch {::stray_ledger::char::sides_of_when $::sdf_ns D SCE} m] $m
} -result {{!D&SCE D&SCE} {!SCD&!SCE SCD&!SCE} 1 {check_constraints: when "SCE" allows no side state that lets pin D change the next state}}

# ------------------------------------------------------------------------------------------
# Liberty's tables
# ------------------------------------------------------------------------------------------

test cc-2.1 {constraint_tables: dfxtp_1 of 9fb4d9c, D's four tables in seconds on the 3-point axis} -body {
    set t [::stray_ledger::char::constraint_tables [::stray_ledger::liberty::read_file $::old] sky130_fd_sc_hd__dfxtp_1]
    set h [dict get $t D hold rise]
    list [dict keys $t] [dict keys [dict get $t D]] [format %.6g [lindex [dict get $h index_2] 1]] \
         [format %.6g [lindex [dict get $h values] 0 2]]
} -result {D {setup hold} 1.22474e-10 2.54354e-11}

test cc-2.2 {constraint_tables: a combinational cell has none and fails; a missing file fails} -body {
    list [catch {::stray_ledger::char::constraint_tables [::stray_ledger::liberty::read_file $::old] sky130_fd_sc_hd__inv_4} m1] $m1 \
         [catch {check_constraints -lib /nonexistent.lib -cells sky130_fd_sc_hd__dfxtp_1} m2] $m2
} -result {1 {check_constraints: sky130_fd_sc_hd__inv_4 has no setup_rising or hold_rising table} 1 {check_constraints: no kit in the session; run read_kit first}}

# ------------------------------------------------------------------------------------------
# Criterion and gate
# ------------------------------------------------------------------------------------------

test cc-3.1 {holds: CLK to Q at 1.0999 times its long margin holds and at 1.1001 fails; no capture fails} -body {
    list [::stray_ledger::char::holds {started 1 captured 1 delay 329.97e-12} 300e-12] \
         [::stray_ledger::char::holds {started 1 captured 1 delay 330.03e-12} 300e-12] \
         [::stray_ledger::char::holds {started 1 captured 0 delay 301e-12} 300e-12] \
         [::stray_ledger::char::holds {started 0 captured 1 delay 301e-12} 300e-12] \
         [::stray_ledger::char::holds {started 1 captured 1 delay 999e-12} ""]
} -result {1 0 0 0 1}

test cc-3.2 {holds: figures without a delay, or a delay that is not a number, fail} -body {
    list [catch {::stray_ledger::char::holds {started 1 captured 1} 300e-12} m1] $m1 \
         [catch {::stray_ledger::char::holds {started 1 captured 1 delay nan} 300e-12} m2] $m2
} -result {1 {characterise: a trial's figures lack delay: started 1 captured 1} 1 {characterise: a trial's CLK to Q 'nan' or its reference '300e-12' is not a finite number}}

test cc-3.3 {constraint_gate: the misses outside the left-out list} -body {
    ::stray_ledger::char::constraint_gate [list [::row a 1 1 1.05] [::row b 0 0 3.4] [::row c 0 1 1.2]] {c}
} -result b

test cc-3.4 {constraint_gate: a left-out point that holds, and one that names no checked point, fail} -body {
    list [catch {::stray_ledger::char::constraint_gate [list [::row a 1 1 1.05]] {a}} m1] $m1 \
         [catch {::stray_ledger::char::constraint_gate [list [::row a 1 1 1.05]] {z}} m2] $m2
} -result {1 {check_constraints: left-out point a holds now; take it off the list and its pending row} 1 {check_constraints: left-out point z is not a checked point}}

test cc-3.5 {pushout_greatest: the greatest among points that capture, in both orders, left-out points aside} -body {
    set a [::row a 1 1 1.0712]
    set b [::row b 1 1 1.0931]
    set c [::row c 0 0 3.41]
    set d [::row d 0 1 1.2]
    list [::stray_ledger::char::pushout_greatest [list $a $b $c $d] {d}] \
         [::stray_ledger::char::pushout_greatest [list $d $c $b $a] {d}] \
         [::stray_ledger::char::pushout_greatest [list $c] {}]
} -result {{1.0931 b} {1.0931 b} {0.0 {}}}

test cc-3.6 {check_constraints: an option of another value and a combinational cell fail} -setup {
    read_kit -pdk sky130A -corner tt
} -body {
    list [catch {check_constraints -lib $::old -cells sky130_fd_sc_hd__dfxtp_1 -grid 2} m1] $m1 \
         [catch {check_constraints -lib $::old -cells sky130_fd_sc_hd__inv_4} m2] $m2
} -result {1 {check_constraints: -grid '2' must be 0 or 1} 1 {check_constraints: sky130_fd_sc_hd__inv_4 is not a clocked cell of liberty/grid.tcl}}

# ------------------------------------------------------------------------------------------
# dfxtp_1 hold, D rising, at 40 and 600 ps
# ------------------------------------------------------------------------------------------

# The trial at each file's value. The review of 9fb4d9c found Q fails to capture at that
# library's -3.5 ps and captures at 17.3 ps.
proc ::hold_trial {path} {
    set cell sky130_fd_sc_hd__dfxtp_1
    set t [::stray_ledger::char::constraint_tables [::stray_ledger::liberty::read_file $path] $cell]
    set v [::stray_ledger::liberty::lookup [dict get $t D hold rise] 40e-12 600e-12 -cell $cell -pin D]
    set dir [::stray_ledger::out_dir check_constraints_test]
    set ns [::stray_ledger::char::next_state cc $cell $dir]
    lassign [::stray_ledger::char::constraint_trials cc $dir \
        [list [list k $cell $ns D hold rise {} 40e-12 600e-12 $v]]] rows
    return [concat [list [format %.1f [expr {$v * 1e12}]]] [dict get [lindex $rows 0] ok] [dict get [lindex $rows 0] captured]]
}

test cc-4.1 {dfxtp_1 hold D rising at 40 and 600 ps: the library of 9fb4d9c gives -3.5 ps, where Q does not capture} -body {
    ::hold_trial $::old
} -result {-3.5 0 0}

test cc-4.2 {dfxtp_1 hold D rising at 40 and 600 ps: the committed library's value holds} -body {
    lrange [::hold_trial [file join $::sl_root liberty sky130_tt.lib]] 1 end
} -result {1 1}

cleanupTests
