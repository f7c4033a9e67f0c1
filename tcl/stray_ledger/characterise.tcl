# characterise -cells CELLS -corner CORNER -out FILE ?-label TEXT?
#
# NLDM Liberty of kit cells from the project's own ngspice runs, one library per corner
# (architecture.md, Characterisation). The cells are simulated as read_kit includes them:
# the kit's layout extracted with its capacitance, under signoff the netlist it gives.
#
# Options
#
#   Switch    Meaning
#   -cells    cells of the session's netlists, each with a grid in liberty/grid.tcl, e.g.
#             {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand3_1}; combinational cells
#   -corner   the session's corner (read_kit); another corner fails, naming both
#   -out      the Liberty file to write; its folder is made
#   -label    a line for the header comment: the command and commit that made the file
#   -sample   1: a clocked cell runs only the subset of its grid named by its sample key in
#             liberty/grid.tcl (CI's sample); 0 (default): the whole grid
#
# What is written, per cell, in Liberty's own names
#
#   area                 from the kit's LEF (SIZE w BY h), um^2
#   function             from a switch-level evaluation of the netlist over every input
#                        state (spice::switch_eval), as a sum of products (Quine-McCluskey)
#                        or its complement, whichever has fewer literals
#   timing               one group per arc and side-state group: related_pin, timing_sense
#                        from the function, timing_type combinational, when (the side
#                        states it covers), cell_rise, cell_fall, rise_transition,
#                        fall_transition on the grid of liberty/grid.tcl
#                        (input_net_transition x total_output_net_capacitance)
#   internal_power       per arc: rise_power and fall_power on the same grid, the energy
#                        the supply delivers over the output edge's window, less the static
#                        current's over the same window, less the load's C vdd^2 where the
#                        supply charges it (the output rising)
#   capacitance          per input: rise_capacitance and fall_capacitance, charge over
#                        swing (spice::pin_capacitance, decks/pin_capacitance.sp), and
#                        their mean
#   leakage_power        per input state, with its when; cell_leakage_power their mean
#   max_capacitance      per output: liberty/grid.tcl's figure, the last load of the grid;
#                        the run checks it (below)
#
# Method
#
#   Delay decks (decks/characterise_delay.sp): both edges of the related pin in one deck,
#   in two copies of the cell, each from the DC operating point with the pin at its first
#   level (so that a transistor stack's inner nodes have settled), a straight ramp of
#   20-80% slew the point's input_net_transition; each output drives a capacitor of the
#   point's total_output_net_capacitance. Delay from the
#   input's 50% to the output's 50%; transition 20-80%. Each deck's window after an edge
#   is ramp + t_intrinsic + 20 r_drive C (correlate's playback_timing rule, with the
#   cell's figures of liberty/grid.tcl and t_intrinsic taken at the point's slew, linear
#   between its values at 10 ps and 1.5 ns); its time step at most 1/50 of the greater of
#   ln 4 r_fast C and the cell's fastest output edge at 0.5 fF at that slew (the same
#   way); a point whose output edge is faster than 20 time steps runs again at 1/50 of
#   it, at most 2 runs. The output must stand within 1% of vdd of its rail
#   before each edge and at the end; a point that does not fails, naming its deck.
#
#   Side states. For each input and output, the states of the other inputs at which
#   toggling the input toggles the output sensitise the arc. Where more than one does,
#   each is run at the probe points (the grid's four corners and its centre); states
#   whose delays differ by more than 5% at a probe, on either edge, go into separate arcs,
#   each with its own when; within an arc, each edge's tables are taken from the slowest
#   state (the greatest delay summed over the probes, each probe's delays divided by
#   their greatest). The probes' runs are kept for the grid. Each arc's when must hold
#   exactly the side states simulated for it (char::check_when), or the run fails.
#
#   Non-unate inputs. An input that raises the output in some side states and lowers it
#   in others (mux2i_2's S) gives two arcs, a positive_unate one with the states that
#   select it and a negative_unate one with the others, each with its when: each edge of
#   the input has both output edges.
#
#   Leakage (decks/characterise_leakage.sp): the DC operating point of each input state,
#   gmin 1e-15 S; the power of vvpwr and of the inputs held at vdd.
#
#   max_capacitance: at the grid's last point (1.5 ns, max_capacitance) the slowest arc's
#   slower output slew, over every side state simulated there, must be 1.5 ns within 1%,
#   or the run fails: grid.tcl's figure no longer fits the netlist, and
#   liberty/max_capacitance.tcl must be run again.
#
#   Pool: all decks of a cell (every point and edge of every arc, the pin capacitances,
#   the leakage states) go into one pool::run, so SL_JOBS cores stay busy; one ngspice
#   thread a run. Progress goes to standard error: runs done of total, and the slowest.
#
# Returns a dict: cell -> {runs N core_seconds S wall_seconds S}, the cost of each cell's
# characterisation (core-seconds: the sum of its runs' wall-clock times, one core a run).
#
# Example
#
#   read_kit -pdk sky130A -corner tt
#   characterise -cells {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand3_1} -corner tt \
#       -out build/liberty/sample/sky130_tt.lib
#
# Limitations
#
#   - Combinational cells only. A cell whose output is neither 0 nor 1 in some input state
#     (a sequential element, a three-state output) fails, naming the cell and the state.
#   - The input is a straight ramp (the library's driver waveform is not modelled).
#   - Internal energy is for the output's edges only; an input pin's own energy, when
#     the output does not switch, is not characterised.
#   - Pin capacitance is taken with the first sensitising side state
#     (spice::default_side) and a 100 ps ramp at every point of the grid.

namespace eval ::stray_ledger {
    namespace export characterise write_liberty
}

namespace eval ::stray_ledger::char {
    namespace path ::stray_ledger
    # States whose delays differ by more than this share at a probe get separate arcs.
    variable split 0.05
    # A run is accepted when its time step is at most 1/20 of the fastest output 20-80%
    # slew; a rerun takes 1/50; runs a point at most.
    variable min_points_per_edge 20
    variable rerun_points_per_edge 50
    variable attempts 2
    # The leakage deck's operating-point tolerances, tried in order: a run whose log shows
    # ngspice's transient operating point runs again with the next (decks/characterise_leakage.sp).
    variable leak_options {
        {reltol=1e-6 abstol=1e-18 vntol=1e-9 itl1=1000 gminsteps=100 srcsteps=100}
        {reltol=1e-5 abstol=1e-17 vntol=1e-9 itl1=1000}
        {reltol=1e-6 abstol=1e-16 vntol=1e-9 itl1=1000}
    }
    # The output must stand within this share of vdd of its rail before each edge.
    variable settle_fraction 0.01
    # max_capacitance: the slower output slew at the grid's last point, and its tolerance.
    variable max_slew 1.5e-9
    variable max_slew_tol 0.01
    # Liberty units: time_unit 1ns, capacitive_load_unit 1pf, leakage_power_unit 1nW;
    # internal energy in capacitive_load_unit x voltage_unit^2 = pJ.
    variable unit {time 1e-9 cap 1e-12 leak 1e-9 energy 1e-12}
}

# ---------------------------------------------------------------------------------------
# Logic: truth table, function, senses, side states

# char::states INPUTS: every input state as a dict PIN -> 0|1, counted up in binary with
# the first input the most significant bit.
proc ::stray_ledger::char::states {inputs} {
    set n [llength $inputs]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set d [dict create]
        for {set i 0} {$i < $n} {incr i} {
            dict set d [lindex $inputs $i] [expr {($k >> ($n - 1 - $i)) & 1}]
        }
        lappend out $d
    }
    return $out
}

