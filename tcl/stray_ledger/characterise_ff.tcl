# ==========================================================================================
# characterise_ff.tcl  characterise's rising-edge flip-flops, sdfxtp_1 and dfxtp_1
# ==========================================================================================

namespace eval ::stray_ledger::char {
    # deck timeline
    variable ff_t_init     0.2e-9
    variable ff_init_width 0.6e-9
    variable ff_init_slew  50e-12
    variable ff_t_set      1.2e-9
    variable ff_t_meas     3.0e-9

    # bisection steps and CLK to Q push-out
    variable ff_steps   13
    variable ff_pushout 0.10

    # guard on the estimated chord shortfall
    variable ff_guard_factor 1.5

    # rail band, share of vdd
    variable ff_level 0.1
}

# ------------------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------------------

# bisections in step, one pool a step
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

# evaluation results, checked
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

# ------------------------------------------------------------------------------------------
# Clocked decks
# ------------------------------------------------------------------------------------------

# input PWL from its level and edges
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

# one characterise_constraint.sp deck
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
        # A leakage deck has no clock edge near its end, so qx, which crosses 50% at t_qx
        # whatever Q does, is the reference.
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

# figures of a clocked run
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

# clocked jobs in one pool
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

# ------------------------------------------------------------------------------------------
# CLK to Q inputs and timing
# ------------------------------------------------------------------------------------------

# CLK to Q deck inputs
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

    return [hold_low characterise $cell $inputs]
}

# other data pins low
proc ::stray_ledger::char::hold_low {cmd cell inputs} {
    foreach pin [dict get [spice::cell_pins $cmd $cell] inputs] {
        if {![dict exists $inputs $pin]} { dict set inputs $pin {0 {}} }
    }
    return $inputs
}

# measured edge's 50% crossing
proc ::stray_ledger::char::clkq_t_meas {cell clk_slew load} {
    variable ff_t_set
    variable ff_t_init
    set g [grid::cell $cell]
    set settle [expr {$ff_t_init + [dict get $g t_intrinsic_10ps] + 20.0 * [dict get $g r_drive] * $load}]
    return [expr {max($ff_t_set + 1e-9, $settle) + $clk_slew / 0.6 / 2.0}]
}

# Q read and window end
proc ::stray_ledger::char::ff_check_time {cell clk_slew load} {
    set g [grid::cell $cell]
    set ti [at_slew $cell t_intrinsic $clk_slew]
    return [expr {[clkq_t_meas $cell $clk_slew $load] + $clk_slew / 0.6 / 2.0 + $ti + 20.0 * [dict get $g r_drive] * $load}]
}

# clock with the initial pulse first
proc ::stray_ledger::char::ff_clk {edges} {
    variable ff_t_init
    variable ff_init_width
    variable ff_init_slew
    return [list 0 [concat [list [list $ff_t_init $ff_init_slew] \
        [list [expr {$ff_t_init + $ff_init_width}] $ff_init_slew]] $edges]]
}

# ------------------------------------------------------------------------------------------
# Next state
# ------------------------------------------------------------------------------------------

# next state by clocking states in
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

# next state at data levels
proc ::stray_ledger::char::ns_value {ns levels} {
    set k 0
    foreach p [dict get $ns pins] { set k [expr {2 * $k + [dict get $levels $p]}] }
    return [lindex [dict get $ns values] $k]
}

# ------------------------------------------------------------------------------------------
# Setup and hold
# ------------------------------------------------------------------------------------------

# constraint axis
proc ::stray_ledger::char::constraint_axes {cell} {
    return [grid::constraint_axis $cell]
}

# side states that sensitise a pin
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

