# ==========================================================================================
# at_slew.test  a cell's grid figure at an input slew
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval ::stray_ledger::char {}

# test cells, one rising and one falling figure
dict set ::stray_ledger::grid::cells at_slew_cell [dict create output Y \
    t_intrinsic_10ps 200e-12 t_intrinsic_1500ps 800e-12 \
    edge_10ps        30e-12  edge_1500ps        12e-12]
dict set ::stray_ledger::grid::cells at_slew_no_end [dict create output Y \
    t_intrinsic_10ps 200e-12 t_intrinsic_1500ps 800e-12 \
    edge_10ps        30e-12]
dict set ::stray_ledger::grid::cells at_slew_garbled [dict create output Y \
    t_intrinsic_10ps 200e-12 t_intrinsic_1500ps 800e-12 \
    edge_10ps        NaN     edge_1500ps        12x-12]

proc at {key slew} { ::stray_ledger::char::at_slew at_slew_cell $key $slew }
proc near {value want} { expr {abs($value - $want) <= 1e-12 * abs($want)} }

# ------------------------------------------------------------------------------------------
# Inside the axis
# ------------------------------------------------------------------------------------------

# At 400 ps, f = (400 - 10) / (1500 - 10) = 390 / 1490. t_intrinsic is
# 200 + 600 x 390 / 1490 = 357.046979866 ps, and edge 30 - 18 x 390 / 1490 = 25.28859060 ps.
test at_slew-1 {off the grid, inside the one interval: both figures by hand, one rising and one falling} -body {
    list [near [at t_intrinsic 400e-12] 357.04697986577181e-12] [near [at edge 400e-12] 25.288590604026846e-12]
} -result {1 1}

# At 1.4 ns, f = 1390 / 1490: t_intrinsic 759.731543624 ps, edge 13.208053691 ps.
test at_slew-2 {off the grid near the axis's last point, in its last interval} -body {
    list [near [at t_intrinsic 1.4e-9] 759.73154362416107e-12] [near [at edge 1.4e-9] 13.208053691275168e-12]
} -result {1 1}

test at_slew-3 {at each end, the grid's own figures} -body {
    list [expr {[at t_intrinsic 10e-12] == 200e-12}] [expr {[at t_intrinsic 1.5e-9] == 800e-12}] \
         [expr {[at edge 10e-12] == 30e-12}] [expr {[at edge 1.5e-9] == 12e-12}]
} -result {1 1 1 1}

test at_slew-4 {within a relative 1e-9 of an end, as rounding leaves it, the end's figure} -body {
    list [expr {[at edge 1.5000000000000002e-9] == 12e-12}] [expr {[at edge [expr {1.5e-9 * (1 + 0.5e-9)}]] == 12e-12}] \
         [expr {[at edge [expr {10e-12 * (1 - 0.5e-9)}]] == 30e-12}]
} -result {1 1 1}

test at_slew-5 {every slew of every cell's grid and of sdfxtp_1's constraint axis is inside} -body {
    set bad {}
    foreach cell [dict keys $::stray_ledger::grid::cells] {
        if {[string match at_slew_* $cell]} { continue }
        set slews [dict get [::stray_ledger::grid::table_axes $cell] slew]
        if {[dict exists [::stray_ledger::grid::cell $cell] constraint_axis]} {
            lappend slews {*}[::stray_ledger::char::constraint_axes $cell]
        }
        foreach s $slews {
            foreach key {t_intrinsic edge} {
                if {[catch {::stray_ledger::char::at_slew $cell $key $s} msg]} { lappend bad $msg }
            }
        }
    }
    set bad
} -result {}

# ------------------------------------------------------------------------------------------
# Outside the axis and bad figures
# ------------------------------------------------------------------------------------------

test at_slew-6 {a relative 2e-9 past 1.5 ns fails, naming the cell, the key and the slew} -body {
    at edge [expr {1.5e-9 * (1 + 2e-9)}]
} -returnCodes error -result {characterise: at_slew_cell edge at input slew 1500.000003 ps: outside the axis of liberty/grid.tcl, 10 ps to 1500 ps}

test at_slew-7 {a relative 2e-9 short of 10 ps fails, naming the cell, the key and the slew} -body {
    at t_intrinsic [expr {10e-12 * (1 - 2e-9)}]
} -returnCodes error -result {characterise: at_slew_cell t_intrinsic at input slew 9.99999998 ps: outside the axis of liberty/grid.tcl, 10 ps to 1500 ps}

test at_slew-8 {a cell without a figure's 1500 ps end fails, naming the cell and the key} -body {
    ::stray_ledger::char::at_slew at_slew_no_end edge 100e-12
} -returnCodes error -result {characterise: at_slew_no_end has no edge_1500ps in liberty/grid.tcl}

test at_slew-9 {a key the grid does not hold fails, naming it} -body {
    at t_settle 100e-12
} -returnCodes error -result {characterise: at_slew_cell has no t_settle_10ps in liberty/grid.tcl}

test at_slew-10 {a figure that is not a finite number fails, naming it} -body {
    ::stray_ledger::char::at_slew at_slew_garbled edge 100e-12
} -returnCodes error -result {characterise: at_slew_garbled's edge_10ps in liberty/grid.tcl is 'NaN', not a finite number}

test at_slew-11 {a garbled figure at the other end fails too} -body {
    dict set ::stray_ledger::grid::cells at_slew_garbled edge_10ps 30e-12
    ::stray_ledger::char::at_slew at_slew_garbled edge 100e-12
} -returnCodes error -result {characterise: at_slew_garbled's edge_1500ps in liberty/grid.tcl is '12x-12', not a finite number}

test at_slew-12 {a slew that is not a finite number fails, naming it} -body {
    list [catch {at edge Inf} a] $a [catch {at edge {}} b] $b
} -result {1 {characterise: at_slew_cell edge at input slew 'Inf' s: not a finite number} 1 {characterise: at_slew_cell edge at input slew '' s: not a finite number}}

test at_slew-13 {a cell with no grid fails, naming it} -body {
    ::stray_ledger::char::at_slew at_slew_missing edge 100e-12
} -returnCodes error -match glob -result {grid: no grid for cell at_slew_missing;*}

foreach cell {at_slew_cell at_slew_no_end at_slew_garbled} { dict unset ::stray_ledger::grid::cells $cell }

cleanupTests
