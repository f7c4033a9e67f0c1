# characterise_ff.tcl -- the clocked part of characterise: the flip-flop sdfxtp_1.
#
# Procs of namespace ::stray_ledger::char used by characterise for a cell that
# liberty/grid.tcl names as clocked (grid::cell's clock and q keys):
#
#   char::bisect_many    bisections with a fixed count of steps, run in step
#   char::ff_pwl         the PWL text of an input from its first level and its edges
#   char::clocked_job    one decks/characterise_constraint.sp run
#   char::clocked_result its figures, checked
#   char::next_state     the cell's next_state, by clocking every data state in
#
# Timeline of every clocked deck (s): CLK starts low and rises at ff_t_init for an initial
# pulse of ff_init_width that clocks in a known value; every input that is not the one under
# test takes its level for the measured edge at ff_t_set; the measured CLK edge's 50%
# crossing is then as late as the deck needs (next_state: ff_t_meas; CLK to Q:
# clkq_t_meas; setup and hold: late enough that the data edge's earliest start comes after
# ff_t_set). A constrained input moves relative to that crossing.
#
# Limitations
#
#   - One clock pin, rising-edge; one output. No reset, set or enable pin.

namespace eval ::stray_ledger::char {
    # The clocked decks' timeline, s.
    variable ff_t_init 0.2e-9
    variable ff_init_width 0.6e-9
    variable ff_init_slew 50e-12
    variable ff_t_set 1.2e-9
    variable ff_t_meas 3.0e-9
    # The bisections' count of steps, and the CLK to Q push-out that the constraints allow:
    # CLK to Q at most (1 + ff_pushout) times its value with a long setup (or hold, or pulse).
    variable ff_steps 13
    variable ff_pushout 0.10
    # Q must stand within this share of vdd of a rail to count as that level.
    variable ff_level 0.1
}

# char::bisect_many SEARCHES STEPS EVAL: bisections with a fixed count of steps, run in
# step: every search's point of a step goes to EVAL in one call, so that one pool holds
# them (architecture.md, Characterisation; design review L3).
#
#   SEARCHES  a list of dicts {id ID pass X fail X}: pass, the end of the bracket at which
#             the criterion holds (a long setup), fail, the end at which it does not
#   STEPS     the count of steps, an integer of 1 or more
#   EVAL      a command prefix, called as EVAL POINTS with POINTS a list of {ID X}; it
#             returns a list, in the same order, of dicts {ok 0|1 ...}: ok is 1 where the
#             criterion holds at X
#
# Both ends of every bracket are evaluated first and must fall on opposite sides of the
# criterion, or the call fails naming the search and what each end gave. Each step then
# halves every bracket, keeping the end that passes. Returns a dict ID -> {value X width W
# result R}: value is the last passing point (the constraint, on the safe side), width the
# final bracket's width, |pass - fail| / 2^STEPS, and result EVAL's dict at value. A
# non-finite end, two equal ends, an EVAL that returns another count of results or a
# result without an ok of 0 or 1 fails.
proc ::stray_ledger::char::bisect_many {searches steps eval} {
    if {![string is integer -strict $steps] || $steps < 1} {
        fail "characterise: the bisection's step count is '$steps'; it must be an integer of 1 or more"
    }
    if {![llength $searches]} { fail "characterise: no bisection to run" }
    set ids [records characterise search $searches {id pass fail} id]
    foreach s $searches {
        foreach k {pass fail} {
            set v [dict get $s $k]
            if {![string is double -strict $v] || $v != $v || abs($v) > 1e300} {
                fail "characterise: search [dict get $s id]: its $k end is '$v', not a finite number"
            }
        }
        if {[dict get $s pass] == [dict get $s fail]} {
            fail "characterise: search [dict get $s id]: its two ends are equal ([dict get $s pass])"
        }
    }
    set pts {}
    foreach s $searches {
        lappend pts [list [dict get $s id] [dict get $s pass]] [list [dict get $s id] [dict get $s fail]]
    }
    set rs [bisect_eval $eval $pts]
    set k 0
    foreach s $searches {
        set rp [lindex $rs $k]
        set rf [lindex $rs [expr {$k + 1}]]
        incr k 2
        if {![dict get $rp ok] || [dict get $rf ok]} {
            fail "characterise: search [dict get $s id]: the bracket's ends do not straddle the criterion:\
                  at [dict get $s pass] it [expr {[dict get $rp ok] ? "holds" : "does not hold"}] ($rp);\
                  at [dict get $s fail] it [expr {[dict get $rf ok] ? "holds" : "does not hold"}] ($rf)"
        }
        set id [dict get $s id]
        set p($id) [dict get $s pass]
        set f($id) [dict get $s fail]
        set last($id) $rp
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set pts [lmap id $ids { list $id [expr {($p($id) + $f($id)) / 2.0}] }]
        set rs [bisect_eval $eval $pts]
        foreach pt $pts r $rs {
            lassign $pt id x
            if {[dict get $r ok]} { set p($id) $x; set last($id) $r } else { set f($id) $x }
        }
    }
    set out [dict create]
    foreach id $ids {
        dict set out $id [dict create value $p($id) width [expr {abs($p($id) - $f($id))}] result $last($id)]
    }
    return $out
}

# char::bisect_eval EVAL POINTS: EVAL's results, checked: one dict with ok (0 or 1) a point.
proc ::stray_ledger::char::bisect_eval {eval pts} {
    set rs [{*}$eval $pts]
    if {[llength $rs] != [llength $pts]} {
        fail "characterise: the bisection's evaluation returned [llength $rs] result(s) for [llength $pts] point(s)"
    }
    foreach r $rs pt $pts {
        if {[catch {dict get $r ok} ok] || $ok ni {0 1}} {
            fail "characterise: the bisection's evaluation of [lindex $pt 0] at [lindex $pt 1] gave '$r',\
                  with no ok of 0 or 1"
        }
    }
    return $rs
}

# char::ff_pwl LEVEL EDGES VDD: the PWL text of an input that starts at LEVEL (0 or 1) and
# makes the EDGES, a list of {t50 slew} (s), each a straight ramp to the other level whose
# 50% crossing is at t50 and whose 20-80% slew is slew (0-100% in slew / 0.6), written as
# 10 collinear segments. Edges must come in order and not overlap, or it fails.
proc ::stray_ledger::char::ff_pwl {level edges vdd} {
    set v [expr {$level ? $vdd : 0.0}]
    set pwl [list 0 [spice::num $v]]
    set last 0.0
    foreach e $edges {
        lassign $e t50 slew
        set ramp [expr {$slew / 0.6}]
        set a [expr {$t50 - $ramp / 2.0}]
        set b [expr {$t50 + $ramp / 2.0}]
        if {$a <= $last} {
            fail "characterise: an input edge at [spice::num $t50] s (slew [spice::num $slew] s) overlaps\
                  the one before it or time 0"
        }
        set to [expr {$v > 0 ? 0.0 : $vdd}]
        for {set k 0} {$k <= 10} {incr k} {
            lappend pwl [spice::num [expr {$a + $k * ($b - $a) / 10.0}]] [spice::num [expr {$v + $k * ($to - $v) / 10.0}]]
        }
        set v $to
        set last $b
    }
    return [join $pwl { }]
}

