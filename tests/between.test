# ==========================================================================================
# between.test  characterise's check of the tables between grid points
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

# 3 x 3 table whose corners all differ, on uneven axes
set ::slews {10e-12 100e-12 1000e-12}
set ::loads {1e-15 4e-15 10e-15}
set ::rows  {{10e-12 20e-12 40e-12} {30e-12 45e-12 70e-12} {200e-12 260e-12 330e-12}}

# a run at one point with the given delay and slew
proc ::run_at {slew load delay transition {what "cell A to Y"}} {
    set tables [dict create cell_rise $::rows cell_fall $::rows rise_transition $::rows fall_transition $::rows]
    list $what $tables rise $slew $load [dict create delay $delay transition $transition]
}

# ------------------------------------------------------------------------------------------
# Points and lookup
# ------------------------------------------------------------------------------------------

test between-1.1 {between_points: the middle of every load interval in each of the last two slew intervals} -body {
    lmap p [::stray_ledger::char::between_points {1 2 4 8 16} {1 3 5}] {
        lassign $p si ci s c
        format "%d %d %g %g" $si $ci $s $c
    }
} -result {{2 0 6 2} {2 1 6 4} {3 0 12 2} {3 1 12 4}}

test between-1.2 {between_points: a grid of two slews has no two last intervals, and fails} -body {
    ::stray_ledger::char::between_points {1 2} {1 3 5}
} -returnCodes error -result {characterise: a grid of 2 slew(s) and 3 load(s) has no 2 last slew intervals to check between its points}

test between-1.4 {bilinear: off the grid in both axes, in the last interval of each, by hand} -body {
    # slew 550 ps is t = 0.5 of 100..1000, load 7 fF t = 0.5 of 4..10:
    # 0.5 (0.5 x 45 + 0.5 x 70) + 0.5 (0.5 x 260 + 0.5 x 330) = 176.25 ps
    format %.4f [expr {[::stray_ledger::char::bilinear $::slews $::loads $::rows 550e-12 7e-15] * 1e12}]
} -result 176.2500

test between-1.5 {bilinear: off the grid in the first intervals, unevenly placed, by hand} -body {
    # slew 32.5 ps is t = 0.25 of 10..100, load 2.5 fF t = 0.5 of 1..4:
    # 0.75 (0.5 x 10 + 0.5 x 20) + 0.25 (0.5 x 30 + 0.5 x 45) = 20.625 ps
    format %.4f [expr {[::stray_ledger::char::bilinear $::slews $::loads $::rows 32.5e-12 2.5e-15] * 1e12}]
} -result 20.6250

test between-1.6 {bilinear: at a grid point the table's own value; a corner that is not a number and a point off the axis fail} -body {
    list [expr {[::stray_ledger::char::bilinear $::slews $::loads $::rows 100e-12 4e-15] * 1e12}] \
         [catch {::stray_ledger::char::bilinear $::slews $::loads {{1 2 3} {4 x 6} {7 8 9}} 50e-12 2e-15}] \
         [catch {::stray_ledger::char::bilinear $::slews $::loads $::rows 2e-9 2e-15} m] [string match "*is outside the table's axis*" $m]
} -result {45.0 1 1 1}

test between-1.7 {between_error: in % of max(|ngspice|, 40 ps), both signs, and below the floor} -body {
    lmap p {{105e-12 100e-12} {95e-12 100e-12} {11.9e-12 10e-12} {-4e-12 -6e-12}} {
        format %.3f [::stray_ledger::char::between_error {*}$p]
    }
} -result {5.000 -5.000 4.750 5.000}

# ------------------------------------------------------------------------------------------
# The check
# ------------------------------------------------------------------------------------------

test between-2.1 {between_check: 4.99% holds and 5.01% fails, naming the table, the point and its interval} -body {
    # bilinear 176.25 ps at 550 ps and 7 fF
    set pass [expr {176.25e-12 / 1.0499}]
    set fail [expr {176.25e-12 / 1.0501}]
    set r [::stray_ledger::char::between_check characterise c [list [::run_at 550e-12 7e-15 $pass 176.25e-12]] $::slews $::loads]
    list [dict get $r count] [format %.2f [dict get $r worst]] \
        [catch {::stray_ledger::char::between_check characterise c [list [::run_at 550e-12 7e-15 $fail 176.25e-12]] $::slews $::loads} m] $m
} -result {2 4.99 1 {characterise: c: 1 table value(s) between grid points miss 5% or 2 ps of ngspice; the grid needs points there:
  cell A to Y cell_rise at 550 ps and 7 fF, between slews 100 and 1000 ps and loads 4 and 10 fF: the table's bilinear value 176.250 ps against ngspice's 167.841 ps, +5.01% of max(|ngspice|, 40 ps)}}

test between-2.2 {between_check: under 40 ps the bound is 2 ps, 1.99 ps holds and 2.01 ps fails} -body {
    # bilinear 20.625 ps at 32.5 ps and 2.5 fF
    set a [catch {::stray_ledger::char::between_check characterise c [list [::run_at 32.5e-12 2.5e-15 18.635e-12 20.625e-12]] $::slews $::loads} m1]
    set b [catch {::stray_ledger::char::between_check characterise c [list [::run_at 32.5e-12 2.5e-15 22.635e-12 20.625e-12]] $::slews $::loads} m2]
    list $a [format %.3f [dict get $m1 worst]] $b [string match "*-5.03% of max*" $m2]
} -result {0 4.975 1 1}