# char::truth CMD CELL: dict {inputs {...} outputs {...} values {OUT {v0 v1 ...}}}, the
# output levels over char::states by switch-level evaluation. An output at X in some
# state (a floating or fighting output, or a sequential cell) fails, naming it.
proc ::stray_ledger::char::truth {cmd cell} {
    set pins [spice::cell_pins $cmd $cell]
    set inputs [dict get $pins inputs]
    set outputs [dict get $pins outputs]
    set values [dict create]
    foreach st [states $inputs] {
        set lv [spice::switch_eval $cmd $cell $st]
        foreach o $outputs {
            set v [dict get $lv $o]
            if {$v eq "X"} {
                fail "$cmd: $cell output $o is neither 0 nor 1 at [when $st] (switch-level\
                      evaluation); only combinational cells are characterised"
            }
            dict lappend values $o $v
        }
    }
    return [dict create inputs $inputs outputs $outputs values $values]
}

# char::when LEVELS: Liberty's when for a dict PIN -> 0|1: "A&!B&C"; "" for no pins.
proc ::stray_ledger::char::when {levels} {
    set lits {}
    dict for {p v} $levels { lappend lits [expr {$v ? $p : "!$p"}] }
    return [join $lits &]
}

# char::implicants N MINTERMS: the prime implicants of the function that is 1 on MINTERMS
# (integers below 2^N), each {value mask}: mask bits are don't-cares.
proc ::stray_ledger::char::implicants {n minterms} {
    set current [lsort -unique [lmap m $minterms { list $m 0 }]]
    set primes {}
    while {[llength $current]} {
        set used [dict create]
        set next {}
        set len [llength $current]
        for {set i 0} {$i < $len} {incr i} {
            lassign [lindex $current $i] vi mi
            for {set j [expr {$i + 1}]} {$j < $len} {incr j} {
                lassign [lindex $current $j] vj mj
                if {$mi != $mj} { continue }
                set diff [expr {$vi ^ $vj}]
                if {$diff && !($diff & ($diff - 1))} {
                    lappend next [list [expr {$vi & ~$diff}] [expr {$mi | $diff}]]
                    dict set used $i 1
                    dict set used $j 1
                }
            }
        }
        for {set i 0} {$i < $len} {incr i} {
            if {![dict exists $used $i]} { lappend primes [lindex $current $i] }
        }
        set current [lsort -unique $next]
    }
    return $primes
}

# char::covers IMPLICANT M: the implicant {value mask} holds minterm M.
proc ::stray_ledger::char::covers {imp m} {
    lassign $imp v mask
    return [expr {($m & ~$mask) == ($v & ~$mask)}]
}

# char::cover N MINTERMS: a cover of MINTERMS by prime implicants: the essential ones
# first, then the one covering most of what is left (ties: fewer literals, then the
# first found). Returns a list of {value mask}.
proc ::stray_ledger::char::cover {n minterms} {
    set primes [implicants $n $minterms]
    set left $minterms
    set chosen {}
    foreach m $minterms {
        set holders [lmap p $primes { if {![covers $p $m]} { continue }; set p }]
        if {[llength $holders] == 1 && [lindex $holders 0] ni $chosen} { lappend chosen [lindex $holders 0] }
    }
    set left [lmap m $left { set hit 0; foreach p $chosen { if {[covers $p $m]} { set hit 1 } }
                              expr {$hit ? [continue] : $m} }]
    while {[llength $left]} {
        set best ""
        set best_n 0
        set best_lits 0
        foreach p $primes {
            if {$p in $chosen} { continue }
            set k 0
            foreach m $left { if {[covers $p $m]} { incr k } }
            set lits [expr {$n - [popcount [lindex $p 1]]}]
            if {$k > $best_n || ($k == $best_n && $k > 0 && $lits < $best_lits)} {
                set best $p
                set best_n $k
                set best_lits $lits
            }
        }
        lappend chosen $best
        set left [lmap m $left { expr {[covers $best $m] ? [continue] : $m} }]
    }
    return $chosen
}

proc ::stray_ledger::char::popcount {x} {
    set c 0
    while {$x} { incr c [expr {$x & 1}]; set x [expr {$x >> 1}] }
    return $c
}

# char::sop INPUTS COVER: the cover as Liberty's sum of products, first input the most
# significant bit: "(A1&A2) | (B1&B2) | C1"; its literal count. Returns {TEXT LITERALS}.
proc ::stray_ledger::char::sop {inputs cover} {
    set n [llength $inputs]
    set terms {}
    set lits 0
    # Terms in the order of their first literal among the inputs.
    set full [expr {(1 << $n) - 1}]
    set cover [lsort -integer -decreasing -command [list apply {{full a b} {
        set ka [expr {$full & ~[lindex $a 1]}]
        set kb [expr {$full & ~[lindex $b 1]}]
        expr {$ka < $kb ? -1 : ($ka > $kb ? 1 : 0)}
    }} $full] $cover]
    foreach imp $cover {
        lassign $imp v mask
        set t {}
        for {set i 0} {$i < $n} {incr i} {
            set bit [expr {1 << ($n - 1 - $i)}]
            if {$mask & $bit} { continue }
            if {$v & $bit} { lappend t [lindex $inputs $i] } else { lappend t "![lindex $inputs $i]" }
            incr lits
        }
        lappend terms $t
    }
    set parts [lmap t $terms { expr {[llength $terms] > 1 && [llength $t] > 1 ? "([join $t &])" : [join $t &]} }]
    return [list [join $parts { | }] $lits]
}

# char::function CMD CELL INPUTS VALUES: Liberty's function of one output from its values
# over char::states INPUTS: the sum of products of its 1s, or the complement of that of
# its 0s, whichever has fewer literals (the 1s on a tie). A constant output fails.
proc ::stray_ledger::char::function {cmd cell inputs values} {
    set n [llength $inputs]
    set ones {}
    set zeros {}
    for {set k 0} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k]} { lappend ones $k } else { lappend zeros $k }
    }
    if {![llength $ones] || ![llength $zeros]} {
        fail "$cmd: $cell has a constant output; it has no function to characterise"
    }
    lassign [sop $inputs [cover $n $ones]] t1 l1
    lassign [sop $inputs [cover $n $zeros]] t0 l0
    if {$l0 < $l1} { return "!($t0)" }
    return $t1
}

# char::arcs CMD CELL TRUTH: the arcs of a combinational cell, a list of dicts {pin P out O
# sense positive_unate|negative_unate states {SIDE ...}}, SIDE a dict of the other inputs'
# levels that sensitise the arc, in char::states order. A pin that raises the output in
# some side states and lowers it in others (non-unate: mux2i_2's S) gives two arcs, one of
# each sense, each with the side states that select it, so that each edge of the pin has
# both output edges (the positive_unate arc first).
proc ::stray_ledger::char::arcs {cmd cell truth} {
    set inputs [dict get $truth inputs]
    set n [llength $inputs]
    set out {}
    foreach o [dict get $truth outputs] {
        set vals [dict get $truth values $o]
        for {set i 0} {$i < $n} {incr i} {
            set pin [lindex $inputs $i]
            set bit [expr {1 << ($n - 1 - $i)}]
            set sides(up) {}
            set sides(down) {}
            for {set k 0} {$k < (1 << $n)} {incr k} {
                if {$k & $bit} { continue }
                set lo [lindex $vals $k]
                set hi [lindex $vals [expr {$k | $bit}]]
                if {$lo == $hi} { continue }
                set side [dict create]
                for {set j 0} {$j < $n} {incr j} {
                    if {$j == $i} { continue }
                    dict set side [lindex $inputs $j] [expr {($k >> ($n - 1 - $j)) & 1}]
                }
                lappend sides([expr {$hi > $lo ? "up" : "down"}]) $side
            }
            foreach way {up down} sense {positive_unate negative_unate} {
                if {[llength $sides($way)]} {
                    lappend out [dict create pin $pin out $o sense $sense states $sides($way)]
                }
            }
        }
    }
    return $out
}