# one setup or hold trial
proc ::stray_ledger::char::constraint_job {cmd cell ns kind pin edge side dslew cslew load x name} {
    variable ff_t_set
    variable ff_init_slew
    set clk [dict get [grid::cell $cell] clock]
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set after [expr {1 - $before}]
    # The measured CLK edge comes late enough that the data edge at its earliest, the setup
    # bracket's passing end or the hold bracket's failing end, starts after ff_t_set.
    set t_meas [expr {$ff_t_set + 1.1e-9 + ($dslew + $cslew) / 0.6 / 2.0 + $dslew / 0.6}]
    set inputs [dict create $clk [ff_clk [list [list $t_meas $cslew]]]]
    dict for {p v} $side { dict set inputs $p [list $v {}] }
    if {$kind eq "setup"} {
        # setup, data edge before CLK
        set q0 [ns_value $ns [dict merge $side [dict create $pin $before]]]
        set q1 [ns_value $ns [dict merge $side [dict create $pin $after]]]
        dict set inputs $pin [list $before [list [list [expr {$t_meas - $x}] $dslew]]]
    } else {
        # hold, data edge after CLK
        # The initial pulse clocks in the value after the edge, so that Q moves only when CLK
        # captures the one before it.
        set q0 [ns_value $ns [dict merge $side [dict create $pin $after]]]
        set q1 [ns_value $ns [dict merge $side [dict create $pin $before]]]
        dict set inputs $pin [list $after [list [list $ff_t_set $ff_init_slew] [list [expr {$t_meas + $x}] $dslew]]]
    }
    set j [clocked_job $cmd $cell $name $inputs $load [expr {$q1 ? "rise" : "fall"}] \
        [expr {$t_meas + $cslew / 0.6 / 2.0 + 1e-9}] 10e-12 "$kind $pin $edge at [when $side], offset $x s"]
    return [dict merge $j [dict create kind $kind q0 $q0 q1 $q1]]
}

# setup and hold bracket
proc ::stray_ledger::char::constraint_ends {dslew cslew} {
    set half [expr {($dslew + $cslew) / 0.6 / 2.0}]
    return [list [expr {1e-9 + $half}] [expr {-(0.5e-9 + $half)}]]
}

# setup and hold evaluation
proc ::stray_ledger::char::constraint_eval {cmd dir jobinfo ref points} {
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
        lappend out [dict merge $f [dict create ok [holds $f [dget $ref $id ""]]]]
    }
    return $out
}

# criterion of a trial
#
# Q starts at its rail, captures, and CLK to Q is at most 1 + ff_pushout times REF, the
# long margin's. With no REF, the trial is the long margin's own and capture decides.
proc ::stray_ledger::char::holds {f ref} {
    variable ff_pushout
    foreach k {started captured delay} {
        if {![dict exists $f $k]} { fail "characterise: a trial's figures lack $k: $f" }
    }
    if {![rc::finite [dict get $f delay]] || ($ref ne "" && ![rc::finite $ref])} {
        fail "characterise: a trial's CLK to Q '[dict get $f delay]' or its reference '$ref' is not a finite number"
    }
    set limit [expr {$ref eq "" ? 1e300 : (1 + $ff_pushout) * $ref}]
    return [expr {[dict get $f started] && [dict get $f captured] && [dict get $f delay] <= $limit}]
}

# evaluation call count
namespace eval ::stray_ledger::char { variable ff_calls 0 }

# setup and hold tables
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
    # reference delays at passing ends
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

    # criterion's tables and guarded tables
    set tables [dict create]
    set criterion [dict create]
    dict for {pin kinds} $out {
        dict for {kind edges} $kinds {
            dict for {edge cells} $edges {
                set rows {}
                for {set i 0} {$i < [llength $ax]} {incr i} {
                    set row {}
                    for {set j 0} {$j < [llength $ax]} {incr j} { lappend row [lindex [dict get $cells cell($i,$j)] 0] }
                    lappend rows $row
                }
                dict set criterion $pin $kind $edge $rows
                dict set tables $pin $kind $edge [constraint_guard $ax $ax $rows]
            }
        }
    }
    return [dict create tables $tables criterion $criterion]
}

# ------------------------------------------------------------------------------------------
# Interpolation guard
# ------------------------------------------------------------------------------------------

# greatest raise over every table
proc ::stray_ledger::char::guard_greatest {tables criterion} {
    set g 0.0
    dict for {pin kinds} $tables {
        dict for {kind edges} $kinds {
            dict for {edge rows} $edges {
                foreach row $rows crow [dict get $criterion $pin $kind $edge] {
                    foreach v $row c $crow { set g [expr {max($g, $v - $c)}] }
                }
            }
        }
    }
    return $g
}