# char::clocked_job CMD CELL NAME INPUTS LOAD QDIR T_CHECK TMAX WHAT ?OPTIONS?: one
# decks/characterise_constraint.sp run: a dict {name deck expect t_clk t_check load qdir}.
# INPUTS is a dict PIN -> {LEVEL EDGES} for every input (ff_pwl), the clock's last edge the
# measured one; QDIR rise or fall, the way Q should move at the measured edge; T_CHECK the
# time Q's level is read (and the energy window's end). OPTIONS (default the timing
# tolerances) is the deck's .options line. REF (default the clock) is the input whose last
# edge is the measured one, or qx (with T_REF) for a deck with no measured edge; T_REF,
# when given, is the time its measurement starts in place of that edge's start; T_AVG,
# when given, starts the window of i_avg (default halfway from the edge to T_CHECK). An input's spec may also be {pwl {t v t v ...}}, its corners as
# given.
proc ::stray_ledger::char::clocked_job {cmd cell name inputs load qdir t_check tmax what \
        {options "reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear"} {ref ""} {t_ref ""} {t_avg ""}} {
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set g [grid::cell $cell]
    set clk [dict get $g clock]
    set q [dict get $g q]
    set nodemap [dict create $q q]
    set src {}
    dict for {pin spec} $inputs {
        lassign $spec level edges
        set node [expr {$pin eq $clk ? "clk" : "in_[string tolower $pin]"}]
        dict set nodemap $pin $node
        if {$level eq "pwl"} {
            set pwl [join [lmap v $edges { spice::num $v }] { }]
        } else {
            set pwl [ff_pwl $level $edges $vdd]
        }
        lappend src "vin_[string tolower $pin] $node 0 PWL($pwl)"
    }
    foreach p [dict get [spice::cell_pins $cmd $cell] inputs] {
        if {![dict exists $inputs $p]} { fail "$cmd: clocked deck $name gives no level for input $p of $cell" }
    }
    if {$ref eq ""} { set ref $clk }
    if {$ref eq "qx"} {
        # The reference is qx itself, which crosses 50% at t_qx whatever Q does (the
        # leakage decks, whose clock has no edge near their end).
        dict set nodemap qx qx
        set t_clk [spice::num $t_ref]
    } elseif {$t_ref ne ""} {
        set t_clk [spice::num $t_ref]
    } else {
        lassign [lindex [dict get $inputs $ref] 1 end] t50 slew
        set t_clk [spice::num [expr {$t50 - $slew / 0.6 / 2.0}]]
    }
    set params [dict create includes [spice::kit_includes] cell $cell what $what vdd $vdd \
        input_sources [join $src \n] cell_line [spice::instance $cmd $cell $nodemap] \
        load [spice::num $load] t_clk $t_clk t_qx [spice::num [expr {$t_clk + 1e-12}]] ref_node [dict get $nodemap $ref] t_late [spice::num [expr {$t_check - 10e-12}]] \
        push [spice::num [expr {$qdir eq "rise" ? 2 * $vdd : -2 * $vdd}]] \
        q_from [spice::num [expr {$qdir eq "rise" ? 0.0 : $vdd}]] \
        t_check [spice::num $t_check] t_end [spice::num $t_check] \
        t_avg [spice::num [expr {$t_avg eq "" ? ($t_check + $t_clk) / 2.0 : $t_avg}]] \
        v20 [spice::num [expr {0.2 * $vdd}]] v50 [spice::num [expr {0.5 * $vdd}]] \
        v80 [spice::num [expr {0.8 * $vdd}]] options $options \
        tstep [spice::num [expr {$tmax / 10.0}]] tstop [spice::num [expr {$t_check + 20e-12}]] \
        tmax [spice::num $tmax]]
    return [dict create name $name deck [spice::fill decks/characterise_constraint.sp $params] \
        expect {q_before q_level t_clk50 t_q50 q_slew q_charge i_static i_avg} t_clk $t_clk \
        t_check $t_check load $load qdir $qdir]
}

# char::clocked_result JOB R VDD: a clocked run's figures: dict {started 0|1 captured 0|1
# delay S slew S energy J}: started, Q at the rail it leaves (within ff_level of vdd) as the
# edge starts; captured, Q at the rail it should reach at t_check; delay from CLK's 50% to
# Q's (the qx crossing: t_check when Q never moved); energy, the supply's over the edge
# less its static current's and, for a rising Q, less the load's C vdd^2.
proc ::stray_ledger::char::clocked_result {job r vdd} {
    variable ff_level
    set rise [expr {[dict get $job qdir] eq "rise"}]
    set from [expr {$rise ? 0.0 : $vdd}]
    set to [expr {$vdd - $from}]
    set started [expr {abs([dict get $r q_before] - $from) <= $ff_level * $vdd}]
    set captured [expr {abs([dict get $r q_level] - $to) <= $ff_level * $vdd}]
    set win [expr {[dict get $job t_check] - [dict get $job t_clk]}]
    set energy [expr {-$vdd * ([dict get $r q_charge] - [dict get $r i_static] * $win)}]
    if {$rise} { set energy [expr {$energy - [dict get $job load] * $vdd * $vdd}] }
    return [dict create started $started captured $captured \
        delay [expr {[dict get $r t_q50] - [dict get $r t_clk50]}] slew [expr {abs([dict get $r q_slew])}] \
        energy $energy]
}

# char::clocked_runs CMD DIR JOBS: the clocked JOBS in one pool; returns name ->
# clocked_result, with the run's deck path under deck.
proc ::stray_ledger::char::clocked_runs {cmd dir jobs} {
    set kit [need $cmd kit]
    set r [run_pool $dir $jobs]
    set out [dict create]
    foreach j $jobs {
        set name [dict get $j name]
        dict set out $name [dict merge [clocked_result $j [dict get $r $name] [dict get $kit vdd]] \
            [dict create deck [file join $dir $name deck.sp]]]
    }
    return $out
}

# char::clkq_inputs CELL QDIR CLK_SLEW LOAD: the inputs of a CLK to Q deck with LOAD on Q:
# the initial pulse clocks in the value Q leaves (D, with SCE and SCD low), D takes the
# value Q reaches at ff_t_set, and CLK's measured edge, of 20-80% slew CLK_SLEW, crosses
# 50% at clkq_t_meas.
proc ::stray_ledger::char::clkq_inputs {cell qdir clk_slew load} {
    variable ff_t_init
    variable ff_init_width
    variable ff_init_slew
    variable ff_t_set
    set g [grid::cell $cell]
    set clk [dict get $g clock]
    set d0 [expr {$qdir eq "rise" ? 0 : 1}]
    set inputs [dict create $clk [list 0 [list [list $ff_t_init $ff_init_slew] \
                [list [expr {$ff_t_init + $ff_init_width}] $ff_init_slew] [list [clkq_t_meas $cell $clk_slew $load] $clk_slew]]] \
        D [list $d0 [list [list $ff_t_set $ff_init_slew]]]]

    # other data pins low
    foreach pin [dict get [spice::cell_pins characterise $cell] inputs] {
        if {![dict exists $inputs $pin]} { dict set inputs $pin {0 {}} }
    }
    return $inputs
}

