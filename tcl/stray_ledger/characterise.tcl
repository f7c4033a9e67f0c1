# ==========================================================================================
# characterise.tcl  NLDM Liberty of kit cells from ngspice
# ==========================================================================================

namespace eval ::stray_ledger {
    namespace export characterise write_liberty
}

namespace eval ::stray_ledger::char {
    namespace path ::stray_ledger

    # side states apart at a probe
    variable split 0.05

    # steps per output edge, runs a point
    variable min_points_per_edge 20
    variable rerun_points_per_edge 50
    variable attempts 2

    # Operating-point tolerances of the leakage deck, tried in order: a run that falls
    # back to ngspice's transient operating point runs again with the next.
    variable leak_options {
        {reltol=1e-6 abstol=1e-18 vntol=1e-9 itl1=1000 gminsteps=100 srcsteps=100}
        {reltol=1e-5 abstol=1e-17 vntol=1e-9 itl1=1000}
        {reltol=1e-6 abstol=1e-16 vntol=1e-9 itl1=1000}
    }

    # settle band, share of vdd
    variable settle_fraction 0.01

    # max_capacitance slew and tolerance
    variable max_slew 1.5e-9
    variable max_slew_tol 0.01

    # Liberty's units in SI. Internal energy is in capacitive_load_unit times voltage_unit
    # squared, pJ.
    variable unit {time 1e-9 cap 1e-12 leak 1e-9 energy 1e-12}
}

# ------------------------------------------------------------------------------------------
# Truth table and function
# ------------------------------------------------------------------------------------------

# input states in binary order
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

# truth table by switch-level evaluation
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

# Liberty's when of one state
proc ::stray_ledger::char::when {levels} {
    set lits {}
    dict for {p v} $levels { lappend lits [expr {$v ? $p : "!$p"}] }
    return [join $lits &]
}

# prime implicants as value and mask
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

# implicant holds minterm
proc ::stray_ledger::char::covers {imp m} {
    lassign $imp v mask
    return [expr {($m & ~$mask) == ($v & ~$mask)}]
}

# essential primes, then the widest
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