test between-2.3 {between_check: a slew error fails too, naming the transition table} -body {
    ::stray_ledger::char::between_check characterise c [list [::run_at 550e-12 7e-15 176.25e-12 150e-12]] $::slews $::loads
} -returnCodes error -match glob -result {*cell A to Y rise_transition at 550 ps and 7 fF*+17.50% of max*}

test between-2.4 {between_check: the greatest error of two runs is found in both orders} -body {
    set a [::run_at 550e-12 7e-15 172e-12 176.25e-12 first]
    set b [::run_at 32.5e-12 2.5e-15 20.625e-12 21e-12 second]
    set x [::stray_ledger::char::between_check characterise c [list $a $b] $::slews $::loads]
    set y [::stray_ledger::char::between_check characterise c [list $b $a] $::slews $::loads]
    list [format %.3f [dict get $x worst]] [lindex [dict get $x at] 0] [format %.3f [dict get $y worst]] [lindex [dict get $y at] 0]
} -result {2.471 first 2.471 first}

test between-2.5 {between_check: a run without a table, a figure that is not a number and a point off the axes fail} -body {
    set r [::run_at 550e-12 7e-15 176e-12 176e-12]
    set notable [lreplace $r 1 1 [dict create cell_fall $::rows]]
    list [catch {::stray_ledger::char::between_check characterise c [list $notable] $::slews $::loads} m1] [string match "*key \"cell_rise\" not known*" $m1] \
         [catch {::stray_ledger::char::between_check characterise c [list [::run_at 550e-12 7e-15 Inf 176e-12]] $::slews $::loads} m2] $m2 \
         [catch {::stray_ledger::char::between_check characterise c [list [::run_at 2e-9 7e-15 176e-12 176e-12]] $::slews $::loads} m3] $m3
} -result {1 1 1 {characterise: between_error: 'Inf' is not a finite number} 1 {liberty::lookup: cell c pin  a point between grid points: input_net_transition 2e-9 is outside the table's axis, 10e-12 to 1000e-12; no extrapolation}}

# ------------------------------------------------------------------------------------------
# inv_4 at 1.198 ns and 8.89 fF
# ------------------------------------------------------------------------------------------

read_kit -pdk sky130A -corner tt

# ngspice's A rising to Y falling, one run, and the file's cell_fall there
proc ::inv_4_case {} {
    set cell sky130_fd_sc_hd__inv_4
    set arc [lindex [::stray_ledger::char::arcs between $cell [::stray_ledger::char::truth between $cell]] 0]
    set side [lindex [dict get $arc states] 0]
    set j [::stray_ledger::char::delay_job between $cell $arc $side 0 0 1.198e-9 8.89e-15 "" between.inv_4]
    set info [dict create between.inv_4 [list $arc $side 0 0 $j 1.198e-9 8.89e-15]]
    set dir [::stray_ledger::out_dir between]
    return [dict get [::stray_ledger::char::points between $cell $dir [list $j] $info {} {} 1.8] between.inv_4 fall]
}
proc ::file_tables {path} {
    set lib [::stray_ledger::liberty::read_file $path]
    set g [lindex [::stray_ledger::liberty::timing [::stray_ledger::liberty::pin \
        [::stray_ledger::liberty::cell $lib sky130_fd_sc_hd__inv_4] Y] A] 0]
    set out [dict create]
    foreach t {cell_fall fall_transition} {
        dict set out $t [::stray_ledger::liberty::table [lindex [::stray_ledger::liberty::groups $g $t] 0] $lib]
    }
    return $out
}
proc ::check_file {path f} {
    set t [::file_tables $path]
    set ax1 [lmap v [dict get $t cell_fall index_1] { expr {$v * 1e-9} }]
    set ax2 [lmap v [dict get $t cell_fall index_2] { expr {$v * 1e-12} }]
    set tables [dict create]
    dict for {name tab} $t { dict set tables $name [lmap row [dict get $tab values] { lmap v $row { expr {$v * 1e-9} } }] }
    ::stray_ledger::char::between_check between inv_4 [list [list "inv_4 A to Y" $tables fall 1.198e-9 8.89e-15 $f]] $ax1 $ax2
}
set ::inv_4 [::inv_4_case]

test between-3.1 {inv_4 A rising at 1.198 ns and 8.89 fF: ngspice gives the review's 39.14 ps of its run on 9fb4d9c, within 0.1 ps} -body {
    set d [expr {[dict get $::inv_4 delay] * 1e12}]
    expr {abs($d - 39.14) < 0.1 ? "within" : "ngspice gives $d ps"}
} -result within

test between-3.2 {inv_4 at 1.198 ns and 8.89 fF: the library of 9fb4d9c gives the review's 36.03 ps within 0.1 ps, about -7.8%, and fails, naming the interval} -body {
    catch {::check_file [file join $::sl_root tests cases sky130_tt_9fb4d9c.lib] $::inv_4} m
    if {![regexp {inv_4 A to Y cell_fall at 1198 ps and 8.89 fF, between slews 859.6 and 1500 ps and loads 5.202 and 11.35 fF: the table's bilinear value ([0-9.]+) ps against ngspice's [0-9.]+ ps, -([0-9.]+)% of max} $m -> v e]} {
        return $m
    }
    list [expr {abs($v - 36.03) < 0.1}] [expr {$e > 7.5 && $e < 8.0}]
} -result {1 1}

test between-3.3 {inv_4 at 1.198 ns and 8.89 fF: the committed library holds within 5%} -body {
    set r [::check_file [file join $::sl_root liberty sky130_tt.lib] $::inv_4]
    expr {abs([dict get $r worst]) <= 5.0}
} -result 1

cleanupTests