# char::clkq_t_meas CELL CLK_SLEW LOAD: the 50% crossing of a CLK to Q deck's measured
# edge: 1 ns after D settles at ff_t_set, and no sooner than Q has settled after the
# initial pulse (its edge, the cell's t_intrinsic_10ps and 20 r_drive LOAD, as the
# windows of char::point_timing); then the edge's half ramp.
proc ::stray_ledger::char::clkq_t_meas {cell clk_slew load} {
    variable ff_t_set
    variable ff_t_init
    set g [grid::cell $cell]
    set settle [expr {$ff_t_init + [dict get $g t_intrinsic_10ps] + 20.0 * [dict get $g r_drive] * $load}]
    return [expr {max($ff_t_set + 1e-9, $settle) + $clk_slew / 0.6 / 2.0}]
}

# char::ff_check_time CELL CLK_SLEW LOAD: the time a CLK to Q deck reads Q and ends its
# energy window: clkq_t_meas, half the clock's ramp, t_intrinsic at CLK_SLEW (linear between
# the cell's t_intrinsic_10ps and t_intrinsic_1500ps) and 20 r_drive LOAD, as
# char::point_timing's window.
proc ::stray_ledger::char::ff_check_time {cell clk_slew load} {
    set g [grid::cell $cell]
    set ti [at_slew $cell t_intrinsic $clk_slew]
    return [expr {[clkq_t_meas $cell $clk_slew $load] + $clk_slew / 0.6 / 2.0 + $ti + 20.0 * [dict get $g r_drive] * $load}]
}

# char::ff_clk CELL EDGES: the clock input's spec: low, the initial pulse, then EDGES.
proc ::stray_ledger::char::ff_clk {edges} {
    variable ff_t_init
    variable ff_init_width
    variable ff_init_slew
    return [list 0 [concat [list [list $ff_t_init $ff_init_slew] \
        [list [expr {$ff_t_init + $ff_init_width}] $ff_init_slew]] $edges]]
}

# char::next_state CMD CELL DIR: the next state of the clocked cell over its data states:
# dict {pins {PIN ...} values {v ...} function F}, values over char::states of the data
# pins (every input but the clock), each read from Q after one rising clock edge with the
# data held (one deck a state). A Q that is at neither rail fails, naming the deck.
proc ::stray_ledger::char::next_state {cmd cell dir} {
    variable ff_t_meas
    variable ff_level
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set g [grid::cell $cell]
    set clk [dict get $g clock]
    set pins [lsearch -all -inline -exact -not [dict get [spice::cell_pins $cmd $cell] inputs] $clk]
    set jobs {}
    foreach st [states $pins] {
        set inputs [dict create $clk [ff_clk [list [list $ff_t_meas 50e-12]]]]
        dict for {p v} $st { dict set inputs $p [list $v {}] }
        lappend jobs [clocked_job $cmd $cell next[spice::side_suffix $st] $inputs 0.5e-15 rise \
            [expr {$ff_t_meas + 3e-9}] 5e-12 "next state at [when $st]"]
    }
    set rs [run_pool $dir $jobs]
    set values {}
    foreach j $jobs {
        set lv [dict get $rs [dict get $j name] q_level]
        if {abs($lv) <= $ff_level * $vdd} { lappend values 0 } elseif {abs($lv - $vdd) <= $ff_level * $vdd} {
            lappend values 1
        } else {
            fail "$cmd: $cell: Q is at [format %.3f $lv] V after the clock edge, at neither rail\
                  (deck [file join $dir [dict get $j name] deck.sp])"
        }
    }
    return [dict create pins $pins values $values function [function $cmd $cell $pins $values]]
}

# char::ns_value NS LEVELS: the next state at the data levels LEVELS (a dict PIN -> 0|1).
proc ::stray_ledger::char::ns_value {ns levels} {
    set k 0
    foreach p [dict get $ns pins] { set k [expr {2 * $k + [dict get $levels $p]}] }
    return [lindex [dict get $ns values] $k]
}

# char::constraint_axes CELL: the constraint grid: n_constraint geometric points from 10 ps
# to 1.5 ns, for both the data slew and the CLK slew.
proc ::stray_ledger::char::constraint_axes {cell} {
    return [grid::geometric 10e-12 1.5e-9 [dict get [grid::cell $cell] n_constraint]]
}

# char::ff_side_states NS PIN: the states of the other data pins at which PIN changes the
# next state, in char::states order.
proc ::stray_ledger::char::ff_side_states {ns pin} {
    set others [lsearch -all -inline -exact -not [dict get $ns pins] $pin]
    set out {}
    foreach st [states $others] {
        if {[ns_value $ns [dict merge $st [dict create $pin 0]]] != [ns_value $ns [dict merge $st [dict create $pin 1]]]} {
            lappend out $st
        }
    }
    return $out
}

# char::constraint_job CMD CELL NS KIND PIN EDGE SIDE DSLEW CSLEW LOAD X NAME: the clocked
# deck of one setup or hold trial (KIND setup|hold) of data pin PIN, its edge EDGE (rise or
# fall) with the other data pins at SIDE, data slew DSLEW, CLK slew CSLEW and Q's load
# LOAD, at offset X (s): for setup the data edge's 50% crossing is X before the measured CLK edge's; for
# hold, X after it, and the value it leaves is the one to capture. Returns clocked_job's
# dict with kind, q0 and q1 added (Q before and after the edge, 0 or 1).
proc ::stray_ledger::char::constraint_job {cmd cell ns kind pin edge side dslew cslew load x name} {
    variable ff_t_set
    variable ff_init_slew
    set clk [dict get [grid::cell $cell] clock]
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set after [expr {1 - $before}]
    # The measured CLK edge comes late enough that the data edge, at its earliest (the
    # setup bracket's passing end, the hold bracket's failing end), starts after ff_t_set.
    set t_meas [expr {$ff_t_set + 1.1e-9 + ($dslew + $cslew) / 0.6 / 2.0 + $dslew / 0.6}]
    set inputs [dict create $clk [ff_clk [list [list $t_meas $cslew]]]]
    dict for {p v} $side { dict set inputs $p [list $v {}] }
    if {$kind eq "setup"} {
        # The initial pulse clocks in the value before the edge; the edge comes X before CLK.
        set q0 [ns_value $ns [dict merge $side [dict create $pin $before]]]
        set q1 [ns_value $ns [dict merge $side [dict create $pin $after]]]
        dict set inputs $pin [list $before [list [list [expr {$t_meas - $x}] $dslew]]]
    } else {
        # The initial pulse clocks in the value after the edge; the pin then takes the value
        # before it, which the measured CLK edge must capture, and leaves it X after CLK.
        set q0 [ns_value $ns [dict merge $side [dict create $pin $after]]]
        set q1 [ns_value $ns [dict merge $side [dict create $pin $before]]]
        dict set inputs $pin [list $after [list [list $ff_t_set $ff_init_slew] [list [expr {$t_meas + $x}] $dslew]]]
    }
    set j [clocked_job $cmd $cell $name $inputs $load [expr {$q1 ? "rise" : "fall"}] \
        [expr {$t_meas + $cslew / 0.6 / 2.0 + 1e-9}] 10e-12 "$kind $pin $edge at [when $side], offset $x s"]
    return [dict merge $j [dict create kind $kind q0 $q0 q1 $q1]]
}