# cover as Liberty's sum of products
proc ::stray_ledger::char::sop {inputs cover} {
    set n [llength $inputs]
    set terms {}
    set lits 0

    # terms by first literal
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

# Liberty's function of one output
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

# ------------------------------------------------------------------------------------------
# Arcs and when strings
# ------------------------------------------------------------------------------------------

# arcs and their side states
#
# A non-unate pin (mux2i_2's S) gives two arcs, one of each sense, so that each edge of
# the pin has both output edges.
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

# states a when allows
#
# Only !, &, |, parentheses, 0 and 1 are read, and Liberty's ', ^, + and * fail.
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

# recursive descent of a when
#
# when_or reads a sum with OP | and each of its products by calling itself with OP &.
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

# when of several side states
proc ::stray_ledger::char::when_text {ws} {
    if {[llength $ws] == 1} { return [lindex $ws 0] }
    return [join [lmap x $ws { string cat ( $x ) }] { | }]
}

# when against the simulated states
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

# ------------------------------------------------------------------------------------------
# Side-state probes
# ------------------------------------------------------------------------------------------

# grid corners and centre
proc ::stray_ledger::char::probe_points {slews loads} {
    set ns [expr {[llength $slews] - 1}]
    set nl [expr {[llength $loads] - 1}]
    return [list [list 0 0] [list 0 $nl] [list $ns 0] [list $ns $nl] \
                 [list [expr {[llength $slews] / 2}] [expr {[llength $loads] / 2}]]]
}

# side states into timing groups
#
# Each state, slowest first, joins the first group whose every member is within $split
# of it. A state's slowness is the sum, over probes and edges, of its delay divided by
# the greatest delay at that probe and edge.
proc ::stray_ledger::char::group_states {probes} {
    variable split
    if {![llength $probes]} { fail "characterise: no side state to group" }
    set np [llength [lindex $probes 0 1]]
    foreach it $probes {
        if {[llength [lindex $it 1]] != $np} {
            fail "characterise: side state [lindex $it 0] has [llength [lindex $it 1]] probe(s), not $np"
        }
    }

    # greatest delay per probe and edge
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

    # slowest first, ties in given order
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

# within split at every probe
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

# ------------------------------------------------------------------------------------------
# Delay decks
# ------------------------------------------------------------------------------------------

# deck timing of one point
proc ::stray_ledger::char::point_timing {cell slew load {tmax ""}} {
    variable rerun_points_per_edge
    set tm [playback_timing $cell $slew $load 0.0 "" "" characterise [at_slew $cell t_intrinsic $slew]]
    if {$tmax eq ""} {
        set tmax [expr {max([dict get $tm edge], [at_slew $cell edge $slew]) / $rerun_points_per_edge}]
    }
    set tmax [spice::num $tmax]
    dict set tm tmax $tmax
    dict set tm fine $tmax

    # Both copies' edges start at t_edge1, so the run ends one window after it.
    dict set tm tstop [spice::num [expr {[dict get $tm t_edge1] + [dict get $tm window]}]]
    dict set tm t_end [spice::num [expr {[dict get $tm tstop] - 2 * $tmax}]]
    return $tm
}

# grid figure at an input slew
#
# grid::geometric may give the axis end as 1.5000000000000002e-9, so a slew within a
# relative 1e-9 of an end counts as that end. A slew further out fails.
proc ::stray_ledger::char::at_slew {cell key slew} {
    set g [grid::cell $cell]
    foreach end {10ps 1500ps} {
        if {![dict exists $g ${key}_$end]} {
            fail "characterise: $cell has no ${key}_$end in liberty/grid.tcl"
        }
        set figure($end) [dict get $g ${key}_$end]
        if {![rc::finite $figure($end)]} {
            fail "characterise: $cell's ${key}_$end in liberty/grid.tcl is '$figure($end)',\
                  not a finite number"
        }
    }
    if {![rc::finite $slew]} {
        fail "characterise: $cell $key at input slew '$slew' s: not a finite number"
    }

    set first 10e-12
    set last  1.5e-9
    if {$slew < $first * (1.0 - 1e-9) || $slew > $last * (1.0 + 1e-9)} {
        fail [format "characterise: %s %s at input slew %.12g ps: outside the axis of liberty/grid.tcl,\
            10 ps to 1500 ps" $cell $key [expr {$slew * 1e12}]]
    }
    set f [expr {($slew - $first) / ($last - $first)}]
    if {$f <= 0.0} { return [expr {double($figure(10ps))}] }
    if {$f >= 1.0} { return [expr {double($figure(1500ps))}] }
    return [expr {$figure(10ps) + $f * ($figure(1500ps) - $figure(10ps))}]
}

# PWL of one input ramp
#
# The ramp is written as collinear segments so that ngspice puts a time point on each
# corner.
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

# delay deck of one point
#
# The .tran print step is tmax / 10. At tmax, mux2i_2's A0 deck (A1 high, S low) at
# 10 ps and 0.5 fF stopped at the input's first corner with 'timestep too small', and
# at tmax / 10 its delays agree within 0.002 ps with a run whose edges start at 1 ns
# (run 2026-12-20).
proc ::stray_ledger::char::delay_job {cmd cell arc side si ci slew load {tmax ""} {name ""}} {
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
    if {$name eq ""} { set name [format "%s.%s%s.s%02d.c%02d" $pin $out [spice::side_suffix $side] $si $ci] }
    return [dict create name $name deck [spice::fill decks/characterise_delay.sp $params] \
        expect $expect timing $tm]
}

# figures of one delay run
proc ::stray_ledger::char::delay_result {cmd cell arc r tm load vdd deck} {
    variable settle_fraction
    set pos [expr {[dict get $arc sense] eq "positive_unate"}]
    set out [dict create]
    set window [expr {[dict get $tm t_end] - [dict get $tm t_edge1]}]
    set fastest ""
    foreach e {e1 e2} {
        # e1 is the rising input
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

# ------------------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------------------

# leakage deck of one state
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

# operating point converged
#
# ngspice's transient operating point, its last resort, gave leakages off by orders of
# magnitude and even of the wrong sign, so a log that shows it is not converged.
proc ::stray_ledger::char::leak_converged {cmd cell w folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} { fail "$cmd: $cell leakage at $w: no run.log in $folder" }
    set text [read_text $log]
    if {[string match -nocase "*transient op started*" $text] || [string match -nocase "*source stepping failed*" $text]} {
        return 0
    }
    return 1
}

# leakage of every state, with reruns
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

# ------------------------------------------------------------------------------------------
# One cell
# ------------------------------------------------------------------------------------------

# pool run with required measures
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

# every figure of one cell
proc ::stray_ledger::char::cell_data {cmd cell {sample 0}} {
    variable max_slew
    variable max_slew_tol
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set ax [sample_axes [grid::table_axes $cell] [sample_spec $cell $sample]]
    set slews [dict get $ax slew]
    set loads [dict get $ax load]
    set truth [truth $cmd $cell]
    set inputs [dict get $truth inputs]
    set arcs [arcs $cmd $cell $truth]
    set dir [out_dir characterise $cell]
    set t0 [clock milliseconds]
    set pool_before [pool::tally]

    # probes of multi-state arcs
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

    # each arc's side-state groups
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

    # when against simulated states
    foreach arc $plan { check_when $cell $arc }

    # grid runs, probes kept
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

    # pin capacitance and leakage, same pool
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

    # tables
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

    # tables between grid points
    if {![dict size [sample_spec $cell $sample]]} {
        lassign [between_runs $cmd $cell $dir $plan $slews $loads $vdd] wanted figures
        set runs {}
        foreach w $wanted {
            lassign $w arc edge si ci slew load name
            lassign [arc_tables $cmd $cell $arc $arcs_out] what tables
            lappend runs [list $what $tables $edge $slew $load [dict get $figures $name $edge]]
        }
        set between [between_check $cmd $cell $runs $slews $loads]
    } else {
        set between {}
    }

    # max_capacitance check
    #
    # The last point is a probe point, so every side state of an arc with several has run
    # there.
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

    # pins and leakage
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
        wall_seconds [expr {([clock milliseconds] - $t0) / 1000.0}] between $between]
    return [dict create cell $cell area [lef_area $cmd $cell] function $functions inputs $inputs \
        outputs [dict get $truth outputs] caps $caps arcs $arcs_out leakage $leak \
        axes $ax max_capacitance $cmax stats $stats]
}

# delay points, rerun where coarse
#
# OTHERS run in the first pool and return their measurements as they are.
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
            lassign [dict get $jobinfo $name] arc side si ci - slew load
            if {$slew eq ""} { set slew [lindex $slews $si] }
            if {$load eq ""} { set load [lindex $loads $ci] }
            set tm [dict get $j timing]
            set f [delay_result $cmd $cell $arc [dict get $r $name] $tm $load $vdd \
                [file join $dir $name deck.sp]]
            set fast [dict get $f fastest]
            if {[dict get $tm tmax] > $fast / $min_points_per_edge} {
                if {$run >= $attempts} {
                    fail [format "%s: %s point %s: the output's fastest 20-80%% edge is %.4g ps and the\
                        time step %.4g ps after %d runs (deck %s)" $cmd $cell $name [expr {$fast*1e12}] \
                        [expr {[dict get $tm tmax]*1e12}] $run [file join $dir $name deck.sp]]
                }
                lappend again [delay_job $cmd $cell $arc $side $si $ci $slew $load \
                    [expr {$fast / $rerun_points_per_edge}] $name]
                continue
            }
            dict set out $name $f
        }
        set todo $again
    }
    return $out
}