# chord shortfall of each interval
#
# Where the values are concave, the straight line between two grid points lies below the
# curve by about |f''| h^2 / 8 at the interval's middle. |f''| is the greater magnitude of
# the second divided differences at the interval's two ends, whatever their sign: a curve
# that the grid reads convex at an interval's end can turn concave inside it, as sdfxtp_1's
# SCE setup and hold did in their last intervals. An interval with no interior end (an
# axis of 2 points) gets none.
proc ::stray_ledger::char::chord_shortfall {axis values} {
    variable ff_guard_factor
    set n [llength $axis]
    if {[llength $values] != $n} {
        fail "characterise: chord_shortfall has [llength $values] value(s) on an axis of $n point(s)"
    }
    foreach v [concat $axis $values] {
        if {![rc::finite $v]} { fail "characterise: chord_shortfall: '$v' is not a finite number" }
    }
    for {set i 1} {$i < $n - 1} {incr i} {
        set x0 [lindex $axis $i-1]
        set x1 [lindex $axis $i]
        set x2 [lindex $axis $i+1]
        set s0 [expr {([lindex $values $i] - [lindex $values $i-1]) / ($x1 - $x0)}]
        set s1 [expr {([lindex $values $i+1] - [lindex $values $i]) / ($x2 - $x1)}]
        set d2($i) [expr {2.0 * ($s1 - $s0) / ($x2 - $x0)}]
    }
    set out {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set bend 0.0
        foreach i [list $k [expr {$k + 1}]] {
            if {[info exists d2($i)]} { set bend [expr {max($bend, abs($d2($i)))}] }
        }
        set h [expr {[lindex $axis $k+1] - [lindex $axis $k]}]
        lappend out [expr {$ff_guard_factor * $bend * $h * $h / 8.0}]
    }
    return $out
}

# greatest shortfall of the intervals at each point
proc ::stray_ledger::char::point_shortfall {axis values} {
    set e [chord_shortfall $axis $values]
    set out {}
    for {set i 0} {$i < [llength $axis]} {incr i} {
        set g 0.0
        foreach k [list [expr {$i - 1}] $i] {
            if {$k >= 0 && $k < [llength $e]} { set g [expr {max($g, [lindex $e $k])}] }
        }
        lappend out $g
    }
    return $out
}