# char::constraint_ends DSLEW CSLEW: the bracket of a setup or hold search, {pass fail}:
# the data edge 1 ns clear of the CLK edge on the side that holds, and 0.5 ns clear on the
# other, each besides both edges' half ramps.
proc ::stray_ledger::char::constraint_ends {dslew cslew} {
    set half [expr {($dslew + $cslew) / 0.6 / 2.0}]
    return [list [expr {1e-9 + $half}] [expr {-(0.5e-9 + $half)}]]
}

# char::constraint_eval CMD DIR JOBINFO REF POINTS: bisect_many's evaluation of setup and
# hold trials: POINTS {ID X}; JOBINFO ID -> {args of constraint_job but X and NAME}; REF
# ID -> the CLK to Q delay at the bracket's passing end (constraint_job's arguments but X
# and NAME, in its order). ok: Q started at q0, captured q1,
# and its delay is at most (1 + ff_pushout) REF (1.1 REF at the passing end itself).
proc ::stray_ledger::char::constraint_eval {cmd dir jobinfo ref points} {
    variable ff_pushout
    variable ff_calls
    incr ff_calls
    set jobs {}
    foreach pt $points {
        lassign $pt id x
        lappend jobs [constraint_job {*}[dict get $jobinfo $id] $x [format "%s.r%d.%d" $id $ff_calls [llength $jobs]]]
    }
    set rs [clocked_runs $cmd $dir $jobs]
    set out {}
    foreach pt $points j $jobs {
        lassign $pt id x
        set f [dict get $rs [dict get $j name]]
        set d [dict get $f delay]
        set limit [expr {[dict exists $ref $id] ? (1 + $ff_pushout) * [dict get $ref $id] : 1e300}]
        set ok [expr {[dict get $f started] && [dict get $f captured] && $d <= $limit}]
        lappend out [dict merge $f [dict create ok $ok]]
    }
    return $out
}
namespace eval ::stray_ledger::char { variable ff_calls 0 }

# char::ff_constraints CMD CELL NS DIR: setup and hold of every data pin, both data edges,
# over the constraint grid (data slew x CLK slew), each the greatest over the side states
# that let the pin change the next state. Each is a bisect_many search of ff_steps steps
# between constraint_ends, after a first run at the passing end gives the reference CLK to
# Q delay. A search whose final bracket is wider than 1 ps and 1% of its value fails.
# Returns dict PIN -> {setup|hold -> {rise|fall -> {rows ROWS state {...}}}}, ROWS over
# the data slew (index_1, constrained_pin_transition) and columns over the CLK slew
# (index_2, related_pin_transition), s.
proc ::stray_ledger::char::ff_constraints {cmd cell ns dir} {
    variable ff_steps
    set ax [ff_axes $cell caxis]
    set load 0.5e-15
    set jobinfo [dict create]
    set searches {}
    variable ff_sample
    set pins [dict get $ns pins]
    if {[dict exists $ff_sample constraint_pins]} { set pins [dict get $ff_sample constraint_pins] }
    foreach pin $pins {
        foreach side [ff_side_states $ns $pin] {
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    for {set i 0} {$i < [llength $ax]} {incr i} {
                        for {set j 0} {$j < [llength $ax]} {incr j} {
                            set ds [lindex $ax $i]
                            set cs [lindex $ax $j]
                            set id [format "%s.%s.%s%s.d%d.c%d" $pin $kind $edge [spice::side_suffix $side] $i $j]
                            dict set jobinfo $id [list $cmd $cell $ns $kind $pin $edge $side $ds $cs $load]
                            lassign [constraint_ends $ds $cs] pass fail
                            lappend searches [dict create id $id pass $pass fail $fail]
                        }
                    }
                }
            }
        }
    }
    # The reference delays, at the passing ends.
    set ref [dict create]
    set pts [lmap s $searches { list [dict get $s id] [dict get $s pass] }]
    foreach pt $pts r [constraint_eval $cmd $dir $jobinfo $ref $pts] {
        dict set ref [lindex $pt 0] [dict get $r delay]
    }
    set b [bisect_many $searches $ff_steps [list ::stray_ledger::char::constraint_eval $cmd $dir $jobinfo $ref]]
    set values {}
    dict for {id res} $b {
        set v [dict get $res value]
        if {[dict get $res width] > max(1e-12, 0.01 * abs($v))} {
            fail [format "%s: %s: search %s ends with a bracket of %.4g ps at %.4g ps, wider than 1 ps and\
                1%% of the value" $cmd $cell $id [expr {[dict get $res width]*1e12}] [expr {$v*1e12}]]
        }
        lassign [dict get $jobinfo $id] - - - kind pin edge side ds cs
        lappend values [list [list $pin $kind $edge [lsearch -exact $ax $ds] [lsearch -exact $ax $cs]] $v $side]
    }
    set out [dict create]
    dict for {key best} [ff_greatest $values] {
        lassign $key pin kind edge i j
        dict set out $pin $kind $edge cell($i,$j) $best
    }
    # Tables.
    set tables [dict create]
    dict for {pin kinds} $out {
        dict for {kind edges} $kinds {
            dict for {edge cells} $edges {
                set rows {}
                for {set i 0} {$i < [llength $ax]} {incr i} {
                    set row {}
                    for {set j 0} {$j < [llength $ax]} {incr j} { lappend row [lindex [dict get $cells cell($i,$j)] 0] }
                    lappend rows $row
                }
                dict set tables $pin $kind $edge $rows
            }
        }
    }
    return $tables
}

# char::ff_clkq CMD CELL DIR: CLK to Q on the cell's grid (CLK slew x Q load), both Q
# edges (clkq_inputs: D carries the value), every point in one pool: dict {rise {cell ROWS
# transition ROWS power ROWS} fall {...}}, s and J. Each deck reads Q at ff_check_time; a
# point whose Q did not start at its rail or did not capture fails, naming its deck.
proc ::stray_ledger::char::ff_clkq {cmd cell dir} {
    set ax [ff_axes $cell table]
    set g [grid::cell $cell]
    set jobs {}
    for {set i 0} {$i < [llength [dict get $ax slew]]} {incr i} {
        for {set j 0} {$j < [llength [dict get $ax load]]} {incr j} {
            set cs [lindex [dict get $ax slew] $i]
            set c [lindex [dict get $ax load] $j]
            set tmax [expr {max(log(4.0) * [dict get $g r_fast] * $c, [at_slew $cell edge $cs]) / 50.0}]
            foreach qdir {rise fall} {
                lappend jobs [clocked_job $cmd $cell [format "clkq.%s.s%02d.c%02d" $qdir $i $j] \
                    [clkq_inputs $cell $qdir $cs $c] $c $qdir [ff_check_time $cell $cs $c] $tmax "CLK to Q $qdir"]
            }
        }
    }
    set rs [clocked_runs $cmd $dir $jobs]
    set out [dict create]
    foreach qdir {rise fall} {
        foreach k {cell transition power} { set rows($k) {} }
        for {set i 0} {$i < [llength [dict get $ax slew]]} {incr i} {
            foreach k {cell transition power} { set row($k) {} }
            for {set j 0} {$j < [llength [dict get $ax load]]} {incr j} {
                set f [dict get $rs [format "clkq.%s.s%02d.c%02d" $qdir $i $j]]
                if {![dict get $f started] || ![dict get $f captured]} {
                    fail "$cmd: $cell CLK to Q $qdir: Q did not start at its rail or did not reach the\
                          other (deck [dict get $f deck])"
                }
                lappend row(cell) [dict get $f delay]
                lappend row(transition) [dict get $f slew]
                lappend row(power) [dict get $f energy]
            }
            foreach k {cell transition power} { lappend rows($k) $row($k) }
        }
        dict set out $qdir [dict create cell $rows(cell) transition $rows(transition) power $rows(power)]
    }
    return $out
}