# cell area from the kit's LEF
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

# ------------------------------------------------------------------------------------------
# Tables between grid points
# ------------------------------------------------------------------------------------------

namespace eval ::stray_ledger::char {
    # slew intervals checked, from the last
    variable between_intervals 2

    # bound, share of max(|ngspice|, floor)
    variable between_bound 0.05
    variable between_floor 40e-12
}

# points between grid points
#
# The middle of every load interval in each of the last slew intervals, where a table bends
# hardest at light loads. Returns {slew_index load_index slew load}, the indices of each
# interval's lower end.
proc ::stray_ledger::char::between_points {slews loads} {
    variable between_intervals
    set ns [llength $slews]
    if {$ns < $between_intervals + 1 || [llength $loads] < 2} {
        fail "characterise: a grid of [llength $slews] slew(s) and [llength $loads] load(s) has no\
              $between_intervals last slew intervals to check between its points"
    }
    set out {}
    for {set si [expr {$ns - 1 - $between_intervals}]} {$si < $ns - 1} {incr si} {
        for {set ci 0} {$ci < [llength $loads] - 1} {incr ci} {
            lappend out [list $si $ci [expr {([lindex $slews $si] + [lindex $slews $si+1]) / 2.0}] \
                [expr {([lindex $loads $ci] + [lindex $loads $ci+1]) / 2.0}]]
        }
    }
    return $out
}