# char::when_states WHEN PINS: the states of PINS (dicts PIN -> 0|1, in char::states order)
# at which Liberty's boolean WHEN is true. WHEN holds pin names, !, &, |, parentheses, 1
# and 0 (Liberty's ', ^, + and * are not read). A name that is not in PINS, or text that
# does not parse, fails, naming it.
proc ::stray_ledger::char::when_states {when pins} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|()01]|\S} $when]
    foreach t $toks {
        if {[regexp {^[A-Za-z_]} $t] && $t ni $pins} {
            fail "characterise: when \"$when\" names $t, which is not one of [join $pins {, }]"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[!&|()01])$} $t]} {
            fail "characterise: when \"$when\" holds '$t', which Liberty's boolean here does not read"
        }
    }
    set out {}
    foreach st [states $pins] {
        set pos 0
        set v [when_or $toks pos $st $when]
        if {$pos != [llength $toks]} {
            fail "characterise: when \"$when\" does not parse after token [lindex $toks $pos]"
        }
        if {$v} { lappend out $st }
    }
    return $out
}

# when_or, when_not: the recursive descent of when_states, over the token list TOKS from
# index POS (a variable of the caller), at the state ST. when_or reads a sum of products
# (OP |, each term by when_or again with OP &), when_not a negation, a parenthesis, 0, 1
# or a pin.
proc ::stray_ledger::char::when_or {toks posv st when {op |}} {
    upvar 1 $posv pos
    set term [expr {$op eq "|" ? {when_or $toks pos $st $when &} : {when_not $toks pos $st $when}}]
    set v [eval $term]
    while {[lindex $toks $pos] eq $op} {
        incr pos
        set w [eval $term]
        set v [expr {$op eq "|" ? ($v || $w) : ($v && $w)}]
    }
    return $v
}
proc ::stray_ledger::char::when_not {toks posv st when} {
    upvar 1 $posv pos
    set t [lindex $toks $pos]
    incr pos
    if {$t eq "!"} { return [expr {![when_not $toks pos $st $when]}] }
    if {$t eq "("} {
        set v [when_or $toks pos $st $when]
        if {[lindex $toks $pos] ne ")"} { fail "characterise: when \"$when\" has an unclosed parenthesis" }
        incr pos
        return $v
    }
    if {$t in {0 1}} { return $t }
    if {[dict exists $st $t]} { return [dict get $st $t] }
    fail "characterise: when \"$when\" does not parse at '$t'"
}

# char::when_text WHENS: the when of an arc that covers the side states WHENS (each a
# when_states-readable product): the one product, or their sum with each in parentheses.
proc ::stray_ledger::char::when_text {ws} {
    if {[llength $ws] == 1} { return [lindex $ws 0] }
    return [join [lmap x $ws { string cat ( $x ) }] { | }]
}

# char::check_when CELL ARC: the arc's when holds exactly the side states simulated for it,
# or a failure naming the state that one has and the other lacks.
proc ::stray_ledger::char::check_when {cell arc} {
    set w [when_text [dict get $arc when]]
    if {$w eq ""} { return }
    set sides [dict keys [lindex [dict get $arc states] 0]]
    set by_when [lmap st [when_states $w $sides] { when $st }]
    set sim [lmap st [dict get $arc states] { when $st }]
    foreach x $by_when {
        if {$x ni $sim} {
            fail "characterise: $cell [dict get $arc pin] to [dict get $arc out]: when \"$w\" allows $x,\
                  a side state that was not simulated for this arc"
        }
    }
    foreach x $sim {
        if {$x ni $by_when} {
            fail "characterise: $cell [dict get $arc pin] to [dict get $arc out]: side state $x was\
                  simulated for this arc, but its when \"$w\" does not allow it"
        }
    }
}

# ---------------------------------------------------------------------------------------
# Side-state probes

# char::probe_points SLEWS LOADS: the grid's four corners and its centre, as {si ci}
# index pairs (the centre at the middle index, n / 2 rounded down).
proc ::stray_ledger::char::probe_points {slews loads} {
    set ns [expr {[llength $slews] - 1}]
    set nl [expr {[llength $loads] - 1}]
    return [list [list 0 0] [list 0 $nl] [list $ns 0] [list $ns $nl] \
                 [list [expr {[llength $slews] / 2}] [expr {[llength $loads] / 2}]]]
}