# char::ff_pulse_job CMD CELL NS STATE LEVEL CSLEW W NAME: a clocked deck of a CLK pulse of
# width W (50% to 50%, s), LEVEL high or low, both its edges of 20-80% slew CSLEW, that must
# still clock in the next state of the data state STATE (Q the opposite before, the data
# at STATE from ff_t_set). A pulse narrower than its edges' ramp
# is a triangle that crosses 50% at the same two times but does not reach the other rail.
# A high pulse starts from CLK low after the initial pulse; a low pulse from CLK high
# since the initial rising edge, and ends with the rising edge that must capture.
proc ::stray_ledger::char::ff_pulse_job {cmd cell ns state level cslew w name} {
    variable ff_t_set
    variable ff_t_init
    variable ff_init_width
    variable ff_init_slew
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set r [expr {$cslew / 0.6}]
    set ri [expr {$ff_init_slew / 0.6}]
    # The capturing rising edge's 50% crossing.
    set t_cap [expr {$ff_t_set + 1.0e-9 + 2.0 * $r + $w}]
    if {$level eq "high"} {
        set corners [list 0 0 [expr {$ff_t_init - $ri / 2}] 0 [expr {$ff_t_init + $ri / 2}] $vdd \
            [expr {$ff_t_init + $ff_init_width - $ri / 2}] $vdd [expr {$ff_t_init + $ff_init_width + $ri / 2}] 0]
        lappend corners {*}[pulse_corners [expr {$t_cap}] $w $r 0 $vdd]
        set t_ref [expr {$t_cap - $r / 2}]
    } else {
        set corners [list 0 0 [expr {$ff_t_init - $ri / 2}] 0 [expr {$ff_t_init + $ri / 2}] $vdd]
        lappend corners {*}[pulse_corners [expr {$t_cap - $w}] $w $r $vdd 0]
        set t_ref [expr {$t_cap - $w / 2}]
    }
    set clk [dict get [grid::cell $cell] clock]
    # The initial pulse clocks in the opposite of the state's next value by D (SCD, SCE
    # low); the data pins take STATE at ff_t_set.
    set q1 [ns_value $ns $state]
    set init [dict create]
    foreach p [dict get $ns pins] { dict set init $p [expr {$p eq "D" ? 1 - $q1 : 0}] }
    if {[ns_value $ns $init] == $q1} { fail "$cmd: $cell: the initial state [when $init] does not clock in [expr {1 - $q1}]" }
    set inputs [dict create $clk [list pwl $corners]]
    foreach p [dict get $ns pins] {
        set a [dict get $init $p]
        set b [dict get $state $p]
        dict set inputs $p [list $a [expr {$a != $b ? [list [list $ff_t_set $ff_init_slew]] : {}}]]
    }
    return [clocked_job $cmd $cell $name $inputs 0.5e-15 [expr {$q1 ? "rise" : "fall"}] [expr {$t_cap + $r + 1e-9}] 10e-12 \
        "CLK $level pulse of $w s, edges of $cslew s" "reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear" \
        $clk $t_ref]
}

# char::pulse_corners T50 W RAMP FROM TO: the PWL corners {t v ...} of a pulse from level
# FROM to TO and back whose first 50% crossing is at T50 and second at T50 + W, each edge a
# straight ramp of RAMP (0-100%) at full swing; a W below RAMP gives a triangle.
proc ::stray_ledger::char::pulse_corners {t50 w ramp from to} {
    if {$w >= $ramp} {
        return [list [expr {$t50 - $ramp / 2}] $from [expr {$t50 + $ramp / 2}] $to \
            [expr {$t50 + $w - $ramp / 2}] $to [expr {$t50 + $w + $ramp / 2}] $from]
    }
    set peak [expr {($from + $to) / 2.0 + ($to - $from) / $ramp * $w / 2.0}]
    return [list [expr {$t50 - $ramp / 2}] $from [expr {$t50 + $w / 2}] $peak [expr {$t50 + $w + $ramp / 2}] $from]
}

# char::ff_pulses CMD CELL NS DIR: min_pulse_width of the clock, high and low, at each CLK
# slew of the constraint axis: the least width at which a pulse still clocks in the next
# state, with CLK to Q at most (1 + ff_pushout) times its value at a 2 ns pulse, the
# greatest over the 8 data states (the scan path's included); bisect_many between 2 ns and
# 1 ps, ff_steps steps. Returns {high {W ...} low {W ...}}, s.
proc ::stray_ledger::char::ff_pulses {cmd cell ns dir} {
    variable ff_steps
    set ax [ff_axes $cell caxis]
    set searches {}
    set info [dict create]
    foreach level {high low} {
        for {set j 0} {$j < [llength $ax]} {incr j} {
            foreach st [states [dict get $ns pins]] {
                set id pw.$level.c$j[spice::side_suffix $st]
                dict set info $id [list $ns $st $level [lindex $ax $j]]
                lappend searches [dict create id $id pass 2e-9 fail 1e-12]
            }
        }
    }
    set ref [dict create]
    set pts [lmap s $searches { list [dict get $s id] [dict get $s pass] }]
    foreach pt $pts r [pulse_eval $cmd $cell $dir $info $ref $pts] { dict set ref [lindex $pt 0] [dict get $r delay] }
    set b [bisect_many $searches $ff_steps [list ::stray_ledger::char::pulse_eval $cmd $cell $dir $info $ref]]
    set values {}
    dict for {id res} $b {
        if {[dict get $res width] > max(1e-12, 0.01 * [dict get $res value])} {
            fail "$cmd: $cell: search $id ends with a bracket wider than 1 ps and 1% of its value"
        }
        lassign [dict get $info $id] - st level cs
        lappend values [list [list $level [lsearch -exact $ax $cs]] [dict get $res value] $st]
    }
    set worst [ff_greatest $values]
    set out [dict create high {} low {}]
    foreach level {high low} {
        for {set j 0} {$j < [llength $ax]} {incr j} {
            dict lappend out $level [lindex [dict get $worst [list $level $j]] 0]
        }
    }
    return $out
}

# char::pulse_eval CMD CELL DIR INFO REF POINTS: bisect_many's evaluation of pulse widths.
proc ::stray_ledger::char::pulse_eval {cmd cell dir info ref points} {
    variable ff_pushout
    variable ff_calls
    incr ff_calls
    set jobs {}
    foreach pt $points {
        lassign $pt id w
        lassign [dict get $info $id] ns st level cs
        lappend jobs [ff_pulse_job $cmd $cell $ns $st $level $cs $w [format "%s.r%d.%d" $id $ff_calls [llength $jobs]]]
    }
    set rs [clocked_runs $cmd $dir $jobs]
    set out {}
    foreach pt $points j $jobs {
        set f [dict get $rs [dict get $j name]]
        set id [lindex $pt 0]
        set limit [expr {[dict exists $ref $id] ? (1 + $ff_pushout) * [dict get $ref $id] : 1e300}]
        lappend out [dict merge $f [dict create ok [expr {[dict get $f started] && [dict get $f captured] && [dict get $f delay] <= $limit}]]]
    }
    return $out
}

