# ==========================================================================================
# characterise_ff.test  the clocked part of characterise
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

# A criterion that holds at and above a threshold T (a setup-like search: pass at the long end).
proc ::threshold_eval {t pts} {
    lmap pt $pts { dict create ok [expr {[lindex $pt 1] >= $t}] }
}

test ff-1.1 {bisect_many: a threshold of 123.4 ps inside 1 ns .. -0.5 ns is found on its passing side, with a final bracket of 1.5 ns / 2^13} -body {
    set r [::stray_ledger::char::bisect_many [list [dict create id s pass 1e-9 fail -0.5e-9]] 13 [list ::threshold_eval 123.4e-12]]
    set v [dict get $r s value]
    set w [dict get $r s width]
    # 1.5 ns / 8192 = 0.1831 ps
    list [expr {$v >= 123.4e-12 && $v - 123.4e-12 <= $w}] [format %.4f [expr {$w * 1e12}]] [expr {$w < 1e-12}]
} -result {1 0.1831 1}

test ff-1.2 {bisect_many: the step count is the given constant: 13 steps halve the bracket 13 times, 12 steps 12 times} -body {
    set a [::stray_ledger::char::bisect_many [list [dict create id s pass 1e-9 fail -1e-9]] 13 [list ::threshold_eval 0.0]]
    set b [::stray_ledger::char::bisect_many [list [dict create id s pass 1e-9 fail -1e-9]] 12 [list ::threshold_eval 0.0]]
    list [format %.6f [expr {[dict get $a s width] * 1e12}]] [format %.6f [expr {[dict get $b s width] * 1e12}]]
} -result {0.244141 0.488281}