# char::group_states PROBES: PROBES is a list of {STATE DELAYS}, STATE a when string and
# DELAYS a list, one a probe point, of {rise D fall D} (s, the output edge's delay). States
# whose delays differ by more than $split of the greater at any probe, on either edge, go
# into separate groups. Each state joins the first group all of whose members it is
# within $split of, taken slowest first. Slowness is the sum, over probes and edges, of
# the state's delay divided by the greatest delay of any state at that probe and edge
# (a delay at or below 0 counts its share as 0). Returns a list of groups, slowest first,
# each {states {STATE ...} rise STATE fall STATE}: rise and fall the member slowest on
# that edge by the same sum over that edge alone. An empty list or a probe count that
# differs between states fails.
proc ::stray_ledger::char::group_states {probes} {
    variable split
    if {![llength $probes]} { fail "characterise: no side state to group" }
    set np [llength [lindex $probes 0 1]]
    foreach it $probes {
        if {[llength [lindex $it 1]] != $np} {
            fail "characterise: side state [lindex $it 0] has [llength [lindex $it 1]] probe(s), not $np"
        }
    }
    # The greatest delay per probe and edge.
    foreach e {rise fall} {
        for {set k 0} {$k < $np} {incr k} {
            set top($e,$k) 0.0
            foreach it $probes {
                set top($e,$k) [expr {max($top($e,$k), [dict get [lindex $it 1 $k] $e])}]
            }
        }
    }
    set scored {}
    set idx 0
    foreach it $probes {
        lassign $it st ds
        set score(all) 0.0
        foreach e {rise fall} {
            set score($e) 0.0
            for {set k 0} {$k < $np} {incr k} {
                set d [dict get [lindex $ds $k] $e]
                set sh [expr {$top($e,$k) > 0 && $d > 0 ? $d / $top($e,$k) : 0.0}]
                set score($e) [expr {$score($e) + $sh}]
            }
            set score(all) [expr {$score(all) + $score($e)}]
        }
        lappend scored [list $st $ds $score(all) $score(rise) $score(fall) $idx]
        incr idx
    }
    # Slowest first; a tie keeps the given order.
    set scored [lsort -command [list apply {{a b} {
        set c [expr {[lindex $b 2] - [lindex $a 2]}]
        if {$c > 0} { return 1 } elseif {$c < 0} { return -1 }
        return [expr {[lindex $a 5] - [lindex $b 5]}]
    }}] $scored]
    set groups {}
    foreach it $scored {
        set placed 0
        for {set g 0} {$g < [llength $groups]} {incr g} {
            set ok 1
            foreach m [lindex $groups $g] {
                if {![close_delays [lindex $it 1] [lindex $m 1]]} { set ok 0; break }
            }
            if {$ok} {
                lset groups $g [concat [lindex $groups $g] [list $it]]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend groups [list $it] }
    }
    set out {}
    foreach g $groups {
        set pick [dict create]
        foreach e {rise fall} col {3 4} {
            set best [lindex $g 0]
            foreach m $g {
                if {[lindex $m $col] > [lindex $best $col]} { set best $m }
            }
            dict set pick $e [lindex $best 0]
        }
        lappend out [dict create states [lmap m $g { lindex $m 0 }] rise [dict get $pick rise] \
            fall [dict get $pick fall]]
    }
    return $out
}

# char::close_delays A B: probe lists A and B are within $split of each other at every
# probe on both edges.
proc ::stray_ledger::char::close_delays {a b} {
    variable split
    foreach pa $a pb $b {
        foreach e {rise fall} {
            set x [dict get $pa $e]
            set y [dict get $pb $e]
            set big [expr {max(abs($x), abs($y))}]
            if {$big > 0 && abs($x - $y) > $split * $big} { return 0 }
        }
    }
    return 1
}

# ---------------------------------------------------------------------------------------
# Decks

# char::point_timing CELL SLEW LOAD ?TMAX?: playback_timing's window for a lumped load
# (T_net 0), with t_intrinsic at the point's own slew: linear in the slew between the
# cell's t_intrinsic_10ps and t_intrinsic_1500ps (liberty/grid.tcl), clamped to the axis.
# The first time step is 1/50 of the greater of ln 4 r_fast LOAD and the cell's fastest
# output edge at 0.5 fF at this slew (edge_10ps to edge_1500ps, the same way), or TMAX.
proc ::stray_ledger::char::point_timing {cell slew load {tmax ""}} {
    variable rerun_points_per_edge
    set tm [playback_timing $cell $slew $load 0.0 "" "" characterise [at_slew $cell t_intrinsic $slew]]
    if {$tmax eq ""} {
        set tmax [expr {max([dict get $tm edge], [at_slew $cell edge $slew]) / $rerun_points_per_edge}]
    }
    set tmax [spice::num $tmax]
    dict set tm tmax $tmax
    dict set tm fine $tmax
    # One window after the edge: both copies' edges start at t_edge1 (char::delay_job).
    dict set tm tstop [spice::num [expr {[dict get $tm t_edge1] + [dict get $tm window]}]]
    dict set tm t_end [spice::num [expr {[dict get $tm tstop] - 2 * $tmax}]]
    return $tm
}

# char::at_slew CELL KEY SLEW: the cell's figure KEY (t_intrinsic or edge) at the input
# slew SLEW: linear in the slew between KEY_10ps and KEY_1500ps of liberty/grid.tcl,
# clamped to that axis.
proc ::stray_ledger::char::at_slew {cell key slew} {
    set g [grid::cell $cell]
    set f [expr {min(1.0, max(0.0, ($slew - 10e-12) / (1.5e-9 - 10e-12)))}]
    return [expr {[dict get $g ${key}_10ps] + $f * ([dict get $g ${key}_1500ps] - [dict get $g ${key}_10ps])}]
}

# char::ramp_pwl TM VDD FROM: the PWL corners of one input edge of playback_timing's dict TM:
# FROM (0 or VDD) until t_edge1, then a straight ramp to the other rail in ramp, written as
# $ramp_segments collinear segments.
proc ::stray_ledger::char::ramp_pwl {tm vdd from} {
    variable ::stray_ledger::ramp_segments
    set to [expr {$from == 0 ? $vdd : 0.0}]
    set a [dict get $tm t_edge1]
    set b [dict get $tm t_edge1_end]
    set pwl [list 0 [spice::num $from]]
    for {set k 0} {$k <= $ramp_segments} {incr k} {
        set t [expr {$k == $ramp_segments ? $b : $a + double($k) / $ramp_segments * ($b - $a)}]
        lappend pwl [spice::num $t] [spice::num [expr {$from + double($k) / $ramp_segments * ($to - $from)}]]
    }
    return [join $pwl { }]
}

# char::delay_job CMD CELL ARC SIDE SI CI SLEW LOAD ?TMAX?: one delay deck: a dict {name
# deck expect timing}. Both copies' edges start at the timing's t_edge1 and run for one
# window; the run stops at t_edge1 + window. The .tran print step is tmax / 10: with it
# equal to tmax, mux2i_2's A0 deck (A1 high, S low) at 10 ps and 0.5 fF stopped at the
# input's first corner with 'timestep too small' on copy 2's source; with tmax / 10 it
# runs, and its delays agree with a run whose edges start at 1 ns within 0.002 ps (run
# 2026-12-20).
proc ::stray_ledger::char::delay_job {cmd cell arc side si ci slew load {tmax ""}} {
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set pin [dict get $arc pin]
    set out [dict get $arc out]
    set tm [point_timing $cell $slew $load $tmax]
    set lines {}
    foreach k {1 2} {
        set nodemap [dict create $pin in$k $out out$k VPWR vpwr$k VPB vpwr$k]
        dict for {p v} $side { dict set nodemap $p side_[string tolower $p] }
        set line [spice::instance $cmd $cell $nodemap]
        lappend lines "xdut$k [lrange $line 1 end]"
    }
    set params [dict create includes [spice::kit_includes] cell $cell pin $pin out $out \
        state [expr {[dict size $side] ? [when $side] : "no side input"}] vdd $vdd \
        slew [spice::num $slew] load [spice::num $load] \
        side_sources [spice::side_sources $side $vdd] \
        cell_line1 [lindex $lines 0] cell_line2 [lindex $lines 1] \
        pwl_rise [ramp_pwl $tm $vdd 0] pwl_fall [ramp_pwl $tm $vdd $vdd] \
        t_edge [dict get $tm t_edge1] \
        v20 [spice::num [expr {0.2 * $vdd}]] v50 [spice::num [expr {0.5 * $vdd}]] \
        v80 [spice::num [expr {0.8 * $vdd}]] t_end [dict get $tm t_end] \
        tstep [spice::num [expr {[dict get $tm tmax] / 10.0}]] tstop [dict get $tm tstop] \
        tmax [dict get $tm tmax]]
    set expect {}
    foreach e {e1 e2} {
        foreach m {level t20 t50 t80 slew delay q i_static end} { lappend expect ${e}_$m }
    }
    set name [format "%s.%s%s.s%02d.c%02d" $pin $out [spice::side_suffix $side] $si $ci]
    return [dict create name $name deck [spice::fill decks/characterise_delay.sp $params] \
        expect $expect timing $tm]
}

# char::delay_result CMD CELL ARC R TIMING LOAD VDD DECK: the point's figures from a
# characterise_delay.sp run R: dict {rise {delay D transition S energy E} fall {...}
# fastest S}, s and J, rise and fall the output's edges. An output not at its rail (1% of
# vdd) as its edge starts or at the end fails, naming DECK. The energy of each edge is
# -vdd (q - i_static (t_end - t_edge)), less load vdd^2 where the output rises.
proc ::stray_ledger::char::delay_result {cmd cell arc r tm load vdd deck} {
    variable settle_fraction
    set pos [expr {[dict get $arc sense] eq "positive_unate"}]
    set out [dict create]
    set window [expr {[dict get $tm t_end] - [dict get $tm t_edge1]}]
    set fastest ""
    foreach e {e1 e2} {
        # e1: the related pin rises; a positive_unate output rises with it.
        set edge [expr {($e eq "e1") == $pos ? "rise" : "fall"}]
        set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set end [expr {$vdd - $start}]
        set which [expr {$e eq "e1" ? "rising" : "falling"}]
        foreach {key want when} [list ${e}_level $start "as the input's $which edge starts" \
                                      ${e}_end $end "at the end of the input's $which edge"] {
            set lv [dict get $r $key]
            if {abs($lv - $want) > $settle_fraction * $vdd} {
                fail "$cmd: $cell [dict get $arc pin] to [dict get $arc out]: the output is at\
                      [format %.3f $lv] V $when, not at [format %.3f $want] V (deck $deck)"
            }
        }
        set tr [expr {abs([dict get $r ${e}_slew])}]
        set q [dict get $r ${e}_q]
        set i0 [dict get $r ${e}_i_static]
        set energy [expr {-$vdd * ($q - $i0 * $window)}]
        if {$edge eq "rise"} { set energy [expr {$energy - $load * $vdd * $vdd}] }
        dict set out $edge [dict create delay [dict get $r ${e}_delay] transition $tr energy $energy]
        if {$fastest eq "" || $tr < $fastest} { set fastest $tr }
    }
    dict set out fastest $fastest
    return $out
}

# char::leak_job CMD CELL STATE ?ATTEMPT?: the leakage deck of one input state: {name deck
# expect state attempt}, with the tolerances of leak_options' entry ATTEMPT (from 1).
proc ::stray_ledger::char::leak_job {cmd cell state {attempt 1}} {
    variable leak_options
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set nodemap [dict create]
    set src {}
    set lets {}
    dict for {p v} $state {
        set n in_[string tolower $p]
        dict set nodemap $p $n
        lappend src "vin_[string tolower $p] $n 0 [expr {$v ? $vdd : 0}]"
        if {$v} { lappend lets "let i_inputs = i_inputs + i(vin_[string tolower $p])" }
    }
    set params [dict create includes [spice::kit_includes] cell $cell state [when $state] vdd $vdd \
        input_sources [join $src \n] cell_line [spice::instance $cmd $cell $nodemap] \
        high_currents [join $lets \n] op_options [lindex $leak_options [expr {$attempt - 1}]]]
    set name leak[spice::side_suffix $state][expr {$attempt > 1 ? ".run$attempt" : ""}]
    return [dict create name $name deck [spice::fill decks/characterise_leakage.sp $params] \
        expect {i_vpwr i_inputs p_leak} state $state attempt $attempt]
}

# char::leak_converged CMD CELL WHEN FOLDER: 1 when the leakage run in FOLDER found its
# operating point by Newton iteration, gmin stepping or source stepping; 0 when its log
# shows the transient operating point (ngspice's last resort, whose answer for a leaking
# cell at these tolerances was off by orders of magnitude, even of the wrong sign). A
# folder with no run.log fails.
proc ::stray_ledger::char::leak_converged {cmd cell w folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} { fail "$cmd: $cell leakage at $w: no run.log in $folder" }
    set text [read_text $log]
    if {[string match -nocase "*transient op started*" $text] || [string match -nocase "*source stepping failed*" $text]} {
        return 0
    }
    return 1
}