# char::ff_leakage CMD CELL NS DIR: leakage_power of every state of the inputs and Q, each
# from a transient that clocks Q in (the data at D = Q, SCD and SCE low), sets the inputs
# (with CLK high, after a second rising edge, so that Q holds), holds them 20 us and takes
# vvpwr's mean current over the last 5 us (i_avg), at gmin 1e-15 S, reltol 1e-5, abstol
# 1e-16 A and vntol 1e-9 V, a time step of at most 2 ns. The supply current after the
# inputs settle falls for microseconds (with every input and Q low: 131 pA at 100 ns,
# 18.9 pA at 1 us, 10.0 pA at 10 us, 9.66 pA the mean over 15 to 20 us; run
# 2026-12-20): an inner node drifts. An operating point cannot stand in: the latches'
# state is not set by the inputs, and .nodeset on Q did not choose it. Returns a list of
# {when W value P}, P = -vdd i_avg (W); the inputs' own current is not counted (the
# models give the gates none). A Q that did not hold its value, or a leakage not above
# 0, fails, naming the deck.
proc ::stray_ledger::char::ff_leakage {cmd cell ns dir} {
    variable ff_t_init
    variable ff_init_width
    variable ff_init_slew
    variable ff_t_set
    variable ff_level
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set g [grid::cell $cell]
    set clk [dict get $g clock]
    set q [dict get $g q]
    set pins [concat [list $clk] [dict get $ns pins]]
    set jobs {}
    set whens {}
    foreach st [states $pins] {
        foreach qv {0 1} {
            if {![ff_leak_kept $st $qv]} { continue }
            set c [dict get $st $clk]
            set t2 [expr {$ff_t_set + ($c ? 0.5e-9 : 0.0)}]
            set clkedges [list [list $ff_t_init $ff_init_slew] [list [expr {$ff_t_init + $ff_init_width}] $ff_init_slew]]
            if {$c} { lappend clkedges [list $ff_t_set $ff_init_slew] }
            set inputs [dict create $clk [list 0 $clkedges]]
            foreach p [dict get $ns pins] {
                set init [expr {$p eq "D" ? $qv : 0}]
                set final [dict get $st $p]
                dict set inputs $p [list $init [expr {$final != $init ? [list [list $t2 $ff_init_slew]] : {}}]]
            }
            set t_end [expr {$t2 + 20e-6}]
            set w "[when $st]&[expr {$qv ? $q : "!$q"}]"
            lappend whens $w
            lappend jobs [clocked_job $cmd $cell [format "leak%s.%s%d" [spice::side_suffix $st] $q $qv] $inputs 0.5e-15 \
                [expr {$qv ? "fall" : "rise"}] $t_end 2e-9 "leakage at $w" \
                "gmin=1e-15 reltol=1e-5 abstol=1e-16 vntol=1e-9 method=gear" qx [expr {$t_end - 100e-9}] \
                [expr {$t_end - 5e-6}]]
        }
    }
    set rs [run_pool $dir $jobs]
    set out {}
    foreach j $jobs w $whens {
        set r [dict get $rs [dict get $j name]]
        set qv [expr {[dict get $j qdir] eq "fall"}]
        if {abs([dict get $r q_level] - ($qv ? $vdd : 0.0)) > $ff_level * $vdd} {
            fail "$cmd: $cell leakage at $w: Q is at [format %.3f [dict get $r q_level]] V at the end\
                  (deck [file join $dir [dict get $j name] deck.sp])"
        }
        set p [expr {-$vdd * [dict get $r i_avg]}]
        if {!($p > 0)} {
            fail "$cmd: $cell leakage at $w is [spice::num $p] W, not above 0 (deck [file join $dir [dict get $j name] deck.sp])"
        }
        lappend out [dict create when $w value $p]
    }
    return $out
}

# char::ff_pin_power CMD CELL NS DIR: the internal energy of each input's own edges with Q
# not switching, at each slew of the constraint axis, the mean over the states of the
# other inputs and Q that the edge can be given in: for a data pin every state of the clock,
# the other data pins and Q (16); for the clock's rising edge the data states whose next
# state is Q (8), for its falling edge every data state and Q (16). Each deck clocks Q in
# by D, sets the state (a second rising clock edge first where the clock is to be high),
# gives the edge, and takes the supply's energy from the edge to 2 ns after it, less the
# static current's. A deck whose Q moved fails, naming it. Returns dict PIN -> {rise {E
# ...} fall {E ...}}, J, over the constraint axis.
proc ::stray_ledger::char::ff_pin_power {cmd cell ns dir} {
    variable ff_t_set
    variable ff_init_slew
    variable ff_level
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set g [grid::cell $cell]
    set clk [dict get $g clock]
    set ax [ff_axes $cell caxis]
    set dpins [dict get $ns pins]
    set jobs {}
    set keys {}
    foreach pin [concat [list $clk] $dpins] {
        for {set j 0} {$j < [llength $ax]} {incr j} {
            set sl [lindex $ax $j]
            foreach edge {rise fall} {
                # The states: {DATA-STATE CLK-LEVEL Q}.
                set cases {}
                if {$pin eq $clk} {
                    foreach st [states $dpins] {
                        foreach qv {0 1} {
                            if {$edge eq "rise" && [ns_value $ns $st] != $qv} { continue }
                            lappend cases [list $st [expr {$edge eq "rise" ? 0 : 1}] $qv]
                        }
                    }
                } else {
                    set others [lsearch -all -inline -exact -not $dpins $pin]
                    foreach st [states $others] {
                        foreach c {0 1} {
                            foreach qv {0 1} {
                                lappend cases [list [dict merge $st [dict create $pin [expr {$edge eq "rise" ? 0 : 1}]]] $c $qv]
                            }
                        }
                    }
                }
                set k 0
                foreach cs $cases {
                    lassign $cs st c qv
                    set ts [expr {$ff_t_set + ($c ? 0.5e-9 : 0.0)}]
                    set t1 [expr {$ts + 1e-9 + $sl / 0.6}]
                    set clkedges {}
                    if {$c} { lappend clkedges [list $ff_t_set $ff_init_slew] }
                    if {$pin eq $clk} { lappend clkedges [list $t1 $sl] }
                    set inputs [dict create $clk [ff_clk $clkedges]]
                    foreach p $dpins {
                        set a [expr {$p eq "D" ? $qv : 0}]
                        set b [dict get $st $p]
                        set edges [expr {$a != $b ? [list [list $ts $ff_init_slew]] : {}}]
                        if {$p eq $pin} { lappend edges [list $t1 $sl] }
                        dict set inputs $p [list $a $edges]
                    }
                    set name [format "pin.%s.%s.s%d.%d" $pin $edge $j $k]
                    incr k
                    lappend jobs [dict merge [clocked_job $cmd $cell $name $inputs 0.5e-15 fall \
                        [expr {$t1 + $sl / 0.6 / 2 + 2e-9}] 10e-12 "$pin $edge at [when $st], CLK $c, Q $qv" \
                        "reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear" $pin] [dict create held $qv]]
                    lappend keys [list $pin $edge $j $name]
                }
            }
        }
    }
    set rs [run_pool $dir $jobs]
    set sum [dict create]
    set cnt [dict create]
    foreach jb $jobs k $keys {
        lassign $k pin edge j name
        set r [dict get $rs $name]
        set want [expr {[dict get $jb held] ? $vdd : 0.0}]
        if {abs([dict get $r q_level] - $want) > $ff_level * $vdd} {
            fail "$cmd: $cell: Q moved in the energy deck of $pin $edge (deck [file join $dir $name deck.sp])"
        }
        set e [dict get [clocked_result $jb $r $vdd] energy]
        dict set sum $pin.$edge.$j [expr {[dget $sum $pin.$edge.$j 0.0] + $e}]
        dict incr cnt $pin.$edge.$j
    }
    set res [dict create]
    foreach pin [concat [list $clk] $dpins] {
        foreach edge {rise fall} {
            set list {}
            for {set j 0} {$j < [llength $ax]} {incr j} {
                lappend list [expr {[dict get $sum $pin.$edge.$j] / [dict get $cnt $pin.$edge.$j]}]
            }
            dict set res $pin $edge $list
        }
    }
    return $res
}