test ff-1.3 {bisect_many: a bracket whose ends do not straddle the criterion fails, naming the search} -body {
    ::stray_ledger::char::bisect_many [list [dict create id D.setup.rise pass 1e-9 fail 0.5e-9]] 13 [list ::threshold_eval 0.2e-9]
} -returnCodes error -match glob -result {characterise: search D.setup.rise: the bracket's ends do not straddle the criterion: at 1e-9 it holds *; at 0.5e-9 it holds *}

test ff-1.4 {bisect_many: a capture that never happens at the long end fails, naming the search} -body {
    ::stray_ledger::char::bisect_many [list [dict create id D.hold.fall pass 1e-9 fail -1e-9]] 13 \
        [list apply {{pts} { lmap pt $pts { dict create ok 0 captured 0 } }}]
} -returnCodes error -match glob -result {characterise: search D.hold.fall: the bracket's ends do not straddle the criterion: at 1e-9 it does not hold (ok 0 captured 0)*}

test ff-1.5 {bisect_many: a non-finite end, a step count of 0 and an evaluation that returns no ok fail} -body {
    list [catch {::stray_ledger::char::bisect_many [list [dict create id s pass Inf fail 0]] 13 [list ::threshold_eval 0]} m1] $m1 \
         [catch {::stray_ledger::char::bisect_many [list [dict create id s pass 1 fail 0]] 0 [list ::threshold_eval 0]} m2] $m2 \
         [catch {::stray_ledger::char::bisect_many [list [dict create id s pass 1 fail 0]] 3 [list apply {{pts} { lmap pt $pts { dict create delay 1 } }}]} m3] $m3
} -result {1 {characterise: search s: its pass end is 'Inf', not a finite number} 1 {characterise: the bisection's step count is '0'; it must be an integer of 1 or more} 1 {characterise: the bisection's evaluation of s at 1 gave 'delay 1', with no ok of 0 or 1}}

test ff-2.1 {ff_greatest: unequal setup values of two side states pick the greater, in both orders} -body {
    set a [::stray_ledger::char::ff_greatest {{{D setup rise 1 1} 135.4e-12 {SCD 0 SCE 0}} {{D setup rise 1 1} 141.2e-12 {SCD 1 SCE 0}}}]
    set b [::stray_ledger::char::ff_greatest {{{D setup rise 1 1} 141.2e-12 {SCD 1 SCE 0}} {{D setup rise 1 1} 135.4e-12 {SCD 0 SCE 0}}}]
    list [dict get $a {D setup rise 1 1}] [dict get $b {D setup rise 1 1}]
} -result {{141.2e-12 {SCD 1 SCE 0}} {141.2e-12 {SCD 1 SCE 0}}}

test ff-2.2 {ff_greatest: a negative hold and a less negative one pick the less negative, in both orders} -body {
    set a [::stray_ledger::char::ff_greatest {{k -91.8e-12 s1} {k -77.2e-12 s2}}]
    set b [::stray_ledger::char::ff_greatest {{k -77.2e-12 s2} {k -91.8e-12 s1}}]
    list [dict get $a k] [dict get $b k]
} -result {{-77.2e-12 s2} {-77.2e-12 s2}}

test ff-2.3 {ff_side_states: D changes the next state only with SCE low, SCD only with SCE high, SCE only where D and SCD differ} -body {
    set ns [dict create pins {D SCD SCE} values {0 0 0 1 1 0 1 1}]
    lmap p {D SCD SCE} { lmap st [::stray_ledger::char::ff_side_states $ns $p] { ::stray_ledger::char::when $st } }
} -result {{!SCD&!SCE SCD&!SCE} {!D&SCE D&SCE} {!D&SCD D&!SCD}}

test ff-2.4 {pulse_corners: a pulse wider than its ramp is a trapezoid, a narrower one a triangle with the same 50% crossings} -body {
    # ramp 100 ps, width 40 ps: peak 0.9 + 18 V/ns x 20 ps = 1.26 V at t50 + 20 ps.
    list [::stray_ledger::char::pulse_corners 1.0 0.5 0.1 0 1.8] \
         [lmap v [::stray_ledger::char::pulse_corners 1e-9 40e-12 100e-12 0 1.8] { format %.4g $v }]
} -result {{0.95 0 1.05 1.8 1.45 1.8 1.55 0} {9.5e-10 0 1.02e-09 1.26 1.09e-09 0}}

test ff-4.1 {ff_axes: dfxtp_1 in the sample, CLK to Q at slew and load indices 0, 5, 9 and the constraints at the first point; the whole grid otherwise} -body {
    set ::stray_ledger::char::ff_sample [::stray_ledger::char::sample_spec sky130_fd_sc_hd__dfxtp_1 1]
    set a [::stray_ledger::char::ff_axes sky130_fd_sc_hd__dfxtp_1 table]
    set c [::stray_ledger::char::ff_axes sky130_fd_sc_hd__dfxtp_1 caxis]
    set ::stray_ledger::char::ff_sample {}
    set full [::stray_ledger::char::ff_axes sky130_fd_sc_hd__dfxtp_1 table]
    list [llength [dict get $a slew]] [llength [dict get $a load]] \
        [expr {[lindex [dict get $a load] end] == [lindex [dict get $full load] end]}] [lmap v $c { format %.3g $v }] \
        [llength [dict get $full slew]]
} -result {3 3 1 1e-11 10}

test ff-4.2 {ff_leak_kept: dfxtp_1's sample keeps the four states with CLK low, and only those} -body {
    set ::stray_ledger::char::ff_sample [::stray_ledger::char::sample_spec sky130_fd_sc_hd__dfxtp_1 1]
    set kept 0
    foreach st [::stray_ledger::char::states {CLK D}] {
        foreach qv {0 1} { incr kept [::stray_ledger::char::ff_leak_kept $st $qv] }
    }
    set one [::stray_ledger::char::ff_leak_kept {CLK 0 D 1} 1]
    set other [::stray_ledger::char::ff_leak_kept {CLK 1 D 1} 1]
    set ::stray_ledger::char::ff_sample {}
    list $kept $one $other [::stray_ledger::char::ff_leak_kept {CLK 1 D 1} 1]
} -result {4 1 0 1}

test ff-4.4 {ff_axes: a sample whose constraint index is just past the constraint axis's 8 points fails, naming it} -body {
    set ::stray_ledger::char::ff_sample {slew {0 5 9} load {0 5 9} caxis {8}}
    set r [list [catch {::stray_ledger::char::ff_axes sky130_fd_sc_hd__dfxtp_1 caxis} m] $m]
    set ::stray_ledger::char::ff_sample {}
    set r
} -result {1 {characterise: the sample's caxis index '8' is outside the grid's 8 points}}

test ff-4.3 {sample_spec: sdfxtp_1 has no subset and runs its whole grid, as in the library} -body {
    ::stray_ledger::char::sample_spec sky130_fd_sc_hd__sdfxtp_1 1
} -result {}

read_kit -pdk sky130A -corner tt
set ::ff_dir [file join $::env(SL_OUT) characterise_ff]
file mkdir $::ff_dir

test ff-3.1 {next_state of sdfxtp_1, by clocking each of the 8 data states in: (D&!SCE) | (SCD&SCE)} -body {
    dict get [::stray_ledger::char::next_state characterise sky130_fd_sc_hd__sdfxtp_1 [file join $::ff_dir ns]] function
} -result {(D&!SCE) | (SCD&SCE)}

test ff-3.4 {next_state of dfxtp_1, by clocking each of its 2 data states in: D} -body {
    dict get [::stray_ledger::char::next_state characterise sky130_fd_sc_hd__dfxtp_1 [file join $::ff_dir ns_dfxtp]] function
} -result {D}

test ff-3.5 {clkq_inputs: dfxtp_1's deck drives CLK and D only; sdfxtp_1's holds SCD and SCE low with no edge} -body {
    set plain [::stray_ledger::char::clkq_inputs sky130_fd_sc_hd__dfxtp_1 rise 10e-12 0.5e-15]
    set scan  [::stray_ledger::char::clkq_inputs sky130_fd_sc_hd__sdfxtp_1 fall 10e-12 0.5e-15]
    list [lsort [dict keys $plain]] [lindex [dict get $plain D] 0] \
         [lsort [dict keys $scan]] [lindex [dict get $scan D] 0] [dict get $scan SCD] [dict get $scan SCE]
} -result {{CLK D} 0 {CLK D SCD SCE} 1 {0 {}} {0 {}}}

test ff-3.2 {one setup value, D rising with SCD and SCE low at 10 ps data and CLK slews, against a second search of 18 steps: within the first's final bracket} -body {
    set ns [dict create pins {D SCD SCE} values {0 0 0 1 1 0 1 1}]
    set args [list characterise sky130_fd_sc_hd__sdfxtp_1 $ns setup D rise {SCD 0 SCE 0} 10e-12 10e-12 0.5e-15]
    set info [dict create s $args]
    lassign [::stray_ledger::char::constraint_ends 10e-12 10e-12] pass fail
    set ref [dict create s [dict get [lindex [::stray_ledger::char::constraint_eval characterise [file join $::ff_dir s] $info {} [list [list s $pass]]] 0] delay]]
    set eval [list ::stray_ledger::char::constraint_eval characterise [file join $::ff_dir s] $info $ref]
    set a [dict get [::stray_ledger::char::bisect_many [list [dict create id s pass $pass fail $fail]] 13 $eval] s]
    set b [dict get [::stray_ledger::char::bisect_many [list [dict create id s pass $pass fail $fail]] 18 $eval] s]
    set d [expr {abs([dict get $a value] - [dict get $b value])}]
    if {$d > [dict get $a width]} {
        error [format "13 steps: %.3f ps (bracket %.3f ps); 18 steps: %.3f ps" [expr {[dict get $a value]*1e12}] \
            [expr {[dict get $a width]*1e12}] [expr {[dict get $b value]*1e12}]]
    }
    list [expr {[dict get $a value] > 0}] [expr {[dict get $a width] < 1e-12}]
} -result {1 1}

cleanupTests