# bilinear value of a table
#
# liberty::lookup, as OpenSTA reads a table, on the axes and rows in seconds and farads.
proc ::stray_ledger::char::bilinear {axis1 axis2 rows x1 x2} {
    set table [dict create variable_1 input_net_transition variable_2 total_output_net_capacitance \
        index_1 $axis1 index_2 $axis2 values $rows]
    return [liberty::lookup $table $x1 $x2 -cell "a table between grid points" -pin "" -what "its bilinear value"]
}

# error in % of max(|ngspice|, floor)
proc ::stray_ledger::char::between_error {table ngspice} {
    variable between_floor
    foreach v [list $table $ngspice] {
        if {![rc::finite $v]} { fail "characterise: between_error: '$v' is not a finite number" }
    }
    return [expr {100.0 * ($table - $ngspice) / max(abs($ngspice), $between_floor)}]
}

# delay runs between grid points
#
# Each edge is run in the side state its tables were taken from. Returns the wanted runs,
# {arc edge slew_index load_index slew load name}, and the figures by name.
proc ::stray_ledger::char::between_runs {cmd cell dir plan slews loads vdd} {
    set jobs {}
    set jobinfo [dict create]
    set wanted {}
    foreach arc $plan {
        foreach edge {rise fall} {
            set side [dict get $arc $edge]
            foreach pt [between_points $slews $loads] {
                lassign $pt si ci slew load
                set name [format "between.%s.%s%s.s%02d.c%02d" [dict get $arc pin] [dict get $arc out] \
                    [spice::side_suffix $side] $si $ci]
                lappend wanted [list $arc $edge $si $ci $slew $load $name]
                if {[dict exists $jobinfo $name]} { continue }
                set j [delay_job $cmd $cell $arc $side $si $ci $slew $load "" $name]
                lappend jobs $j
                dict set jobinfo $name [list $arc $side $si $ci $j $slew $load]
            }
        }
    }
    return [list $wanted [points $cmd $cell $dir $jobs $jobinfo $loads $slews $vdd]]
}