# char::leakage CMD CELL DIR RESULTS JOBS: each input state's leakage from the first runs
# (RESULTS, name -> measurements; JOBS, when -> leak_job), running again with the next of
# leak_options every state whose operating point fell back to the transient one. A state
# that falls back at every entry fails, naming its last deck; so does a leakage that is not
# above 0. Returns {when W value P} a state, in JOBS' order.
proc ::stray_ledger::char::leakage {cmd cell dir results jobs} {
    variable leak_options
    set done [dict create]
    set todo [dict keys $jobs]
    for {set attempt 1} {[llength $todo]} {incr attempt} {
        if {$attempt > 1} {
            set again [lmap w $todo { leak_job $cmd $cell [dict get $jobs $w state] $attempt }]
            set results [run_pool $dir $again]
            foreach j $again { dict set jobs [when [dict get $j state]] $j }
        }
        set still {}
        foreach w $todo {
            set name [dict get $jobs $w name]
            if {[leak_converged $cmd $cell $w [file join $dir $name]]} {
                set p [dict get $results $name p_leak]
                if {!($p > 0)} {
                    fail "$cmd: $cell leakage at $w is [spice::num $p] W, not above 0\
                          (deck [file join $dir $name deck.sp])"
                }
                dict set done $w $p
            } elseif {$attempt >= [llength $leak_options]} {
                fail "$cmd: $cell leakage at $w: the operating point fell back to ngspice's transient\
                      one at each of [llength $leak_options] sets of tolerances (deck [file join $dir $name deck.sp])"
            } else {
                lappend still $w
            }
        }
        set todo $still
    }
    return [lmap w [dict keys $jobs] { dict create when $w value [dict get $done $w] }]
}

# ---------------------------------------------------------------------------------------
# One cell

# char::run_pool DIR JOBS: pool::run over JOBS (dicts with name deck expect); returns
# name -> measurements. Every run's expected names are required of it.
proc ::stray_ledger::char::run_pool {dir jobs} {
    set expect {}
    foreach j $jobs {
        foreach m [dict get $j expect] { if {$m ni $expect} { lappend expect $m } }
    }
    set out [dict create]
    set list [lmap j $jobs { list [dict get $j name] [dict get $j deck] }]
    set r [pool::run $dir $list]
    foreach j $jobs {
        set name [dict get $j name]
        foreach m [dict get $j expect] {
            if {![dict exists $r $name $m]} {
                fail "characterise: run '$name' printed no $m (deck [file join $dir $name deck.sp])"
            }
        }
        dict set out $name [dict get $r $name]
    }
    return $out
}