# constraint table raised by its guard
#
# A table read bilinearly is optimistic between its grid points, where it is concave, by the
# chord's shortfall along each axis. Each value is raised by the greatest shortfall along index_1 in
# its own and the neighbouring columns, plus the same along index_2 in its own and the
# neighbouring rows, so that each corner of a cell carries the shortfall of every edge of it.
proc ::stray_ledger::char::constraint_guard {axis1 axis2 rows} {
    set n1 [llength $axis1]
    set n2 [llength $axis2]
    if {[llength $rows] != $n1} { fail "characterise: a constraint table has [llength $rows] row(s) for $n1 index_1 point(s)" }
    foreach row $rows {
        if {[llength $row] != $n2} { fail "characterise: a constraint table's row has [llength $row] value(s) for $n2 index_2 point(s)" }
    }

    # along index_2, row by row
    for {set i 0} {$i < $n1} {incr i} {
        set g2($i) [point_shortfall $axis2 [lindex $rows $i]]
    }

    # along index_1, column by column
    for {set j 0} {$j < $n2} {incr j} {
        set g1($j) [point_shortfall $axis1 [lmap row $rows { lindex $row $j }]]
    }
    set out {}
    for {set i 0} {$i < $n1} {incr i} {
        set row {}
        for {set j 0} {$j < $n2} {incr j} {
            set a 0.0
            foreach jj [list [expr {$j - 1}] $j [expr {$j + 1}]] {
                if {$jj >= 0 && $jj < $n2} { set a [expr {max($a, [lindex $g1($jj) $i])}] }
            }
            set b 0.0
            foreach ii [list [expr {$i - 1}] $i [expr {$i + 1}]] {
                if {$ii >= 0 && $ii < $n1} { set b [expr {max($b, [lindex $g2($ii) $j])}] }
            }
            lappend row [expr {[lindex $rows $i $j] + $a + $b}]
        }
        lappend out $row
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# CLK to Q tables
# ------------------------------------------------------------------------------------------

# CLK to Q on the grid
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

# CLK to Q between grid points
proc ::stray_ledger::char::ff_clkq_between {cmd cell dir clkq} {
    set ax [ff_axes $cell table]
    set slews [dict get $ax slew]
    set loads [dict get $ax load]
    set g [grid::cell $cell]
    set jobs {}
    set wanted {}
    foreach pt [between_points $slews $loads] {
        lassign $pt si ci cs c
        set tmax [expr {max(log(4.0) * [dict get $g r_fast] * $c, [at_slew $cell edge $cs]) / 50.0}]
        foreach qdir {rise fall} {
            set name [format "between.clkq.%s.s%02d.c%02d" $qdir $si $ci]
            lappend jobs [clocked_job $cmd $cell $name [clkq_inputs $cell $qdir $cs $c] $c $qdir \
                [ff_check_time $cell $cs $c] $tmax "CLK to Q $qdir between grid points"]
            lappend wanted [list $qdir $si $ci $cs $c $name]
        }
    }
    set rs [clocked_runs $cmd $dir $jobs]
    set runs {}
    foreach w $wanted {
        lassign $w qdir si ci cs c name
        set f [dict get $rs $name]
        if {![dict get $f started] || ![dict get $f captured]} {
            fail "$cmd: $cell CLK to Q $qdir: Q did not start at its rail or did not reach the other\
                  (deck [dict get $f deck])"
        }
        set tables [dict create cell_$qdir [dict get $clkq $qdir cell] ${qdir}_transition [dict get $clkq $qdir transition]]
        set figures [dict create delay [dict get $f delay] transition [dict get $f slew]]
        lappend runs [list "$cell CLK to [dict get $g q]" $tables $qdir $cs $c $figures]
    }
    return [between_check $cmd $cell $runs $slews $loads]
}

# ------------------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------------------

# one pulse width trial
proc ::stray_ledger::char::ff_pulse_job {cmd cell ns state level cslew w name} {
    variable ff_t_set
    variable ff_t_init
    variable ff_init_width
    variable ff_init_slew
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set r [expr {$cslew / 0.6}]
    set ri [expr {$ff_init_slew / 0.6}]
    # capturing edge's 50% crossing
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
    # opposite value clocked in by D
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

# pulse corners
# A width below the ramp gives a triangle with the same 50% crossings, which does not
# reach the other rail.
proc ::stray_ledger::char::pulse_corners {t50 w ramp from to} {
    if {$w >= $ramp} {
        return [list [expr {$t50 - $ramp / 2}] $from [expr {$t50 + $ramp / 2}] $to \
            [expr {$t50 + $w - $ramp / 2}] $to [expr {$t50 + $w + $ramp / 2}] $from]
    }
    set peak [expr {($from + $to) / 2.0 + ($to - $from) / $ramp * $w / 2.0}]
    return [list [expr {$t50 - $ramp / 2}] $from [expr {$t50 + $w / 2}] $peak [expr {$t50 + $w + $ramp / 2}] $from]
}

# min_pulse_width, high and low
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

# pulse width evaluation
proc ::stray_ledger::char::pulse_eval {cmd cell dir info ref points} {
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
        lappend out [dict merge $f [dict create ok [holds $f [dget $ref [lindex $pt 0] ""]]]]
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------------------

# leakage of every state
# The supply current falls for microseconds after the inputs settle, as an inner node
# drifts, so each state is held 20 us. An operating point cannot stand in, since the inputs
# do not set the latches' state and .nodeset on Q did not choose it.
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

# ------------------------------------------------------------------------------------------
# Input energy
# ------------------------------------------------------------------------------------------

# input energy with Q held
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
                # cases: data state, CLK level, Q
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

# ------------------------------------------------------------------------------------------
# Cell data and Liberty
# ------------------------------------------------------------------------------------------

# every figure of a clocked cell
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
    # pin capacitances, others low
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
    # max_capacitance at the last point
    set worst [expr {max([lindex [dict get $clkq rise transition] end end], [lindex [dict get $clkq fall transition] end end])}]
    set ax [ff_axes $cell table]
    if {abs($worst / $max_slew - 1) > $max_slew_tol} {
        fail [format "%s: %s: at 1.5 ns and max_capacitance %.3f fF Q's slower slew is %.2f ps, not 1.5 ns\
            within 1%%: liberty/grid.tcl's max_capacitance does not fit the netlist; run liberty/ff_figures.tcl again" \
            $cmd $cell [expr {[lindex [dict get $ax load] end]*1e15}] [expr {$worst*1e12}]]
    }
    set between [expr {[dict size $ff_sample] ? {} : [ff_clkq_between $cmd $cell $dir $clkq]}]
    set con [ff_constraints $cmd $cell $ns $dir]
    set pulses [ff_pulses $cmd $cell $ns $dir]
    set pin_power [ff_pin_power $cmd $cell $ns $dir]
    set leakage [ff_leakage $cmd $cell $ns $dir]
    set tally [pool::tally]
    set stats [dict create runs [expr {[dict get $tally runs] - [dict get $pool_before runs]}] \
        core_seconds [expr {[dict get $tally seconds] - [dict get $pool_before seconds]}] \
        wall_seconds [expr {([clock milliseconds] - $t0) / 1000.0}] between $between \
        guard [guard_greatest [dict get $con tables] [dict get $con criterion]]]
    return [dict create cell $cell area [lef_area $cmd $cell] \
        ff [dict create clocked_on $clk next_state [dict get $ns function]] clock $clk q [dict get $g q] \
        data_pins [dict get $ns pins] inputs $inputs outputs [list [dict get $g q]] caps $caps clkq $clkq \
        constraints [dict get $con tables] criterion [dict get $con criterion] pulses $pulses pin_power $pin_power leakage $leakage axes $ax \
        caxis [ff_axes $cell caxis] max_capacitance [lindex [dict get $ax load] end] stats $stats]
}

# Liberty lines of a clocked cell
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
            # CI's sample may hold some data pins' constraints only.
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

# greatest over side states
# On equal values the first given stays.
proc ::stray_ledger::char::ff_greatest {values} {
    set out [dict create]
    foreach it $values {
        lassign $it key v side
        if {![dict exists $out $key] || $v > [lindex [dict get $out $key] 0]} { dict set out $key [list $v $side] }
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# CI's sample
# ------------------------------------------------------------------------------------------

# sample subset, empty for the whole grid
namespace eval ::stray_ledger::char { variable ff_sample {} }

# axes run, cut to the sample
proc ::stray_ledger::char::ff_axes {cell which} {
    variable ff_sample
    if {$which eq "table"} {
        return [sample_axes [grid::table_axes $cell] $ff_sample]
    }
    set ax [constraint_axes $cell]
    if {![dict size $ff_sample]} { return $ax }
    return [sample_pick $ax [dict get $ff_sample caxis] caxis]
}

# leakage state kept in the sample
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

# clocked cell data cut to the sample
#
# What ff_cell_data returns in the sample, so that write_liberty -sample 1 writes the
# committed side of CI's sample from the run that wrote the library.
proc ::stray_ledger::char::ff_slice {d spec} {
    whole_grid $d
    dict set d axes [sample_axes [dict get $d axes] $spec]
    dict set d caxis [sample_pick [dict get $d caxis] [dict get $spec caxis] caxis]
    foreach e {rise fall} {
        foreach k {cell transition power} {
            dict set d clkq $e $k [table_cut [dict get $d clkq $e $k] [dict get $spec slew] [dict get $spec load]]
        }
    }
    foreach key {constraints criterion} {
        dict for {pin kinds} [dict get $d $key] {
            if {[dict exists $spec constraint_pins] && $pin ni [dict get $spec constraint_pins]} {
                dict unset d $key $pin
                continue
            }
            dict for {kind edges} $kinds {
                dict for {e tab} $edges {
                    dict set d $key $pin $kind $e [table_cut $tab [dict get $spec caxis] [dict get $spec caxis]]
                }
            }
        }
    }
    foreach lv {high low} { dict set d pulses $lv [sample_pick [dict get $d pulses $lv] [dict get $spec caxis] caxis] }
    dict for {pin pw} [dict get $d pin_power] {
        foreach e {rise fall} { dict set d pin_power $pin $e [sample_pick [dict get $pw $e] [dict get $spec caxis] caxis] }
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