# tables against the runs between grid points
#
# Each run is {what tables edge slew load figures}, with the arc's tables by Liberty's
# names. A miss fails, naming the table, the point and the interval it lies in. Returns
# the count of values checked and the greatest error, {count N worst PCT at TEXT}.
proc ::stray_ledger::char::between_check {cmd cell runs slews loads} {
    variable between_bound
    set misses {}
    set count 0
    set worst 0.0
    set at ""
    foreach run $runs {
        lassign $run what tables edge slew load f
        set si [lindex [liberty::locate $slews $slew $cell "" "a point between grid points" input_net_transition] 0]
        set ci [lindex [liberty::locate $loads $load $cell "" "a point between grid points" total_output_net_capacitance] 0]
        foreach {table key} [list cell_$edge delay ${edge}_transition transition] {
            set v [bilinear $slews $loads [dict get $tables $table] $slew $load]
            set err [between_error $v [dict get $f $key]]
            set text [format "%s %s at %.4g ps and %.4g fF, between slews %.4g and %.4g ps and loads %.4g\
                and %.4g fF: the table's bilinear value %.3f ps against ngspice's %.3f ps, %+.2f%% of\
                max(|ngspice|, 40 ps)" $what $table [expr {$slew * 1e12}] [expr {$load * 1e15}] \
                [expr {[lindex $slews $si] * 1e12}] [expr {[lindex $slews $si+1] * 1e12}] \
                [expr {[lindex $loads $ci] * 1e15}] [expr {[lindex $loads $ci+1] * 1e15}] \
                [expr {$v * 1e12}] [expr {[dict get $f $key] * 1e12}] $err]
            incr count
            if {abs($err) > abs($worst)} { set worst $err; set at $text }
            if {abs($err) > 100.0 * $between_bound} { lappend misses $text }
        }
    }
    if {[llength $misses]} {
        fail "$cmd: $cell: [llength $misses] table value(s) between grid points miss\
              [format %g [expr {100.0 * $between_bound}]]% or 2 ps of ngspice; the grid needs points\
              there:\n  [join $misses "\n  "]"
    }
    return [dict create count $count worst $worst at $at]
}

# an arc's written tables
proc ::stray_ledger::char::arc_tables {cmd cell arc arcs_out} {
    foreach a $arcs_out {
        if {[dict get $a pin] eq [dict get $arc pin] && [dict get $a out] eq [dict get $arc out] &&
            [dict get $a sense] eq [dict get $arc sense] && [dict get $a when] eq [dict get $arc when]} {
            set w [when_text [dict get $a when]]
            return [list "$cell [dict get $a pin] to [dict get $a out][expr {$w eq "" ? "" : " when $w"}]" \
                [dict get $a tables]]
        }
    }
    fail "$cmd: $cell [dict get $arc pin] to [dict get $arc out]: no written arc for a run between grid points"
}

# ------------------------------------------------------------------------------------------
# CI's sample
# ------------------------------------------------------------------------------------------

# sample subset of a cell
#
# A cell whose grid entry has no sample key runs its whole grid in CI's sample too.
proc ::stray_ledger::char::sample_spec {cell sample} {
    set g [grid::cell $cell]
    if {!$sample || ![dict exists $g sample]} { return {} }
    return [dict get $g sample]
}

# values at the sample's indices
proc ::stray_ledger::char::sample_pick {values indices what} {
    set picked {}
    foreach i $indices {
        if {![string is integer -strict $i] || $i < 0 || $i >= [llength $values]} {
            fail "characterise: the sample's $what index '$i' is outside the grid's [llength $values] points"
        }
        lappend picked [lindex $values $i]
    }
    return $picked
}

# axes cut to the sample's indices
#
# Each axis keeps its first, centre and last points, so that the side states' probes
# (probe_points) and the max_capacitance check fall on the same points as in the library.
proc ::stray_ledger::char::sample_axes {axes spec} {
    if {![dict size $spec]} { return $axes }
    set out [dict create]
    foreach axis {slew load} {
        set values [dict get $axes $axis]
        set indices [dict get $spec $axis]
        set picked [sample_pick $values $indices $axis]
        set last [expr {[llength $values] - 1}]
        foreach i [list 0 [expr {[llength $values] / 2}] $last] {
            if {$i ni $indices} {
                fail "characterise: the sample's $axis indices {$indices} lack $i; a sample keeps the first, centre and last"
            }
        }
        dict set out $axis $picked
    }
    return $out
}