# char::cell_data CMD CELL: every figure of one cell: dict {cell area function {OUT F}
# inputs {PIN ...} outputs {PIN ...} caps {PIN {rise C fall C capacitance C ...}} arcs
# {ARC ...} leakage {{when W value P} ...} axes {...} max_capacitance F stats {runs N
# core_seconds S wall_seconds S}}, SI units. Each arc:
# {pin out sense when {W ...} tables {cell_rise {{row}...} cell_fall ... rise_transition
# ... fall_transition ... rise_power ... fall_power ...}}, rows over the slew axis and
# columns over the load axis.
proc ::stray_ledger::char::cell_data {cmd cell} {
    variable max_slew
    variable max_slew_tol
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set ax [grid::table_axes $cell]
    set slews [dict get $ax slew]
    set loads [dict get $ax load]
    set truth [truth $cmd $cell]
    set inputs [dict get $truth inputs]
    set arcs [arcs $cmd $cell $truth]
    set dir [out_dir characterise $cell]
    set t0 [clock milliseconds]
    set pool_before [pool::tally]

    # Probes: the arcs with more than one sensitising side state.
    set probes [probe_points $slews $loads]
    set results [dict create]
    set jobs {}
    set jobinfo [dict create]
    foreach arc $arcs {
        if {[llength [dict get $arc states]] < 2} { continue }
        foreach side [dict get $arc states] {
            foreach p $probes {
                lassign $p si ci
                set j [delay_job $cmd $cell $arc $side $si $ci [lindex $slews $si] [lindex $loads $ci]]
                lappend jobs $j
                dict set jobinfo [dict get $j name] [list $arc $side $si $ci $j]
            }
        }
    }
    if {[llength $jobs]} {
        set results [dict merge $results [points $cmd $cell $dir $jobs $jobinfo $loads $slews $vdd]]
    }
    # Each arc's groups of side states.
    set plan {}
    foreach arc $arcs {
        set sts [dict get $arc states]
        if {[llength $sts] < 2} {
            set w [when [lindex $sts 0]]
            lappend plan [dict merge $arc [dict create when [list $w] rise [lindex $sts 0] fall [lindex $sts 0]]]
            continue
        }
        set list {}
        foreach side $sts {
            set ds {}
            foreach p $probes {
                lassign $p si ci
                set key [format "%s.%s%s.s%02d.c%02d" [dict get $arc pin] [dict get $arc out] \
                    [spice::side_suffix $side] $si $ci]
                set f [dict get $results $key]
                lappend ds [dict create rise [dict get $f rise delay] fall [dict get $f fall delay]]
            }
            lappend list [list [when $side] $ds]
            set by_when([when $side]) $side
        }
        foreach grp [group_states $list] {
            lappend plan [dict merge $arc [dict create when [dict get $grp states] \
                states [lmap w [dict get $grp states] { set by_when($w) }] \
                rise $by_when([dict get $grp rise]) fall $by_when([dict get $grp fall])]]
        }
    }
    # Each arc's when must hold exactly the side states simulated for it.
    foreach arc $plan { check_when $cell $arc }
    # The grid, every chosen side state of every arc; the probes' runs are kept.
    set jobs {}
    set jobinfo [dict create]
    foreach arc $plan {
        foreach side [lsort -unique [list [dict get $arc rise] [dict get $arc fall]]] {
            for {set si 0} {$si < [llength $slews]} {incr si} {
                for {set ci 0} {$ci < [llength $loads]} {incr ci} {
                    set name [format "%s.%s%s.s%02d.c%02d" [dict get $arc pin] [dict get $arc out] \
                        [spice::side_suffix $side] $si $ci]
                    if {[dict exists $results $name] || [dict exists $jobinfo $name]} { continue }
                    set j [delay_job $cmd $cell $arc $side $si $ci [lindex $slews $si] [lindex $loads $ci]]
                    lappend jobs $j
                    dict set jobinfo $name [list $arc $side $si $ci $j]
                }
            }
        }
    }
    # Pin capacitances and leakage states join the same pool.
    set others {}
    foreach pin $inputs {
        set pj [spice::pin_capacitance_job $cmd $cell $pin ""]
        dict set pj name cap.[dict get $pj name]
        lappend others $pj
        dict set pinjob $pin $pj
    }
    foreach st [states $inputs] {
        set lj [leak_job $cmd $cell $st]
        lappend others $lj
        dict set leakjob [when $st] $lj
    }
    set results [dict merge $results [points $cmd $cell $dir $jobs $jobinfo $loads $slews $vdd $others]]

    # Tables.
    set arcs_out {}
    foreach arc $plan {
        set tables [dict create]
        foreach edge {rise fall} {
            set side [dict get $arc $edge]
            foreach kind {cell transition power} { set rows($kind) {} }
            for {set si 0} {$si < [llength $slews]} {incr si} {
                foreach kind {cell transition power} { set row($kind) {} }
                for {set ci 0} {$ci < [llength $loads]} {incr ci} {
                    set name [format "%s.%s%s.s%02d.c%02d" [dict get $arc pin] [dict get $arc out] \
                        [spice::side_suffix $side] $si $ci]
                    set f [dict get $results $name $edge]
                    lappend row(cell) [dict get $f delay]
                    lappend row(transition) [dict get $f transition]
                    lappend row(power) [dict get $f energy]
                }
                foreach kind {cell transition power} { lappend rows($kind) $row($kind) }
            }
            dict set tables cell_$edge $rows(cell)
            dict set tables ${edge}_transition $rows(transition)
            dict set tables ${edge}_power $rows(power)
        }
        lappend arcs_out [dict create pin [dict get $arc pin] out [dict get $arc out] \
            sense [dict get $arc sense] when [dict get $arc when] tables $tables]
    }

    # max_capacitance: the slowest arc's slower slew at the grid's last point, over every
    # side state simulated there (the last point is a probe point, so every state of an
    # arc with several has run it).
    set worst 0.0
    set worst_arc ""
    set last [format "s%02d.c%02d" [expr {[llength $slews] - 1}] [expr {[llength $loads] - 1}]]
    dict for {name f} $results {
        if {![string match *.$last $name] || ![dict exists $f rise transition]} { continue }
        foreach edge {rise fall} {
            set v [dict get $f $edge transition]
            if {$v > $worst} { set worst $v; set worst_arc "[string range $name 0 end-8] ${edge}_transition" }
        }
    }
    set cmax [lindex $loads end]
    if {abs($worst / $max_slew - 1) > $max_slew_tol} {
        fail [format "%s: %s: at 1.5 ns and max_capacitance %.3f fF the slowest arc's slower output\
            slew (%s) is %.2f ps, not 1.5 ns within 1%%: liberty/grid.tcl's max_capacitance does not\
            fit the netlist; run liberty/max_capacitance.tcl again" $cmd $cell [expr {$cmax*1e15}] \
            $worst_arc [expr {$worst*1e12}]]
    }

    # Pins and leakage.
    set caps [dict create]
    foreach pin $inputs {
        set pj [dict get $pinjob $pin]
        set name [dict get $pj name]
        dict set caps $pin [spice::pin_capacitance_result $cmd $pj [dict get $results $name] \
            [file join $dir $name deck.sp]]
    }
    set leak [leakage $cmd $cell $dir $results $leakjob]
    set functions [dict create]
    foreach o [dict get $truth outputs] {
        dict set functions $o [function $cmd $cell $inputs [dict get $truth values $o]]
    }
    set tally [pool::tally]
    set stats [dict create runs [expr {[dict get $tally runs] - [dict get $pool_before runs]}] \
        core_seconds [expr {[dict get $tally seconds] - [dict get $pool_before seconds]}] \
        wall_seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return [dict create cell $cell area [lef_area $cmd $cell] function $functions inputs $inputs \
        outputs [dict get $truth outputs] caps $caps arcs $arcs_out leakage $leak \
        axes $ax max_capacitance $cmax stats $stats]
}

# char::points CMD CELL DIR JOBS JOBINFO LOADS SLEWS VDD ?OTHERS?: runs the delay JOBS
# (and OTHERS, whose raw measurements are returned as they are) in one pool, checks each
# delay point and reruns those whose time step was too coarse for their output edge, at
# most $attempts runs a point. Returns name -> figures (delay_result) or measurements.
proc ::stray_ledger::char::points {cmd cell dir jobs jobinfo loads slews vdd {others {}}} {
    variable min_points_per_edge
    variable rerun_points_per_edge
    variable attempts
    set out [dict create]
    set todo $jobs
    for {set run 1} {[llength $todo] || [llength $others]} {incr run} {
        set r [run_pool $dir [concat $todo $others]]
        foreach j $others { dict set out [dict get $j name] [dict get $r [dict get $j name]] }
        set others {}
        set again {}
        foreach j $todo {
            set name [dict get $j name]
            lassign [dict get $jobinfo $name] arc side si ci
            set tm [dict get $j timing]
            set load [lindex $loads $ci]
            set f [delay_result $cmd $cell $arc [dict get $r $name] $tm $load $vdd \
                [file join $dir $name deck.sp]]
            set fast [dict get $f fastest]
            if {[dict get $tm tmax] > $fast / $min_points_per_edge} {
                if {$run >= $attempts} {
                    fail [format "%s: %s point %s: the output's fastest 20-80%% edge is %.4g ps and the\
                        time step %.4g ps after %d runs (deck %s)" $cmd $cell $name [expr {$fast*1e12}] \
                        [expr {[dict get $tm tmax]*1e12}] $run [file join $dir $name deck.sp]]
                }
                lappend again [delay_job $cmd $cell $arc $side $si $ci [lindex $slews $si] $load \
                    [expr {$fast / $rerun_points_per_edge}]]
                continue
            }
            dict set out $name $f
        }
        set todo $again
    }
    return $out
}

# char::lef_area CMD CELL: the cell's area from the kit's LEF (SIZE w BY h), um^2.
proc ::stray_ledger::char::lef_area {cmd cell} {
    set kit [need $cmd kit]
    set lib [dict get $kit cell_library]
    set lef [file join [dict get $kit kit_root] libs.ref $lib lef $lib.lef]
    if {![file readable $lef]} { fail "$cmd: the kit's LEF libs.ref/$lib/lef/$lib.lef is missing" }
    set text [read_text $lef]
    set at [string first "MACRO $cell\n" $text]
    if {$at < 0} { fail "$cmd: cell $cell has no MACRO in the kit's LEF $lib.lef" }
    set end [string first "END $cell" $text $at]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $at $end] -> w h]} {
        fail "$cmd: MACRO $cell of $lib.lef has no SIZE"
    }
    return [expr {$w * $h}]
}