# char::ff_cell_data CMD CELL: every figure of a clocked cell (liberty/grid.tcl names its
# clock and q): dict {cell area ff {clocked_on CLK next_state F} clock CLK q Q data_pins
# {...} inputs {...} caps {...} clkq {rise {cell transition power} fall {...}} constraints
# {PIN {setup {rise ROWS fall ROWS} hold {...}}} pulses {high {...} low {...}} pin_power
# {PIN {rise {...} fall {...}}} leakage {...} axes {slew load} caxis {...} max_capacitance
# F stats {...}}, SI units.
proc ::stray_ledger::char::ff_cell_data {cmd cell {sample 0}} {
    variable max_slew
    variable max_slew_tol
    variable ff_sample
    set ff_sample [sample_spec $cell $sample]
    set g [grid::cell $cell]
    set clk [dict get $g clock]
    set dir [out_dir characterise $cell]
    set t0 [clock milliseconds]
    set pool_before [pool::tally]
    set ns [next_state $cmd $cell $dir]
    set inputs [dict get [spice::cell_pins $cmd $cell] inputs]
    # Pin capacitances, every other input low, in one pool.
    set pjobs {}
    foreach pin $inputs {
        set side [dict create]
        foreach p $inputs { if {$p ne $pin} { dict set side $p 0 } }
        set pj [spice::pin_capacitance_job $cmd $cell $pin $side]
        dict set pj name cap.[dict get $pj name]
        lappend pjobs $pj
    }
    set pr [run_pool $dir $pjobs]
    set caps [dict create]
    foreach pin $inputs pj $pjobs {
        set name [dict get $pj name]
        dict set caps $pin [spice::pin_capacitance_result $cmd $pj [dict get $pr $name] [file join $dir $name deck.sp]]
    }
    set clkq [ff_clkq $cmd $cell $dir]
    # max_capacitance: the slower Q slew at the grid's last point.
    set worst [expr {max([lindex [dict get $clkq rise transition] end end], [lindex [dict get $clkq fall transition] end end])}]
    set ax [ff_axes $cell table]
    if {abs($worst / $max_slew - 1) > $max_slew_tol} {
        fail [format "%s: %s: at 1.5 ns and max_capacitance %.3f fF Q's slower slew is %.2f ps, not 1.5 ns\
            within 1%%: liberty/grid.tcl's max_capacitance does not fit the netlist; run liberty/ff_figures.tcl again" \
            $cmd $cell [expr {[lindex [dict get $ax load] end]*1e15}] [expr {$worst*1e12}]]
    }
    set constraints [ff_constraints $cmd $cell $ns $dir]
    set pulses [ff_pulses $cmd $cell $ns $dir]
    set pin_power [ff_pin_power $cmd $cell $ns $dir]
    set leakage [ff_leakage $cmd $cell $ns $dir]
    set tally [pool::tally]
    set stats [dict create runs [expr {[dict get $tally runs] - [dict get $pool_before runs]}] \
        core_seconds [expr {[dict get $tally seconds] - [dict get $pool_before seconds]}] \
        wall_seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return [dict create cell $cell area [lef_area $cmd $cell] \
        ff [dict create clocked_on $clk next_state [dict get $ns function]] clock $clk q [dict get $g q] \
        data_pins [dict get $ns pins] inputs $inputs outputs [list [dict get $g q]] caps $caps clkq $clkq \
        constraints $constraints pulses $pulses pin_power $pin_power leakage $leakage axes $ax \
        caxis [ff_axes $cell caxis] max_capacitance [lindex [dict get $ax load] end] stats $stats]
}

# char::ff_liberty_lines D SHORT: the Liberty lines of a clocked cell's data D (ff_cell_data),
# SHORT its name without the library's prefix; the templates del_SHORT, pwr_SHORT,
# con_SHORT, mpw_SHORT and pwr_in_SHORT are char::liberty's.
proc ::stray_ledger::char::ff_liberty_lines {d short} {
    variable unit
    set tu [dict get $unit time]
    set cu [dict get $unit cap]
    set eu [dict get $unit energy]
    set ax [dict get $d axes]
    set cax [dict get $d caxis]
    set L {}
    set ind "        "
    lappend L "${ind}ff (\"IQ\",\"IQ_N\") \{" "${ind}    clocked_on : \"[dict get $d ff clocked_on]\";" \
        "${ind}    next_state : \"[dict get $d ff next_state]\";" "${ind}\}"
    set clk [dict get $d clock]
    set types {D data SCD scan_in SCE scan_enable}
    foreach pin [dict get $d inputs] {
        set c [dict get $d caps $pin]
        lappend L "${ind}pin (\"$pin\") \{" "${ind}    direction : input;"
        if {$pin eq $clk} { lappend L "${ind}    clock : true;" } elseif {[dict exists $types $pin]} {
            lappend L "${ind}    nextstate_type : [dict get $types $pin];"
        }
        lappend L "${ind}    capacitance : [fmt [dict get $c capacitance] $cu];" \
            "${ind}    rise_capacitance : [fmt [dict get $c rise] $cu];" \
            "${ind}    fall_capacitance : [fmt [dict get $c fall] $cu];" \
            "${ind}    max_transition : 1.5;" \
            "${ind}    related_power_pin : \"VPWR\";" "${ind}    related_ground_pin : \"VGND\";"
        lappend L "${ind}    internal_power () \{"
        foreach t {rise_power fall_power} e {rise fall} {
            lappend L "${ind}        $t (\"pwr_in_$short\") \{" \
                "${ind}            index_1 (\"[index $cax $tu]\");" \
                "${ind}            values (\"[index [dict get $d pin_power $pin $e] $eu]\");" "${ind}        \}"
        }
        lappend L "${ind}    \}"
        if {$pin eq $clk} {
            lappend L "${ind}    timing () \{" "${ind}        related_pin : \"$clk\";" \
                "${ind}        timing_type : min_pulse_width;"
            foreach t {rise_constraint fall_constraint} lv {high low} {
                lappend L "${ind}        $t (\"mpw_$short\") \{" "${ind}            index_1 (\"[index $cax $tu]\");" \
                    "${ind}            values (\"[index [dict get $d pulses $lv] $tu]\");" "${ind}        \}"
            }
            lappend L "${ind}    \}"
        } elseif {[dict exists $d constraints $pin]} {
            # (CI's sample may hold some data pins' constraints only.)
            foreach kind {setup hold} {
                lappend L "${ind}    timing () \{" "${ind}        related_pin : \"$clk\";" \
                    "${ind}        timing_type : ${kind}_rising;"
                foreach t {rise_constraint fall_constraint} e {rise fall} {
                    set rows [dict get $d constraints $pin $kind $e]
                    set rs [lmap row $rows { string cat \" [index $row $tu] \" }]
                    lappend L "${ind}        $t (\"con_$short\") \{" "${ind}            index_1 (\"[index $cax $tu]\");" \
                        "${ind}            index_2 (\"[index $cax $tu]\");" \
                        "${ind}            values ([join $rs ", \\\n${ind}                    "]);" "${ind}        \}"
                }
                lappend L "${ind}    \}"
            }
        }
        lappend L "${ind}\}"
    }
    set q [dict get $d q]
    lappend L "${ind}pin (\"$q\") \{" "${ind}    direction : output;" "${ind}    function : \"IQ\";" \
        "${ind}    max_capacitance : [fmt [dict get $d max_capacitance] $cu];" "${ind}    max_transition : 1.5;" \
        "${ind}    related_power_pin : \"VPWR\";" "${ind}    related_ground_pin : \"VGND\";" \
        "${ind}    timing () \{" "${ind}        related_pin : \"$clk\";" "${ind}        timing_type : rising_edge;" \
        "${ind}        timing_sense : non_unate;"
    foreach t {cell_rise cell_fall rise_transition fall_transition} e {rise fall rise fall} k {cell cell transition transition} {
        lappend L {*}[table_lines $t del_$short $ax [dict get $d clkq $e $k] $tu "${ind}        "]
    }
    lappend L "${ind}    \}" "${ind}    internal_power () \{" "${ind}        related_pin : \"$clk\";"
    foreach t {rise_power fall_power} e {rise fall} {
        lappend L {*}[table_lines $t pwr_$short $ax [dict get $d clkq $e power] $eu "${ind}        "]
    }
    lappend L "${ind}    \}" "${ind}\}"
    return $L
}

# char::ff_greatest VALUES: VALUES a list of {KEY VALUE SIDE}, one a side state; returns a
# dict KEY -> {VALUE SIDE}, the greatest value of each key (the slowest side state's
# constraint) with its side state; on equal values the first given stays.
proc ::stray_ledger::char::ff_greatest {values} {
    set out [dict create]
    foreach it $values {
        lassign $it key v side
        if {![dict exists $out $key] || $v > [lindex [dict get $out $key] 0]} { dict set out $key [list $v $side] }
    }
    return $out
}

# ff_sample: the subset of the grid that ff_cell_data runs in CI's sample (grid::cell's
# sample key: dict {slew IDX load IDX caxis IDX leakage {{PIN level ...} ...}}), or {} for
# the whole grid.
namespace eval ::stray_ledger::char { variable ff_sample {} }

# char::ff_axes CELL WHICH: the axes ff_cell_data runs: WHICH table, dict {slew load}
# (grid::table_axes), or caxis, the constraint axis; the sample's subset of each when
# ff_sample is set.
proc ::stray_ledger::char::ff_axes {cell which} {
    variable ff_sample
    if {$which eq "table"} {
        set ax [grid::table_axes $cell]
        if {![dict size $ff_sample]} { return $ax }
        return [dict create slew [lmap i [dict get $ff_sample slew] { lindex [dict get $ax slew] $i }] \
                    load [lmap i [dict get $ff_sample load] { lindex [dict get $ax load] $i }]]
    }
    set ax [constraint_axes $cell]
    if {![dict size $ff_sample]} { return $ax }
    return [lmap i [dict get $ff_sample caxis] { lindex $ax $i }]
}

# char::ff_leak_kept STATE QV: the leakage state STATE (inputs) with Q at QV runs: always
# for the whole grid; in the sample, only the states its leakage list names (each a dict
# of levels that the state must match, Q included).
proc ::stray_ledger::char::ff_leak_kept {st qv} {
    variable ff_sample
    if {![dict size $ff_sample]} { return 1 }
    foreach keep [dict get $ff_sample leakage] {
        set ok 1
        dict for {p v} $keep {
            set have [expr {$p eq "Q" ? $qv : [dict get $st $p]}]
            if {$have != $v} { set ok 0; break }
        }
        if {$ok} { return 1 }
    }
    return 0
}

# char::ff_slice D SPEC: the clocked cell data D (ff_cell_data, whole grid) cut to the
# sample's subset SPEC (grid::cell's sample): what ff_cell_data returns in the sample, so
# that write_liberty -sample 1 writes the committed side of CI's sample from the run that
# wrote the library.
proc ::stray_ledger::char::ff_slice {d spec} {
    set pick {{list idx} { lmap i $idx { lindex $list $i } }}
    set rows {{tab ri ci} { lmap i $ri { set r [lindex $tab $i]; lmap j $ci { lindex $r $j } } }}
    set ax [dict get $d axes]
    dict set d axes [dict create slew [apply $pick [dict get $ax slew] [dict get $spec slew]] \
        load [apply $pick [dict get $ax load] [dict get $spec load]]]
    dict set d caxis [apply $pick [dict get $d caxis] [dict get $spec caxis]]
    foreach e {rise fall} {
        foreach k {cell transition power} {
            dict set d clkq $e $k [apply $rows [dict get $d clkq $e $k] [dict get $spec slew] [dict get $spec load]]
        }
    }
    dict for {pin kinds} [dict get $d constraints] {
        if {[dict exists $spec constraint_pins] && $pin ni [dict get $spec constraint_pins]} {
            dict unset d constraints $pin
            continue
        }
        dict for {kind edges} $kinds {
            dict for {e tab} $edges {
                dict set d constraints $pin $kind $e [apply $rows $tab [dict get $spec caxis] [dict get $spec caxis]]
            }
        }
    }
    foreach lv {high low} { dict set d pulses $lv [apply $pick [dict get $d pulses $lv] [dict get $spec caxis]] }
    dict for {pin pw} [dict get $d pin_power] {
        foreach e {rise fall} { dict set d pin_power $pin $e [apply $pick [dict get $pw $e] [dict get $spec caxis]] }
    }
    set keep {}
    foreach l [dict get $d leakage] {
        set st [dict create]
        foreach lit [split [dict get $l when] &] {
            if {[string index $lit 0] eq "!"} { dict set st [string range $lit 1 end] 0 } else { dict set st $lit 1 }
        }
        set qv [dict get $st Q]
        dict unset st Q
        variable ff_sample
        set saved $ff_sample
        set ff_sample $spec
        set kept [ff_leak_kept $st $qv]
        set ff_sample $saved
        if {$kept} { lappend keep $l }
    }
    dict set d leakage $keep
    return $d
}