# a cell's data from its whole grid
proc ::stray_ledger::char::whole_grid {d} {
    if {[dict exists $d sampled] && [dict get $d sampled]} {
        fail "write_liberty: [dict get $d cell] was characterised on its sample already; -sample 1 cuts a whole grid"
    }
}

# table rows and columns at indices
proc ::stray_ledger::char::table_cut {table rows columns} {
    return [lmap i $rows { set row [lindex $table $i]; lmap j $columns { lindex $row $j } }]
}

# combinational cell data cut to the sample
#
# What cell_data returns in the sample, so that write_liberty -sample 1 writes the
# committed side of CI's sample from the run that wrote the library.
proc ::stray_ledger::char::table_slice {d spec} {
    whole_grid $d
    dict set d axes [sample_axes [dict get $d axes] $spec]
    set arcs {}
    foreach arc [dict get $d arcs] {
        dict for {name rows} [dict get $arc tables] {
            dict set arc tables $name [table_cut $rows [dict get $spec slew] [dict get $spec load]]
        }
        lappend arcs $arc
    }
    dict set d arcs $arcs
    return $d
}

# ------------------------------------------------------------------------------------------
# characterise
# ------------------------------------------------------------------------------------------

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
        # Every cell is looked up before the first run, so a cell that no netlist or
        # grid holds fails at once.
        spice::subckt $cmd $cell
        grid::cell $cell
    }
    foreach cell $cells {
        if {[dict exists [grid::cell $cell] clock]} {
            set d [char::ff_cell_data $cmd $cell [dict get $o sample]]
        } else {
            set d [char::cell_data $cmd $cell [dict get $o sample]]
        }
        dict set d sampled [expr {[dict size [char::sample_spec $cell [dict get $o sample]]] > 0}]
        dict set ::stray_ledger::S characterise $cell [dict merge $d [dict create stamp [stamp]]]
        lappend data $d
        dict set stats $cell [dict get $d stats]
        puts stderr [format "characterise: %s: %d runs, %.2f core-minutes, %.1f s wall clock" $cell \
            [dict get $d stats runs] [expr {[dict get $d stats core_seconds] / 60.0}] [dict get $d stats wall_seconds]]
        if {[dict size [dict get $d stats between]]} {
            puts stderr [format "characterise: %s: %d table values between grid points, the greatest error %+.2f%%: %s" \
                $cell [dict get $d stats between count] [dict get $d stats between worst] [dict get $d stats between at]]
        }
        if {[dict exists $d stats guard]} {
            puts stderr [format "characterise: %s: the greatest guard on a setup or hold value is %.3f ps" \
                $cell [expr {[dict get $d stats guard] * 1e12}]]
        }
    }
    write_atomic [dict get $o out] [char::liberty $kit $data [dict get $o label] [file tail [dict get $o out]]]
    return $stats
}

# ------------------------------------------------------------------------------------------
# Liberty writer
# ------------------------------------------------------------------------------------------

# number as the file writes it
proc ::stray_ledger::char::fmt {x scale} {
    set v [format %.6g [expr {double($x) / $scale}]]
    if {$v eq "-0"} { set v 0 }
    return $v
}

# Liberty index string
proc ::stray_ledger::char::index {list scale} {
    return [join [lmap v $list { fmt $v $scale }] {, }]
}

# lines of one table group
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

# Liberty text of the cells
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
            # clocked cell's templates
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

# ------------------------------------------------------------------------------------------
# write_liberty
# ------------------------------------------------------------------------------------------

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
        set spec [char::sample_spec $cell [dict get $o sample]]
        if {[dict size $spec] && [dict exists $d ff]} {
            set d [char::ff_slice $d $spec]
        } elseif {[dict size $spec]} {
            set d [char::table_slice $d $spec]
        }
        lappend data $d
    }
    if {![llength $data]} { fail "$cmd: -cells names no cell" }
    write_atomic [dict get $o out] [char::liberty $kit $data [dict get $o label] [file tail [dict get $o out]]]
    return [dict get $o out]
}