# ---------------------------------------------------------------------------------------
# The command

proc ::stray_ledger::characterise {args} {
    set cmd characterise
    set o [parse_options $cmd $args {-cells required -corner required -out required -label "" -sample 0}]
    set kit [need $cmd kit]
    if {[dict get $o sample] ni {0 1}} { fail "$cmd: -sample '[dict get $o sample]' must be 0 or 1" }
    if {[dict get $o corner] ne [dict get $kit corner]} {
        fail "$cmd: -corner '[dict get $o corner]' is not the session's corner [dict get $kit corner] (read_kit)"
    }
    set cells [dict get $o cells]
    if {[catch {llength $cells} n] || !$n} { fail "$cmd: -cells '$cells' names no cell" }
    set data {}
    set stats [dict create]
    foreach cell $cells {
        # A cell that no netlist holds fails here, naming it.
        spice::subckt $cmd $cell
        grid::cell $cell
    }
    foreach cell $cells {
        if {[dict exists [grid::cell $cell] clock]} {
            set d [char::ff_cell_data $cmd $cell [dict get $o sample]]
        } else {
            set d [char::cell_data $cmd $cell]
        }
        dict set ::stray_ledger::S characterise $cell [dict merge $d [dict create stamp [stamp]]]
        lappend data $d
        dict set stats $cell [dict get $d stats]
        puts stderr [format "characterise: %s: %d runs, %.2f core-minutes, %.1f s wall clock" $cell \
            [dict get $d stats runs] [expr {[dict get $d stats core_seconds] / 60.0}] [dict get $d stats wall_seconds]]
    }
    write_atomic [dict get $o out] [char::liberty $kit $data [dict get $o label] [file tail [dict get $o out]]]
    return $stats
}

# ---------------------------------------------------------------------------------------
# The Liberty writer

# char::fmt X SCALE: X / SCALE with 6 significant digits, as the file writes its numbers.
proc ::stray_ledger::char::fmt {x scale} {
    set v [format %.6g [expr {double($x) / $scale}]]
    if {$v eq "-0"} { set v 0 }
    return $v
}

# char::index LIST SCALE: a Liberty index string "a, b, c".
proc ::stray_ledger::char::index {list scale} {
    return [join [lmap v $list { fmt $v $scale }] {, }]
}

