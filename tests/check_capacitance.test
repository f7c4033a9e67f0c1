source [file join [file dirname [info script]] common.tcl]

set tmp [file join $::sl_root build tests check_capacitance]
file delete -force $tmp
file mkdir $tmp

read_kit -pdk sky130A -corner tt
set stack [read_stack -itf [file join $::sl_root stacks sky130_tt.itf]]
load_structure -gds [file join $::sl_root tests cases pair_m1.gds] -cell pair_m1

test check_capacitance-1 {the default solver, OpenROAD's, fails naming the missing commands and the version} -body {
    check_capacitance -net victim
} -returnCodes error -match glob -result {check_capacitance: openroad * has no read_itf, add_field_solver_box, solve_capacitance; this path needs OpenROAD's field solver (use -solver fem here)}

test check_capacitance-2 {a net that is not in the structure fails, naming the nets} -body {
    check_capacitance -net nonet -solver fem
} -returnCodes error -result {check_capacitance: net 'nonet' is not in pair_m1; nets: victim, agg1, agg2}

test check_capacitance-3 {a tolerance of 0 fails, naming it} -body {
    check_capacitance -net victim -solver fem -tol_total 0
} -returnCodes error -result {check_capacitance: -tol_total '0' is not a number greater than 0}

test check_capacitance-4 {an unknown solver fails, naming it} -body {
    check_capacitance -net victim -solver fsv
} -returnCodes error -result {check_capacitance: -solver 'fsv' is not one of openroad, fem}

test check_capacitance-5 {the structure's wires carry their nets; the victim's longest run is its 200 um along x} -body {
    set boxes [::stray_ledger::structure_boxes [dict get $::stray_ledger::S structure]]
    list [llength $boxes] [lsort -unique [lmap b $boxes {lindex $b 0}]] [::stray_ledger::longest_run $boxes victim]
} -result {13 {agg1 agg2 victim} {x 0.000 200.000}}

test check_capacitance-6 {the longest run is picked right whichever order the boxes come in} -body {
    set a {{n met1 0 0 5 0.14} {n met1 0 0 0.14 50} {n met1 0 0 20 0.14}}
    list [::stray_ledger::longest_run $a n] [::stray_ledger::longest_run [lreverse $a] n]
} -result {{y 0 50} {y 0 50}}

proc boundary_file {text} {
    set p [file join $::tmp b.fem]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

test check_capacitance-7 {the settled boundary is read beside the stack} -body {
    ::stray_ledger::fem_boundary [boundary_file "# c\nstack [dict get $stack hash]\nboundary 212.5\n"] $stack
} -result 212.5

test check_capacitance-8 {a boundary settled for another stack fails} -body {
    ::stray_ledger::fem_boundary [boundary_file "stack 0123\nboundary 212.5\n"] $stack
} -returnCodes error -result {check_capacitance: b.fem was settled for another stack file; run stacks/settle_fem.tcl again}

test check_capacitance-9 {a garbled boundary file fails} -body {
    list [catch {::stray_ledger::fem_boundary [boundary_file "stack [dict get $stack hash]\nboundary\n"] $stack} m] $m \
         [catch {::stray_ledger::fem_boundary [boundary_file "stack [dict get $stack hash]\nboundary -3\n"] $stack} m] $m
} -result {1 {check_capacitance: unparsed line in b.fem: boundary} 1 {check_capacitance: boundary '-3' in b.fem is not a positive length}}

test check_capacitance-10 {the committed boundary was settled for the committed stack} -body {
    expr {[::stray_ledger::fem_boundary [file join $::sl_root stacks sky130_tt.fem] $stack] > 0}
} -result 1

test check_capacitance-11 {the histogram bins each difference once, per layer, in 5% bins} -body {
    ::stray_ledger::capacitance_histogram {
        {net a layer met1 component total field 1 magic 1 diff -11.2}
        {net a layer met1 component ground field 1 magic 1 diff -14.9}
        {net a layer met1 component x field 1 magic 1 diff 20.1}
        {net b layer met2 component total field 1 magic 1 diff 0.0}
        {net b layer met2 component c field 0 magic 1 diff {}}
    }
} -result {{  histogram of Magic - field (%), every net and component solved in this session:} {  met1 (3 components):} {     -15% to  -10%  ## 2} {     +20% to  +25%  # 1} {  met2 (1 components):} {      +0% to   +5%  # 1}}

test check_capacitance-12 {pair_m1's victim by the 2D solver: two equal couplings, Magic's column beside} -body {
    set r [check_capacitance -net victim -solver fem]
    set c [dict get $r field couplings]
    list [dict get $r solver] [expr {abs([dict get $c agg1] / [dict get $c agg2] - 1) < 1e-3}] \
        [expr {abs([dict get $r magic total] - [dict get $r magic ground] - [dict get $r magic couplings agg1] \
                    - [dict get $r magic couplings agg2]) < 1e-18}] [llength [dict get $r rows]]
} -result {fem 1 1 4}

test check_capacitance-13 {a net whose compared length holds a crossing conductor fails, naming it (L2)} -setup {
    set saved [dict get $::stray_ledger::S structure]
    set st $saved
    dict lappend st wires {met2 99 -3 99.14 3}
    dict lappend st labels {x met2 99.07 0}
    dict set ::stray_ledger::S structure $st
} -body {
    check_capacitance -net victim -solver fem
} -cleanup {
    dict set ::stray_ledger::S structure $saved
} -returnCodes error -match glob -result {*victim*x*}

test check_capacitance-14 {cross_m1m2's net a, the structure of L2, fails the cross-section solver, naming b} -setup {
    set saved [dict get $::stray_ledger::S structure]
    load_structure -gds [file join $::sl_root tests cases cross_m1m2.gds] -cell cross_m1m2
} -body {
    check_capacitance -net a -solver fem
} -cleanup {
    dict set ::stray_ledger::S structure $saved
} -returnCodes error -match glob -result {*net a*b*}

cleanupTests