# char::table_lines TYPE TEMPLATE AXES ROWS SCALE INDENT: the lines of one table group.
proc ::stray_ledger::char::table_lines {type template axes rows scale ind} {
    variable unit
    set lines [list "$ind$type (\"$template\") \{"]
    lappend lines "$ind    index_1 (\"[index [dict get $axes slew] [dict get $unit time]]\");"
    lappend lines "$ind    index_2 (\"[index [dict get $axes load] [dict get $unit cap]]\");"
    set rs [lmap row $rows { string cat \" [index $row $scale] \" }]
    lappend lines "$ind    values ([join $rs ", \\\n$ind            "]);"
    lappend lines "$ind\}"
    return $lines
}

# char::liberty KIT DATA LABEL ?NAME?: the Liberty text of the cells DATA (char::cell_data
# dicts) at the session's corner KIT; NAME (default sky130_CORNER.lib) opens the header.
proc ::stray_ledger::char::liberty {kit data label {name ""}} {
    variable unit
    set corner [dict get $kit corner]
    set opc [dict get $kit lib]
    set vdd [dict get $kit vdd]
    set temp [dict get $kit temp]
    set lines {}
    lappend lines "/*" \
        " * [expr {$name eq "" ? "sky130_$corner.lib" : $name}]: NLDM Liberty of [llength $data] [dict get $kit cell_library] cell(s) at\
           [dict get $kit pdk] corner $corner ([format %.2f $vdd] V, $temp C)," \
        " * from stray-ledger's own ngspice runs. Generated file: made by characterise\
           (tcl/stray_ledger/characterise.tcl); do not edit." \
        " * Made by: [expr {$label eq "" ? "characterise, with no label" : $label}]" \
        " * Cells: the kit's layout extracted with its capacitance (signoff extract), with the models of" \
        " * libs.tech/combined. Delay from the input's 50% to the output's 50%; transition 20-80%;" \
        " * the input a straight ramp. A delay is the slowest side state's that its when allows." \
        " * rise_power and fall_power: the supply's energy over the output edge, less the static current's," \
        " * less C vdd^2 of the load where the supply charges it (pJ). Leakage at gmin 1e-15 S (nW)." \
        " * Grids: liberty/grid.tcl. Cells: [join [lmap d $data { dict get $d cell }] {, }]." \
        " */"
    lappend lines "library (\"stray_ledger_[dict get $kit cell_library]__$opc\") \{"
    foreach l {
        {technology ("cmos");}
        {delay_model : "table_lookup";}
        {time_unit : "1ns";}
        {voltage_unit : "1V";}
        {current_unit : "1mA";}
        {leakage_power_unit : "1nW";}
        {pulling_resistance_unit : "1kohm";}
        {capacitive_load_unit (1, "pf");}
        {input_threshold_pct_rise : 50;}
        {input_threshold_pct_fall : 50;}
        {output_threshold_pct_rise : 50;}
        {output_threshold_pct_fall : 50;}
        {slew_lower_threshold_pct_rise : 20;}
        {slew_lower_threshold_pct_fall : 20;}
        {slew_upper_threshold_pct_rise : 80;}
        {slew_upper_threshold_pct_fall : 80;}
        {slew_derate_from_library : 1;}
        {default_max_transition : 1.5;}
        {default_cell_leakage_power : 0;}
        {default_input_pin_cap : 0;}
        {default_output_pin_cap : 0;}
        {default_inout_pin_cap : 0;}
        {default_fanout_load : 1;}
    } { lappend lines "    $l" }
    lappend lines "    nom_process : 1;" "    nom_voltage : [format %g $vdd];" "    nom_temperature : [format %g $temp];"
    lappend lines "    default_operating_conditions : \"$opc\";"
    lappend lines "    operating_conditions (\"$opc\") \{" "        process : 1;" \
        "        voltage : [format %g $vdd];" "        temperature : [format %g $temp];" \
        "        tree_type : \"balanced_tree\";" "    \}"
    foreach {n v} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
        lappend lines "    voltage_map (\"$n\", [format %g $v]);"
    }
    foreach d $data {
        set short [string map [list "[dict get $kit cell_library]__" ""] [dict get $d cell]]
        set ax [dict get $d axes]
        set n1 [llength [dict get $ax slew]]
        set n2 [llength [dict get $ax load]]
        foreach {kind tmpl v1} [list lu_table_template del_$short input_net_transition \
                                     power_lut_template pwr_$short input_transition_time] {
            lappend lines "    $kind (\"$tmpl\") \{" "        variable_1 : $v1;" \
                "        variable_2 : total_output_net_capacitance;" \
                "        index_1 (\"[index [dict get $ax slew] [dict get $unit time]]\");" \
                "        index_2 (\"[index [dict get $ax load] [dict get $unit cap]]\");" "    \}"
        }
        if {[dict exists $d ff]} {
            # A clocked cell's constraint, pulse width and input-energy templates.
            set cax [index [dict get $d caxis] [dict get $unit time]]
            lappend lines "    lu_table_template (\"con_$short\") \{" "        variable_1 : constrained_pin_transition;" \
                "        variable_2 : related_pin_transition;" "        index_1 (\"$cax\");" "        index_2 (\"$cax\");" "    \}" \
                "    lu_table_template (\"mpw_$short\") \{" "        variable_1 : related_pin_transition;" \
                "        index_1 (\"$cax\");" "    \}" \
                "    power_lut_template (\"pwr_in_$short\") \{" "        variable_1 : input_transition_time;" \
                "        index_1 (\"$cax\");" "    \}"
        }
    }
    foreach d $data {
        set cell [dict get $d cell]
        set short [string map [list "[dict get $kit cell_library]__" ""] $cell]
        set ax [dict get $d axes]
        lappend lines "    cell (\"$cell\") \{"
        lappend lines "        area : [format %.6g [dict get $d area]];"
        set sum 0.0
        foreach l [dict get $d leakage] { set sum [expr {$sum + [dict get $l value]}] }
        lappend lines "        cell_leakage_power : [fmt [expr {$sum / [llength [dict get $d leakage]]}] [dict get $unit leak]];"
        foreach l [dict get $d leakage] {
            lappend lines "        leakage_power () \{" "            when : \"[dict get $l when]\";" \
                "            value : [fmt [dict get $l value] [dict get $unit leak]];" "        \}"
        }
        foreach {pg type extra} {VGND primary_ground {} VNB pwell {physical_connection : device_layer;}
                                 VPB nwell {physical_connection : device_layer;} VPWR primary_power {}} {
            lappend lines "        pg_pin (\"$pg\") \{" "            pg_type : $type;"
            if {$extra ne ""} { lappend lines "            $extra" }
            lappend lines "            voltage_name : \"$pg\";" "        \}"
        }
        if {[dict exists $d ff]} {
            lappend lines {*}[ff_liberty_lines $d $short] "    \}"
            continue
        }
        foreach pin [dict get $d inputs] {
            set c [dict get $d caps $pin]
            lappend lines "        pin (\"$pin\") \{" "            direction : input;" \
                "            capacitance : [fmt [dict get $c capacitance] [dict get $unit cap]];" \
                "            rise_capacitance : [fmt [dict get $c rise] [dict get $unit cap]];" \
                "            fall_capacitance : [fmt [dict get $c fall] [dict get $unit cap]];" \
                "            max_transition : 1.5;" \
                "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" "        \}"
        }
        foreach out [dict get $d outputs] {
            lappend lines "        pin (\"$out\") \{" "            direction : output;" \
                "            function : \"[dict get $d function $out]\";" \
                "            max_capacitance : [fmt [dict get $d max_capacitance] [dict get $unit cap]];" \
                "            max_transition : 1.5;" \
                "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"
            foreach arc [dict get $d arcs] {
                if {[dict get $arc out] ne $out} { continue }
                set w [when_text [dict get $arc when]]
                lappend lines "            timing () \{" "                related_pin : \"[dict get $arc pin]\";" \
                    "                timing_sense : [dict get $arc sense];" "                timing_type : combinational;"
                if {$w ne ""} { lappend lines "                when : \"$w\";" }
                foreach t {cell_rise cell_fall rise_transition fall_transition} {
                    lappend lines {*}[table_lines $t del_$short $ax [dict get $arc tables $t] \
                        [dict get $unit time] "                "]
                }
                lappend lines "            \}"
                lappend lines "            internal_power () \{" "                related_pin : \"[dict get $arc pin]\";"
                if {$w ne ""} { lappend lines "                when : \"$w\";" }
                foreach t {rise_power fall_power} {
                    lappend lines {*}[table_lines $t pwr_$short $ax [dict get $arc tables $t] \
                        [dict get $unit energy] "                "]
                }
                lappend lines "            \}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# write_liberty -cells CELLS -out FILE ?-label TEXT? ?-sample 0|1?
#
# Writes the Liberty of CELLS, as characterise wrote them in this session, to FILE: the
# same text that characterise writes for those cells, in the order given. It serves a
# committed subset of a library, such as CI's sample (liberty/sample/sky130_tt.lib), that
# must equal the full library's cells.
#
#   Switch    Meaning
#   -cells    cells that characterise ran in this session, at the session's corner
#   -out      the Liberty file to write
#   -label    the header comment's line: the command and commit that made the file
#   -sample   1: a clocked cell's tables cut to the subset of its grid that CI's sample
#             runs (grid::cell's sample; characterise -sample 1 runs that subset alone)
#
# A cell that characterise has not run in the session, or ran at another kit or corner,
# fails, naming it.
#
# Example
#
#   characterise -cells {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand3_1} -corner tt -out a.lib
#   write_liberty -cells {sky130_fd_sc_hd__nand3_1} -out b.lib
proc ::stray_ledger::write_liberty {args} {
    variable S
    set cmd write_liberty
    set o [parse_options $cmd $args {-cells required -out required -label "" -sample 0}]
    set kit [need $cmd kit]
    if {[dict get $o sample] ni {0 1}} { fail "$cmd: -sample '[dict get $o sample]' must be 0 or 1" }
    set data {}
    foreach cell [dict get $o cells] {
        if {![dict exists $S characterise $cell]} {
            fail "$cmd: cell $cell has not been characterised in this session; run characterise first"
        }
        set d [dict get $S characterise $cell]
        check_stamp $cmd "characterisation of $cell" $d
        if {[dict get $o sample] && [dict exists $d ff]} {
            set d [char::ff_slice $d [dict get [grid::cell $cell] sample]]
        }
        lappend data $d
    }
    if {![llength $data]} { fail "$cmd: -cells names no cell" }
    write_atomic [dict get $o out] [char::liberty $kit $data [dict get $o label] [file tail [dict get $o out]]]
    return [dict get $o out]
}
