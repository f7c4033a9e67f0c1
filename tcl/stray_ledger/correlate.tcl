# ==========================================================================================
# correlate.tcl  the proofs against ngspice and OpenSTA
# ==========================================================================================

# ------------------------------------------------------------------------------------------
# Floors and deck settings
# ------------------------------------------------------------------------------------------

namespace eval ::stray_ledger {
    variable floor_ps 40.0    ;# the specification's max(ngspice, 40 ps)
    variable slew_floor_ps 30.0  ;# max(ngspice, 30 ps) of a slew at the driver pin

    # pi playback deck
    variable window_tau 20
    variable t_edge1 100e-12
    variable ramp_segments 50
    variable pi_points_first 50
    variable pi_points_accept 20
    variable pi_points_rerun 50
    variable pi_span_margin 1.25
    variable pwl_corners 100000
    variable pi_attempts 2

    # step deck
    variable step_points_first 200
    variable step_points_accept 100
    variable step_points_rerun 200
    variable step_lead 100
    variable step_attempts 2
}

# ------------------------------------------------------------------------------------------
# Errors, picks and gates
# ------------------------------------------------------------------------------------------

# relative error in %, no floor
proc ::stray_ledger::rel_error {model ref} {
    if {![rc::finite $ref] || ![rc::finite $model] || $ref == 0} {
        fail "rel_error: the reference is '$ref' and the model '$model'; a relative error needs a\
              finite model and a reference that is a finite number other than 0"
    }
    return [expr {100.0 * abs($model - $ref) / abs($ref)}]
}

# point error in %
#
# The floor of 40 ps is the specification's "5% or 2 ps", since 2 ps is 5% of 40 ps.
proc ::stray_ledger::point_error {model ref} {
    variable floor_ps
    finite_figures point_error $model $ref
    set den [expr {max(abs($ref), $floor_ps * 1e-12)}]
    return [expr {100.0 * abs($model - $ref) / $den}]
}

# slew error at the driver pin in %
#
# The floor of 30 ps is the specification's "10% or 3 ps" (sky130_drive.limits.toml).
proc ::stray_ledger::slew_error {model ref} {
    variable slew_floor_ps
    finite_figures slew_error $model $ref
    set den [expr {max(abs($ref), $slew_floor_ps * 1e-12)}]
    return [expr {100.0 * abs($model - $ref) / $den}]
}

# model and reference finite numbers
proc ::stray_ledger::finite_figures {who model ref} {
    foreach v [list $model $ref] {
        if {![rc::finite $v]} { fail "$who: '$v' is not a finite number (model '$model', reference '$ref')" }
    }
}

# every value a finite number
proc ::stray_ledger::finite_items {who items} {
    foreach item $items {
        if {[llength $item] < 2} { fail "$who: row '$item' is not {key value ...}" }
        lassign $item key value
        if {![rc::finite $value]} { fail "$who: row $key has the value '$value', not a finite number" }
    }
}

# greatest of a list
proc ::stray_ledger::greatest {items} {
    if {![llength $items]} { fail "greatest: no values to pick from" }
    finite_items greatest $items
    set best [lindex $items 0]
    foreach it [lrange $items 1 end] {
        if {[lindex $it 1] > [lindex $best 1]} { set best $it }
    }
    return $best
}

# bench gate of one figure
#
# ITEMS are {key value} with keys STRUCTURE/..., and LEFT the keys that signoff/pending
# leaves out. A left-out item that meets BOUND, or that a structure of this run lacks,
# fails, since it must leave the list.
proc ::stray_ledger::left_out_gate {figure items bound left structures {sense max}} {
    if {$sense ni {max min}} { fail "left_out_gate: sense '$sense' is not max or min" }
    finite_items "$figure gate" $items
    if {![rc::finite $bound]} { fail "$figure gate: bound '$bound' is not a finite number" }
    set fmt [expr {$sense eq "max" ? "%.3f" : "%.4f"}]
    set out {}
    set seen {}
    foreach it $items {
        lassign $it key v
        set misses [expr {$sense eq "max" ? $v > $bound : $v < $bound}]
        if {$key in $left} {
            lappend seen $key
            if {!$misses} {
                fail [format "%s %s is left out (signoff/pending) but meets its bound: $fmt against %s" $figure $key $v $bound]
            }
            puts [format "left out (signoff/pending): %s %s: $fmt" $figure $key $v]
            continue
        }
        if {$misses} {
            puts [format "%s its bound %s: %s %s: $fmt" [expr {$sense eq "max" ? "over" : "under"}] $bound $figure $key $v]
        }
        lappend out $it
    }
    foreach key $left {
        # left-out items this run lacks
        if {$key ni $seen && [lindex [split $key /] 0] in $structures} {
            fail "$figure $key is left out (signoff/pending) but this run has no such figure"
        }
    }
    if {![llength $out]} { fail "$figure gate: every row is left out (signoff/pending), so nothing is gated" }
    return [expr {$sense eq "max" ? [greatest $out] : [least $out]}]
}

# left_out_gate with sense min
proc ::stray_ledger::left_out_gate_min {figure items bound left structures} {
    return [left_out_gate $figure $items $bound $left $structures min]
}

# least of a list
proc ::stray_ledger::least {items} {
    if {![llength $items]} { fail "least: no values to pick from" }
    finite_items least $items
    set best [lindex $items 0]
    foreach it [lrange $items 1 end] {
        if {[lindex $it 1] < [lindex $best 1]} { set best $it }
    }
    return $best
}

# ------------------------------------------------------------------------------------------
# Deck netlists
# ------------------------------------------------------------------------------------------

# instance line of a kit cell
proc ::stray_ledger::cell_line {inst cell pinmap} {
    set nodes {}
    foreach p [spice::cell_ports $cell] {
        if {[dict exists $pinmap $p]} {
            lappend nodes [dict get $pinmap $p]
        } elseif {$p in {VGND VNB}} {
            lappend nodes 0
        } elseif {$p in {VPWR VPB}} {
            lappend nodes vpwr
        } else {
            fail "correlate: port $p of $cell has no node"
        }
    }
    return "x$inst $nodes $cell"
}

# receiver's side input levels
#
# sdfxtp_1's D switches no output combinationally, so it takes the clock low and scan off.
proc ::stray_ledger::receiver_side {cell pin} {
    set fixed {
        sky130_fd_sc_hd__sdfxtp_1 {D {CLK 0 SCD 0 SCE 0}}
    }
    if {[dict exists $fixed $cell $pin]} { return [dict get $fixed $cell $pin] }
    return [dict get [spice::default_side -cell $cell -pin $pin] side]
}

# side levels as deck nodes
proc ::stray_ledger::receiver_sides {cell pin} {
    set out {}
    dict for {p level} [receiver_side $cell $pin] {
        lappend out $p [expr {$level ? "vpwr" : 0}]
    }
    return $out
}

# annotated driver of a net
proc ::stray_ledger::net_driver {net dcell} {
    variable S
    if {$dcell ne ""} { return $dcell }
    foreach t [dict get $S structure terminals] {
        if {[dict get $t net] eq $net && [dict get $t role] eq "driver"} { return [dict get $t cell] }
    }
    fail "correlate: net $net has no driver in the structure's annotation; give -driver"
}

# receivers' instance lines
proc ::stray_ledger::receiver_lines {loads map} {
    set out {}
    set k 0
    dict for {n ld} $loads {
        incr k
        set pm [dict merge [receiver_sides [dict get $ld cell] [dict get $ld pin]] \
                    [dict create [dict get $ld pin] [dict get $map $n]]]
        foreach o [spice::cell_outputs [dict get $ld cell]] { dict set pm $o rcv${k}_[string tolower $o] }
        lappend out [cell_line rcv$k [dict get $ld cell] $pm]
    }
    return $out
}

# network lines and node map
#
# Couplings are grounded at their far ends, as quiet aggressors.
proc ::stray_ledger::network_lines {g loadcap} {
    set map [dict create [dict get $g root] root]
    set k 0
    foreach n [lsort -dictionary [dict keys [dict get $g caps]]] {
        if {![dict exists $map $n]} { dict set map $n n[incr k] }
    }
    set g0 $g
    set loads [dict get $g0 loads]
    # An empty LOADCAP means the receivers' netlists stand at the loads. A partial one is
    # refused: a load it leaves out would silently take 0 F.
    set missing [lmap n [dict keys $loads] { expr {[dict exists $loadcap $n] ? [continue] : $n} }]
    if {[dict size $loadcap] && [llength $missing]} {
        fail "network_lines: net [dict get $g net]: no load capacitance for [join $missing {, }]"
    }
    dict for {n ld} $loads { dict set loads $n cpin [expr {[dict size $loadcap] ? [dict get $loadcap $n] : 0.0}] }
    dict set g0 loads $loads
    set lines {}
    set i 0
    foreach r [dict get $g res] {
        lassign $r a b ohm
        lappend lines "r[incr i] [dict get $map $a] [dict get $map $b] $ohm"
    }
    set i 0
    dict for {n c} [rc::node_caps $g0] {
        if {$c != 0} { lappend lines "c[incr i] [dict get $map $n] 0 $c" }
    }
    return [list $lines $map]
}

# ------------------------------------------------------------------------------------------
# correlate
# ------------------------------------------------------------------------------------------

proc ::stray_ledger::correlate {args} {
    variable S
    variable root
    set o [parse_options correlate $args {-net required -points unseen -proof all -driver ""}]
    set net [dict get $o net]
    set proof [dict get $o proof]
    if {$proof ni {all pi elmore drive path sta}} { fail "correlate: -proof '$proof' is not one of all, pi, elmore, drive, path, sta" }
    set kit [need correlate kit]
    need correlate reduce
    if {![dict exists $S reduce $net]} { fail "correlate: net '$net' is not reduced; run reduce_net -net $net first" }
    set red [dict get $S reduce $net]
    check_stamp correlate "reduction of $net" $red
    set g [dict get $red graph]

    # driver and points
    # Proof 2 has no driver, so a net without one still runs it. The unseen points pass as
    # "", so that the proofs name them so.
    set spec [dict get $o points]
    if {$spec ne "unseen" && $proof in {all path sta}} {
        fail "correlate: -proof $proof runs at the unseen points; -points '$spec' is for the proofs pi and drive"
    }
    set dcell ""
    set points ""
    if {$proof ne "elmore"} {
        set dcell [net_driver $net [dict get $o driver]]
        set points [correlate_points $net $g $dcell $spec]
        if {$spec eq "unseen"} { set points "" }
    }

    set result [dict create net $net stamp [stamp]]
    set lines {}
    if {$proof in {all pi}} {
        set r [proof_pi $net $g $kit $dcell $points]
        dict set result pi $r
        lappend lines {*}[dict get $r report]
    }
    if {$proof in {all elmore}} {
        set r [proof_elmore $net $g $red $kit]
        dict set result elmore $r
        lappend lines {*}[dict get $r report]
    }

    # proofs run alone
    if {$proof eq "drive"} {
        set r [proof_drive $net $g $kit $dcell $points]
        dict set result drive $r
        lappend lines {*}[dict get $r report]
    }
    if {$proof in {path sta}} {
        set r [proof_$proof $net $g $kit $dcell]
        dict set result $proof $r
        lappend lines {*}[dict get $r report]
    }
    dict set S correlate $net $result
    write_atomic [file join [out_dir] correlate.txt] "[join $lines \n]\n"
    foreach l $lines { puts "correlate: $l" }
    return $result
}

# points of -points
# SPEC is unseen, grid (the driver's table grid at or above the net's y1), or a list of
# {SLEW LOAD} pairs, SLEW in ps and LOAD the extra load at the net's loads in all, in fF.
# Returns {id slew total} records. A point outside the driver's axes fails, naming it.
proc ::stray_ledger::correlate_points {net g dcell spec} {
    lassign [rc::admittance_moments $g] y1
    set tables [drive::driver_tables correlate $dcell [dict get [grid::driver $dcell] output]]
    set points {}
    switch -- $spec {
        unseen { set points [grid::unseen_points $dcell $y1] }
        grid {
            set t [dict get $tables rise delay]
            set i 0
            foreach s [dict get $t index_1] {
                incr i
                set j 0
                foreach c [dict get $t index_2] {
                    incr j
                    set total [expr {$c * [dict get $tables cap_F]}]
                    if {$total < $y1} { continue }
                    lappend points [dict create id g${i}_$j slew [expr {$s * [dict get $tables time_s]}] total $total]
                }
            }
            if {![llength $points]} {
                fail [format "correlate: net %s: no load of %s's grid lies at or above the net's y1, %.4f fF" \
                          $net $dcell [expr {$y1*1e15}]]
            }
        }
        default {
            if {[catch {llength $spec} n] || $n == 0} {
                fail "correlate: -points '$spec' is not unseen, grid or a list of {SLEW LOAD} pairs"
            }
            set k 0
            foreach pair $spec {
                incr k
                if {[catch {llength $pair} m] || $m != 2} {
                    fail "correlate: point x$k, '$pair', is not a pair {SLEW LOAD} (ps, fF)"
                }
                lappend points [dict replace [drive::given_point "correlate: point x$k" {*}$pair $y1] id x$k]
            }
        }
    }
    foreach p $points {
        set who [format "correlate: net %s, driver %s, point %s (slew %.4g ps, %.4f fF in all)" $net $dcell \
            [dict get $p id] [expr {[dict get $p slew]*1e12}] [expr {[dict get $p total]*1e15}]]
        foreach edge {rise fall} { drive::check_point $tables $edge [dict get $p slew] [dict get $p total] $who }
    }
    return $points
}

# ------------------------------------------------------------------------------------------
# Playback timing
# ------------------------------------------------------------------------------------------

# pi playback deck timing (review R4)
#
# No time constant of the net behind r_drive exceeds its greatest Elmore delay, r_drive
# TOTAL + TNET, so 20 of them settle every mode to exp(-20). characterise times its delay
# decks by this rule too, passing as TI its t_intrinsic at the point's slew.
# Keys (s): ramp r_drive r_fast t_intrinsic tau window edge tmax fine span t_edge1
# t_edge1_end t_edge2 t_edge2_end tstop t_end.
proc ::stray_ledger::playback_timing {cell slew total tnet {fine ""} {span ""} {cmd correlate} {ti ""}} {
    variable window_tau
    variable t_edge1
    variable pi_points_first
    foreach {what v unit} [list "input slew" $slew s "total load" $total F] {
        if {![string is double -strict $v] || !($v > 0) || !($v < 1e300)} {
            fail "$cmd: $cell: the point's $what is '$v' $unit; it must be a number greater than 0"
        }
    }
    if {![string is double -strict $tnet] || !($tnet >= 0) || !($tnet < 1e300)} {
        fail "$cmd: $cell: the net's greatest Elmore delay is '$tnet' s; it must be a number of 0 or more"
    }
    set d [grid::cell $cell]
    set rd [dict get $d r_drive]
    set rf [dict get $d r_fast]
    if {$ti eq ""} { set ti [dict get $d t_intrinsic] }
    set ramp [expr {$slew / 0.6}]
    set tau [expr {$rd * $total + $tnet}]
    set window [expr {$ramp + $ti + $window_tau * $tau}]
    set edge [expr {log(4.0) * $rf * $total}]
    set tmax [spice::num [expr {$edge / $pi_points_first}]]
    if {$fine eq ""} { set fine $tmax }
    if {$span eq ""} { set span 0.0 }
    set span [expr {min($span, 0.9 * $window)}]
    set t1 [spice::num $t_edge1]
    set t1e [spice::num [expr {$t1 + $ramp}]]
    set t2 [spice::num [expr {$t1 + $window}]]
    set t2e [spice::num [expr {$t2 + $ramp}]]
    set tstop [spice::num [expr {$t2 + $window}]]
    set t_end [spice::num [expr {$tstop - 2 * $tmax}]]
    return [dict create ramp $ramp r_drive $rd r_fast $rf t_intrinsic $ti tau $tau window $window \
        edge $edge tmax $tmax fine $fine span $span \
        t_edge1 $t1 t_edge1_end $t1e t_edge2 $t2 t_edge2_end $t2e tstop $tstop t_end $t_end]
}

# input PWL of a playback deck
#
# ngspice puts a time point on every corner, so each ramp is cut into collinear segments,
# and a rerun's corners every fine through span hold the step to fine where the edge is.
proc ::stray_ledger::playback_pwl {tm vdd} {
    variable ramp_segments
    variable pwl_corners
    set fine [dict get $tm fine]
    set span [dict get $tm span]
    set pwl [list 0 0]
    foreach {a b v0 v1} [list [dict get $tm t_edge1] [dict get $tm t_edge1_end] 0 $vdd \
                              [dict get $tm t_edge2] [dict get $tm t_edge2_end] $vdd 0] {
        set times {}
        for {set k 0} {$k <= $ramp_segments} {incr k} {
            lappend times [expr {$k == $ramp_segments ? $b : $a + double($k) / $ramp_segments * ($b - $a)}]
        }
        if {$span > 0} {
            if {$span / $fine > $pwl_corners} {
                fail [format "correlate: a time point every %.4g ps through %.4g ns of an edge is over %d input\
                    corners" [expr {$fine*1e12}] [expr {$span*1e9}] $pwl_corners]
            }
            for {set j 1} {$j * $fine <= $span} {incr j} { lappend times [expr {$a + $j * $fine}] }
        }
        set last -1
        foreach t [lsort -real $times] {
            set tt [spice::num $t]
            if {$tt <= $last} { continue }
            set f [expr {$t >= $b ? 1.0 : ($t - $a) / ($b - $a)}]
            lappend pwl $tt [spice::num [expr {$v0 + $f * ($v1 - $v0)}]]
            set last $tt
        }
    }
    return [join $pwl { }]
}

# half-edges at the pin, as duration and end
proc ::stray_ledger::half_edges {r e t_edge} {
    set t20 [dict get $r ${e}_t20]
    set t50 [dict get $r ${e}_t50]
    set t80 [dict get $r ${e}_t80]
    return [list [list [expr {abs($t50 - $t20)}] [expr {max($t20, $t50) - $t_edge}]] \
                 [list [expr {abs($t80 - $t50)}] [expr {max($t50, $t80) - $t_edge}]]]
}

# greatest Elmore delay of a net
#
# The pi's R c_far counts where it is greater.
proc ::stray_ledger::net_elmore_max {g pi} {
    set t [expr {[dict get $pi R] * [dict get $pi c_far]}]
    dict for {n m} [dict get [rc::nodal $g 1] moments] {
        set t [expr {max($t, -[lindex $m 0])}]
    }
    return $t
}

# ------------------------------------------------------------------------------------------
# Proof 1, pi playback
# ------------------------------------------------------------------------------------------

# pi and full decks at the points
#
# POINTS (internal) are {id slew total}, each total at least the net's y1. DECKS {full}
# runs the full net alone, for drive_net's comparison, and its rows lack the pi's figures.
# Each row's loads_full is LABEL -> {node delay slew}, delays from the input's 50% point.
proc ::stray_ledger::proof_pi {net g kit dcell {points ""} {decks {pi full}}} {
    variable root
    variable pi_points_accept
    variable pi_points_rerun
    variable pi_span_margin
    variable pi_attempts
    set vdd [dict get $kit vdd]
    set dcell [net_driver $net $dcell]
    set dd [grid::driver $dcell]
    set loads [dict get $g loads]
    set nl [dict size $loads]
    lassign [rc::admittance_moments $g] y1
    if {$points eq ""} {
        set points [grid::unseen_points $dcell $y1]
        set which unseen
    } else {
        set which given
        records correlate point $points {id slew total} id
        foreach p $points {
            # a total below y1 would take load away
            playback_timing $dcell [dict get $p slew] [dict get $p total] 0.0
            if {[dict get $p total] < $y1} {
                fail [format "correlate: point %s: total load %.4f fF is below net %s's own y1, %.4f fF" \
                          [dict get $p id] [expr {[dict get $p total]*1e15}] $net [expr {$y1*1e15}]]
            }
        }
    }
    set includes [spice::kit_includes]
    set dline [cell_line drv $dcell [dict create [dict get $dd input] in [dict get $dd output] root]]
    set plan [dict create]
    foreach p $points {
        set id [dict get $p id]
        set slew [dict get $p slew]
        set extra [expr {([dict get $p total] - $y1) / $nl}]
        # pi of each receiver edge
        #
        # An inverting driver's receivers fall on the input's rise (e1). Where the two pis
        # differ, each input edge runs in a pi deck of its own, pi for e1 and pi2 for e2.
        set tnet 0.0
        foreach redge {rise fall} {
            set gp [edge_graph $g $redge $extra]
            lassign [rc::admittance_moments $gp] a1 a2 a3
            set pis($redge) [rc::pi $a1 $a2 $a3]
            set tnet [expr {max($tnet, [net_elmore_max $gp $pis($redge)])}]
        }
        set r1 [expr {[dict get $dd inverting] ? "fall" : "rise"}]
        set r2 [expr {$r1 eq "rise" ? "fall" : "rise"}]
        set pi $pis($r1)
        set models [dict create]
        foreach m {pi pi2} redge [list $r1 $r2] {
            if {$m eq "pi2" && $pis($r1) eq $pis($r2)} { continue }
            set q $pis($redge)
            dict set models $m [join [list "cnear root 0 [dict get $q c_near]" "rpi root far [dict get $q R]" \
                                    "cfar far 0 [dict get $q c_far]"] \n]
        }
        # full net with receivers
        set extracap [dict create]
        dict for {n ld} $loads { dict set extracap $n $extra }
        lassign [network_lines $g $extracap] nlines map
        lappend nlines {*}[receiver_lines $loads $map]
        dict set models full [join $nlines \n]
        dict set plan $id [dict create id $id slew $slew total [dict get $p total] extra $extra pi $pi \
            pi_e2 $pis($r2) redges [list $r1 $r2] \
            tnet $tnet timing [playback_timing $dcell $slew [dict get $p total] $tnet] runs 0 \
            models $models]
    }
    set expect {e1_t20 e1_t50 e1_t80 e2_t20 e2_t50 e2_t80 e1_level e2_level end_level}
    foreach dk $decks {
        if {$dk ni {pi full}} { fail "correlate: decks '$decks': a deck is pi or full" }
    }
    if {"full" ni $decks} { fail "correlate: decks '$decks' lacks full, the reference" }

    # load crossings in the full deck
    set fmap [lindex [network_lines $g {}] 1]
    set load_keys {}
    set k 0
    dict for {n ld} $loads {
        incr k
        foreach e {e1 e2} { foreach lev {20 50 80} { lappend load_keys [list l${k}_${e}_t$lev [dict get $fmap $n] $e $lev] } }
    }
    set dir [out_dir decks pi_playback $net $dcell]
    set pending [dict keys $plan]
    set res [dict create]
    for {set attempt 1} {$attempt <= $pi_attempts && [llength $pending]} {incr attempt} {
        set jobs {}
        foreach id $pending {
            set tm [dict get $plan $id timing]
            set load_meas {}
            foreach lk $load_keys {
                lassign $lk key node e lev
                lappend load_meas [format ".meas tran %s WHEN v(%s)=%s CROSS=1 TD=%s" $key $node \
                    [expr {$lev / 100.0 * $vdd}] [dict get $tm [expr {$e eq "e1" ? "t_edge1" : "t_edge2"}]]]
            }
            set common [dict create includes $includes vdd $vdd driver_line $dline load_measures "" \
                input_pwl [playback_pwl $tm $vdd] \
                t_edge1 [dict get $tm t_edge1] t_edge2 [dict get $tm t_edge2] \
                v20 [expr {0.2 * $vdd}] v50 [expr {0.5 * $vdd}] v80 [expr {0.8 * $vdd}] \
                tstop [dict get $tm tstop] t_end [dict get $tm t_end] tmax [dict get $tm tmax]]
            set suffix [expr {$attempt > 1 ? ".run$attempt" : ""}]
            foreach m {pi pi2} {
                if {![dict exists $plan $id models $m] || "pi" ni $decks} { continue }
                set pi_edge [expr {$m eq "pi" ? "input rising" : "input falling"}]
                lappend jobs [list ${id}_$m$suffix [spice::fill [file join $root decks pi_playback.sp] [dict merge $common \
                    [dict create title "$dcell driving the pi of net $net, point $id (the pi of the $pi_edge edge)" \
                     net_model [dict get $plan $id models $m]]]]]
            }
            lappend jobs [list ${id}_full$suffix [spice::fill [file join $root decks pi_playback.sp] [dict merge $common \
                [dict create title "$dcell driving the full extracted net $net, point $id" \
                 net_model [dict get $plan $id models full] load_measures [join $load_meas \n]]]]]
        }
        set out [pool::run $dir $jobs -expect $expect]
        set still {}
        foreach id $pending {
            set suffix [expr {$attempt > 1 ? ".run$attempt" : ""}]
            dict set plan $id runs $attempt
            set tm [dict get $plan $id timing]
            set fastest 1e300
            set missed {}
            foreach m [dict keys [dict get $plan $id models]] {
                if {$m ne "full" && "pi" ni $decks} { continue }
                set r [dict get $out ${id}_$m$suffix]
                foreach e {e1 e2} edge {rise fall} tin {t_edge1 t_edge2} {
                    settled $r $e $edge $m $id $vdd [dict get $dd inverting]
                    # step through each half-edge
                    foreach h [half_edges $r $e [dict get $tm $tin]] part {20-50% 50-80%} {
                        lassign $h dur end
                        set fastest [expr {min($fastest, $dur)}]
                        set step [expr {$end <= [dict get $tm span] ? [dict get $tm fine] : [dict get $tm tmax]}]
                        if {$step > $dur / $pi_points_accept} {
                            lappend missed [list $m $edge $part $dur $end $step]
                        }
                    }
                }
                dict set res $id $m $r
            }
            dict set plan $id fastest $fastest
            dict set plan $id missed $missed
            if {[llength $missed]} {
                set fine [dict get $tm fine]
                set span [dict get $tm span]
                foreach ms $missed {
                    lassign $ms - - - dur end
                    set fine [expr {min($fine, $dur / $pi_points_rerun)}]
                    set span [expr {max($span, $pi_span_margin * $end)}]
                }
                dict set plan $id timing [playback_timing $dcell [dict get $plan $id slew] [dict get $plan $id total] \
                    [dict get $plan $id tnet] $fine $span]
                lappend still $id
            }
        }
        set pending $still
    }
    foreach id $pending {
        set what {}
        foreach ms [dict get $plan $id missed] {
            lassign $ms m edge part dur end step
            lappend what [format "%s, input %s, %s: %.4g ps, time step %.4g ps" $m $edge $part [expr {$dur*1e12}] [expr {$step*1e12}]]
        }
        fail "correlate: point $id: after $pi_attempts runs a half-edge at the driver pin is still resolved\
              by a time step over 1/$pi_points_accept of it: [join $what {; }]"
    }
    set derr {}
    set serr {}
    set rows {}
    set report [list "proof 1 (pi playback), net $net, driver $dcell ([dict get $dd output]), [llength $points] $which point[expr {[llength $points] == 1 ? "" : "s"}], both input edges;\
                     error in % of max(ngspice, 40 ps)"]
    dict for {id p} $plan {
        set tm [dict get $p timing]
        set steps [format "tmax %.4g ps" [expr {[dict get $tm tmax]*1e12}]]
        if {[dict get $tm span] > 0} {
            set steps [format "a time point every %.4g ps through %.4g ns of each edge, %s after" \
                [expr {[dict get $tm fine]*1e12}] [expr {[dict get $tm span]*1e9}] $steps]
        }
        lappend report [format "  %s: window %.4g ns after each input edge = ramp %.4g ps + t_intrinsic %.4g ps\
            + 20 x (r_drive %.6g ohm x %.4g fF + T_net %.4g ps); %s; fastest half-edge %.4g ps; %d run(s)" \
            $id [expr {[dict get $tm window]*1e9}] [expr {[dict get $tm ramp]*1e12}] [expr {[dict get $tm t_intrinsic]*1e12}] \
            [dict get $tm r_drive] [expr {[dict get $p total]*1e15}] [expr {[dict get $p tnet]*1e12}] \
            $steps [expr {[dict get $p fastest]*1e12}] [dict get $p runs]]
        foreach e {e1 e2} edge {rise fall} tin {t_edge1 t_edge2} {
            set tin50 [expr {[dict get $tm $tin] + [dict get $tm ramp] / 2}]
            # load figures from the input's 50%
            set rf [dict get $res $id full]
            set lfig [dict create]
            set k 0
            dict for {n ld} $loads {
                incr k
                foreach lev {20 50 80} {
                    set key l${k}_${e}_t$lev
                    if {![dict exists $rf $key] || ![string is double -strict [dict get $rf $key]]} {
                        fail "correlate: point $id: the full deck's measurement $key (load [dget $ld label $n], input $edge) is unset; see $dir"
                    }
                    set lt($lev) [dict get $rf $key]
                }
                dict set lfig [dget $ld label $n] [dict create node $n delay [expr {$lt(50) - $tin50}] slew [expr {abs($lt(80) - $lt(20))}]]
            }
            lassign [edge_figures $rf $e $tin50] d(full) s(full)
            set row [dict create id $id edge $edge slew [dict get $p slew] total [dict get $p total] extra [dict get $p extra] \
                delay_full $d(full) slew_full $s(full) loads_full $lfig \
                window [dict get $tm window] tmax [dict get $tm tmax] fine [dict get $tm fine] span [dict get $tm span] \
                runs [dict get $p runs] receiver_edge [lindex [dict get $p redges] [expr {$e eq "e1" ? 0 : 1}]]]
            if {"pi" ni $decks} {
                dict set row levels [dict create full [dict get $rf ${e}_level]]
                dict set row end_levels [dict create full [dict get $rf end_level]]
                lappend rows $row
                lappend report [format "  %s input %s: slew %.1f ps, load %.2f fF: delay full %.2f ps; slew full %.2f ps" \
                    $id $edge [expr {[dict get $p slew]*1e12}] [expr {[dict get $p total]*1e15}] [expr {$d(full)*1e12}] [expr {$s(full)*1e12}]]
                continue
            }
            # e2 on its own pi where it has one
            set pim [expr {$e eq "e2" && [dict exists $res $id pi2] ? "pi2" : "pi"}]
            lassign [edge_figures [dict get $res $id $pim] $e $tin50] d(pi) s(pi)
            set de [point_error $d(pi) $d(full)]
            set se [point_error $s(pi) $s(full)]
            lappend derr [list "$id input $edge" $de]
            lappend serr [list "$id input $edge" $se]
            lappend rows [dict merge $row [dict create delay_pi $d(pi) slew_pi $s(pi) delay_err_pct $de slew_err_pct $se \
                levels [dict create pi [dict get $res $id $pim ${e}_level] full [dict get $rf ${e}_level]] \
                end_levels [dict create pi [dict get $res $id $pim end_level] full [dict get $rf end_level]]]]
            lappend report [format "  %s input %s: slew %.1f ps, load %.2f fF: delay pi %.2f ps, full %.2f ps (%.2f%%);\
                slew pi %.2f ps, full %.2f ps (%.2f%%)" $id $edge [expr {[dict get $p slew]*1e12}] \
                [expr {[dict get $p total]*1e15}] [expr {$d(pi)*1e12}] [expr {$d(full)*1e12}] $de \
                [expr {$s(pi)*1e12}] [expr {$s(full)*1e12}] $se]
        }
    }
    if {"pi" ni $decks} {
        return [dict create driver $dcell rows $rows report $report]
    }
    set gd [greatest $derr]
    set gs [greatest $serr]
    lappend report [format "greatest delay error %.3f%% (%s); greatest slew error %.3f%% (%s)" \
        [lindex $gd 1] [lindex $gd 0] [lindex $gs 1] [lindex $gs 0]]
    return [dict create driver $dcell delay_err_pct [lindex $gd 1] slew_err_pct [lindex $gs 1] worst_delay [lindex $gd 0] \
                worst_slew [lindex $gs 0] rows $rows report $report]
}

# ------------------------------------------------------------------------------------------
# Drive
# ------------------------------------------------------------------------------------------

# drive_net against the full decks
# POINTS as proof_pi's, "" for the unseen points. Items ceff_delay, slew and load_delay
# gate; ramp_delay (the plan's first form), table_delay (the table at the corrected Ceff)
# and the lumped figures stand beside them.
proc ::stray_ledger::proof_drive {net g kit dcell {points ""}} {
    set dcell [net_driver $net $dcell]
    set dd [grid::driver $dcell]
    set tables [drive::driver_tables correlate $dcell [dict get $dd output]]
    set pp [proof_pi $net $g $kit $dcell $points {full}]
    set rows {}
    set items [dict create ceff_delay {} slew {} load_delay {} ramp_delay {} table_delay {} lumped_delay {} lumped_slew {}]
    set report [list "drive_net against the full net $net, driver $dcell ([dict get $dd output]), at the\
                     [expr {$points eq "" ? "unseen" : "given"}] points, both input edges; delays in % of max(ngspice, 40 ps),\
                     slews in % of max(ngspice, 30 ps)"]
    foreach row [dict get $pp rows] {
        set in [dict get $row edge]
        set out [drive::out_edge $tables $in]
        set pt [drive::point $g $tables $out [dict get $row slew] 1 correlate [dict get $row extra]]
        set key "[dict get $row id]/$in"
        set full [dict get $row delay_full]
        set e [dict create \
            ceff_delay   [point_error [dict get $pt delay_ceff] $full] \
            ramp_delay   [point_error [dict get $pt delay_ramp] $full] \
            table_delay  [point_error [dict get $pt delay_table] $full] \
            lumped_delay [point_error [dict get $pt delay_lumped] $full] \
            slew         [slew_error [dict get $pt slew_model] [dict get $row slew_full]] \
            lumped_slew  [slew_error [dict get $pt slew_lumped] [dict get $row slew_full]]]
        dict for {f v} $e { dict lappend items $f [list $key $v] }

        # loads
        set lerr [dict create]
        set lines {}
        dict for {lab lf} [dict get $row loads_full] {
            set m [dict get $pt loads $lab]
            set le [point_error [dict get $m delay] [dict get $lf delay]]
            dict set lerr $lab $le
            dict lappend items load_delay [list "$key/$lab" $le]
            lappend lines [format "    load %s: two-pole behind the pin %.2f ps, full %.2f ps (%.2f%%); slew %.2f ps, full %.2f ps" \
                $lab [expr {[dict get $m delay]*1e12}] [expr {[dict get $lf delay]*1e12}] $le \
                [expr {[dict get $m slew]*1e12}] [expr {[dict get $lf slew]*1e12}]]
        }
        lappend rows [dict merge $row [dict create out_edge $out model $pt errors $e load_errors $lerr]]
        lappend report [format "  %s input %s (output %s): slew %.1f ps, load %.2f fF, Ceff %.2f fF (%d passes), R_d %.1f ohm:\
            delay at the pin's 50%% %.2f ps, full %.2f ps (%.2f%%); beside it the table at Ceff %.2f ps (%.2f%%), the first form's\
            Ceff %.2f fF and table %.2f ps (%.2f%%), lumped %.2f ps (%.2f%%); slew Thevenin %.2f ps, lumped %.2f ps, full %.2f ps\
            (%.2f%%, lumped %.2f%%)" [dict get $row id] $in $out [expr {[dict get $row slew]*1e12}] \
            [expr {[dict get $row total]*1e15}] [expr {[dict get $pt ceff]*1e15}] [dict get $pt passes] [dict get $pt rd] \
            [expr {[dict get $pt delay_ceff]*1e12}] [expr {$full*1e12}] [dict get $e ceff_delay] \
            [expr {[dict get $pt delay_table]*1e12}] [dict get $e table_delay] \
            [expr {[dict get $pt ceff_ramp]*1e15}] [expr {[dict get $pt delay_ramp]*1e12}] [dict get $e ramp_delay] \
            [expr {[dict get $pt delay_lumped]*1e12}] [dict get $e lumped_delay] \
            [expr {[dict get $pt slew_model]*1e12}] [expr {[dict get $pt slew_lumped]*1e12}] [expr {[dict get $row slew_full]*1e12}] \
            [dict get $e slew] [dict get $e lumped_slew]]
        lappend report {*}$lines
    }

    # greatest of each
    set out [dict create driver $dcell rows $rows]
    dict for {f its} $items {
        set gr [greatest $its]
        dict set out ${f}_err_pct [lindex $gr 1]
        dict set out ${f}_worst [lindex $gr 0]
        lappend report [format "greatest %s error %.3f%% (%s)" [string map {_ " "} $f] [lindex $gr 1] [lindex $gr 0]]
    }
    dict set out items $items
    dict set out report $report
    return $out
}

# ------------------------------------------------------------------------------------------
# Proof 3, ngspice side
# ------------------------------------------------------------------------------------------

# real driver and ideal ramp
#
# OpenSTA's Elmore is held against the ideal ramp's delay (D2). Rows, one per point and
# output edge: id slew total extra in_edge out_edge delay_pin slew_pin loads, and loads
# LABEL -> {node delay wire ramp_delay ramp_delay_pincap}, wire the load's 50% less the
# pin's (s). The result also holds the net's y1 and the nine points.
proc ::stray_ledger::proof_path {net g kit dcell} {
    variable root
    set vdd [dict get $kit vdd]
    set dcell [net_driver $net $dcell]
    set dd [grid::driver $dcell]
    set inv [dict get $dd inverting]
    lassign [rc::admittance_moments $g] y1
    set pts [grid::unseen_points $dcell $y1]
    set pp [proof_pi $net $g $kit $dcell $pts {full}]
    set loads [dict get $g loads]
    set nload [dict size $loads]

    # real driver by output edge
    set real [dict create]
    foreach row [dict get $pp rows] {
        set in [dict get $row edge]
        set out [expr {$inv ? ($in eq "rise" ? "fall" : "rise") : $in}]
        dict set real [dict get $row id] $out [dict create id [dict get $row id] slew [dict get $row slew] \
            total [dict get $row total] extra [dict get $row extra] in_edge $in out_edge $out \
            delay_pin [dict get $row delay_full] slew_pin [dict get $row slew_full] loads_full [dict get $row loads_full]]
    }

    # ideal-ramp decks
    #
    # caprise and capfall hold each receiver as its Liberty pin capacitance of the edge, the
    # linear load that OpenSTA's Elmore holds. Every deck holds the point's extra load at each
    # load's node, as proof 1's full deck does.
    set includes [spice::kit_includes]
    set jobs {}
    set plan [dict create]
    foreach p $pts {
        set id [dict get $p id]
        set extra [expr {([dict get $p total] - $y1) / $nload}]
        set extracap [dict create]
        dict for {n ld} $loads { dict set extracap $n $extra }
        set nets [dict create]
        lassign [network_lines $g $extracap] lines map
        dict set nets ramp [concat $lines [receiver_lines $loads $map]]
        foreach e {rise fall} {
            set lc [dict create]
            dict for {n ld} $loads { dict set lc $n [expr {[load_cpin $net $n $ld $e] + $extra}] }
            dict set nets cap$e [lindex [network_lines $g $lc] 0]
        }
        set tnet 0.0
        dict for {n m} [dict get [rc::nodal [edge_graph $g rise $extra] 1] moments] { set tnet [expr {max($tnet, -[lindex $m 0])}] }

        # timing and measures
        set r1 [expr {[dict get $real $id rise slew_pin] / 0.6}]
        set r2 [expr {[dict get $real $id fall slew_pin] / 0.6}]
        set t1 [spice::num 100e-12]
        set w1 [expr {$r1 + 20.0 * $tnet + 1e-9}]
        set t2 [spice::num [expr {$t1 + $w1}]]
        set w2 [expr {$r2 + 20.0 * $tnet + 1e-9}]
        set tstop [spice::num [expr {$t2 + $w2}]]
        set tmax [spice::num [expr {min($r1, $r2) / 200.0}]]
        set pwl [list 0 0 $t1 0 [spice::num [expr {$t1 + $r1}]] $vdd $t2 $vdd [spice::num [expr {$t2 + $r2}]] 0]
        set meas {}
        set k 0
        dict for {n ld} $loads {
            incr k
            # A sub-picosecond delay taken as the difference of two times of nanoseconds
            # keeps three digits, so ngspice measures it whole.
            lappend meas ".meas tran r${k}_e1_d TRIG v(root) VAL=[expr {0.5 * $vdd}] RISE=1 TD=$t1 TARG v([dict get $map $n]) VAL=[expr {0.5 * $vdd}] RISE=1 TD=$t1"
            lappend meas ".meas tran r${k}_e2_d TRIG v(root) VAL=[expr {0.5 * $vdd}] FALL=1 TD=$t2 TARG v([dict get $map $n]) VAL=[expr {0.5 * $vdd}] FALL=1 TD=$t2"
            lappend meas ".meas tran r${k}_e1_end FIND v([dict get $map $n]) AT=[spice::num [expr {$t2 - 2 * $tmax}]]"
            lappend meas ".meas tran r${k}_e2_end FIND v([dict get $map $n]) AT=[spice::num [expr {$tstop - 2 * $tmax}]]"
        }
        dict set plan $id [dict create t1 $t1 t2 $t2 r1 $r1 r2 $r2 tmax $tmax tstop $tstop]
        foreach m {ramp caprise capfall} what {"the receivers' netlists" "the receivers' rise_capacitance" "the receivers' fall_capacitance"} {
            lappend jobs [list ${id}_$m [spice::fill [file join $root decks ramp_root.sp] [dict create \
                title [format "an ideal ramp at the root of net %s, the pin slews of %s at point %s; loads: %s, and %.4g fF extra at each" \
                    $net $dcell $id $what [expr {$extra * 1e15}]] \
                includes [expr {$m eq "ramp" ? $includes : ""}] vdd $vdd input_pwl [join $pwl { }] \
                network [join [dict get $nets $m] \n] measures [join $meas \n] tstop $tstop tmax $tmax]]]
        }
    }
    set expect {}
    set k 0
    dict for {n ld} $loads { incr k; lappend expect r${k}_e1_d r${k}_e2_d r${k}_e1_end r${k}_e2_end }
    set res [pool::run [out_dir decks ramp_root $net $dcell] $jobs -expect $expect]
    set rows {}
    set report [list "proof 3 (the path in ngspice), net $net, driver $dcell: the real driver at the nine unseen points, each point's extra load\
        shared among the loads' nodes, and an ideal ramp of the pin's slew at the root (loads: the receivers' netlists; beside it their pin capacitance)"]
    foreach p $pts {
        set id [dict get $p id]
        set pl [dict get $plan $id]
        foreach out {rise fall} e {e1 e2} tk {t1 t2} rk {r1 r2} want [list $vdd 0.0] {
            set row [dict get $real $id $out]
            set lf [dict create]
            set k 0
            dict for {n ld} $loads {
                incr k
                set lab [dget $ld label $n]
                foreach m [list ramp cap$out] {
                    set r [dict get $res ${id}_$m]
                    if {![at_level [dict get $r r${k}_${e}_end] $want $vdd]} {
                        fail [format "correlate: net %s point %s: load %s is at %.4f V at the end of the ideal ramp's %s window (%s), not settled" \
                            $net $id $lab [dict get $r r${k}_${e}_end] $out $m]
                    }
                    set rd($m) [dict get $r r${k}_${e}_d]
                }
                set ldel [dict get $row loads_full $lab delay]
                dict set lf $lab [dict create node $n delay $ldel wire [expr {$ldel - [dict get $row delay_pin]}] \
                    ramp_delay $rd(ramp) ramp_delay_pincap $rd(cap$out)]
                lappend report [format "  %s output %s (input %s, %.1f ps, load %.2f fF): pin delay %.3f ps, slew %.3f ps; load %s: delay %.3f ps,\
                    wire %.3f ps; ideal ramp of %.3f ps: %.4f ps (pin capacitance: %.4f ps)" $id $out [dict get $row in_edge] \
                    [expr {[dict get $row slew]*1e12}] [expr {[dict get $row total]*1e15}] \
                    [expr {[dict get $row delay_pin]*1e12}] [expr {[dict get $row slew_pin]*1e12}] $lab [expr {$ldel*1e12}] \
                    [expr {($ldel - [dict get $row delay_pin])*1e12}] [expr {[dict get $row slew_pin]*1e12}] [expr {$rd(ramp)*1e12}] \
                    [expr {$rd(cap$out)*1e12}]]
            }
            dict unset row loads_full
            dict set row loads $lf
            lappend rows $row
        }
    }
    return [dict create driver $dcell y1 $y1 points $pts rows $rows report $report]
}

# ------------------------------------------------------------------------------------------
# Proof 3, comparison
# ------------------------------------------------------------------------------------------

# signed error of a delay
proc ::stray_ledger::signed_error {model ref} {
    finite_figures signed_error $model $ref
    set d [expr {double($model) - double($ref)}]
    return [list $d [expr {$d < 0 ? "optimistic" : ($d > 0 ? "pessimistic" : "exact")}]]
}

# proof 3, OpenSTA against ngspice
#
# Items driver_delay, driver_slew and elmore gate, keyed CASE/POINT/EDGE and elmore's
# CASE/POINT/EDGE/LOAD. elmore_pincap gates nothing and says whether an elmore miss is the
# receiver model's, since it holds each receiver as its Liberty pin capacitance. figures
# holds sta_path's figures as CASE -> POINT -> NET -> EDGE, merged over the total loads.
proc ::stray_ledger::proof_sta {net g kit dcell} {
    variable S
    set dcell [net_driver $net $dcell]
    set ng [proof_path $net $g $kit $dcell]

    # points by total load
    set groups [dict create]
    foreach p [dict get $ng points] {
        dict lappend groups [dict get $p total] [list [dict get $p id] [dict get $p slew]]
    }

    # SPEFs and OpenSTA at each total load
    # Each total has its own SPEFs, the extra load on the net under test alone, and
    # OpenSTA times that total's points on them. The figures merge by point id.
    set st [dict create]
    set spefs {}
    set k 0
    dict for {total pl} $groups {
        set base [file join [out_dir spef] [dict get $S structure cell]_${net}_${dcell}_load[incr k]]
        set load [list $net [expr {($total - [dict get $ng y1]) * 1e15}]]
        write_spef -driver $dcell -load $load -reduced ${base}_reduced.spef
        write_spef -driver $dcell -load $load ${base}_full.spef
        lappend spefs [format "%s: extra load %.4g fF on net %s, %s_reduced.spef and %s_full.spef" \
            [join [lmap q $pl { lindex $q 0 }] {, }] [lindex $load 1] $net [file tail $base] [file tail $base]]
        foreach case {reduced_dmp full_dmp full_arnoldi} form {reduced full full} calc {dmp_ceff_elmore dmp_ceff_elmore arnoldi} {
            set f [sta_path -spef ${base}_$form.spef -verilog ${base}_$form.v -calc $calc -driver $dcell -points $pl]
            dict for {sid nets} [dict get $f figures] { dict set st $case $sid $nets }
        }
    }
    set loads [dict get $g loads]
    set pinof [dict create]
    dict for {n ld} $loads { dict set pinof [dget $ld label $n] [spef_inst [dget $ld label $n]]/[dict get $ld pin] }
    set cmp [sta_compare $net $dcell $ng $st $pinof]
    set items  [dict get $cmp items]
    set signed [dict get $cmp signed]
    set report [dict get $cmp report]
    foreach line $spefs { lappend report "  SPEFs of $line" }

    # report_dcalc of the wire arcs
    # sta_path has already failed where a count is missing.
    set wd {}
    foreach case {reduced_dmp full_dmp} {
        dict for {sid nets} [dict get $st $case] {
            foreach edge {rise fall} {
                foreach pin [dict values $pinof] { lappend wd [dict get $nets $net $edge wire_dcalc $pin] }
            }
        }
    }
    lappend report "report_dcalc of the wire arcs under dmp_ceff_elmore: [llength $wd] reports, [llength [lsearch -all -exact $wd 0]] of them empty"
    set out [dict create driver $dcell items $items signed $signed path $ng figures $st wire_dcalc_chars $wd]
    foreach fgr {driver_delay driver_slew} {
        set gr [greatest [dict get $items $fgr]]
        dict set out ${fgr}_err_pct [lindex $gr 1]
        lappend report [format "greatest %s error %.3f%% (%s)" [string map {_ " "} $fgr] [lindex $gr 1] [lindex $gr 0]]
    }
    set lm [least [dict get $items elmore]]
    dict set out elmore_ratio_min [lindex $lm 1]
    lappend report [format "least Elmore / ideal-ramp delay %.4f (%s)" [lindex $lm 1] [lindex $lm 0]]
    dict set out report $report
    return $out
}

# proof 3's items, signed errors and report
#
# full_arnoldi's Elmore is left out by its case name, since sta::find_elmore is 0.0 under
# arnoldi (review R7). The reduced SPEF's falling outputs are not judged (D1).
proc ::stray_ledger::sta_compare {net dcell ng st pinof} {
    set items [dict create driver_delay {} driver_slew {} elmore {} elmore_pincap {}]
    set signed {}
    set report [list "proof 3 (OpenSTA against ngspice), net $net, driver $dcell: delays in % of max(ngspice, 40 ps), slews in % of\
        max(ngspice, 30 ps); signed errors OpenSTA - ngspice (negative: optimistic)"]
    foreach row [dict get $ng rows] {
        set id [dict get $row id]
        set out [dict get $row out_edge]
        foreach case {reduced_dmp full_dmp full_arnoldi} {
            if {![dict exists $st $case $id $net $out]} {
                fail "proof 3: net $net, $case: OpenSTA gave no figures for point $id output $out"
            }
            set f [dict get $st $case $id $net $out]
            set judged [expr {!($case eq "reduced_dmp" && $out eq "fall")}]
            set elmore_judged [expr {$judged && $case ne "full_arnoldi"}]
            set de [point_error [dict get $f delay] [dict get $row delay_pin]]
            set se [slew_error [dict get $f slew] [dict get $row slew_pin]]
            set key $case/$id/$out
            if {$judged} {
                dict lappend items driver_delay [list $key $de]
                dict lappend items driver_slew [list $key $se]
            }
            lappend report [format "  %s %s output %s%s: driver delay OpenSTA %.2f ps, ngspice %.2f ps (%.2f%%); pin slew %.2f ps, %.2f ps (%.2f%%)" \
                $case $id $out [expr {$judged ? ($elmore_judged ? "" : " (Elmore not judged: sta::find_elmore is 0.0 under arnoldi)") \
                    : " (not judged: no *R_NET pi for a falling output, D1)"}] \
                [expr {[dict get $f delay]*1e12}] [expr {[dict get $row delay_pin]*1e12}] $de \
                [expr {[dict get $f slew]*1e12}] [expr {[dict get $row slew_pin]*1e12}] $se]
            dict for {lab nl} [dict get $row loads] {
                set pin [dict get $pinof $lab]
                if {![dict exists $f loads $pin]} {
                    fail "proof 3: net $net, $case $id output $out: OpenSTA gave no figures for load $lab ($pin)"
                }
                set lf [dict get $f loads $pin]
                lassign [signed_error [dict get $lf wire] [dict get $nl wire]] dw sw
                lassign [signed_error [dict get $lf arrival] [dict get $nl delay]] dp sp
                set el [dget $lf elmore ""]
                set ratio ""
                set ratio_pc ""
                # A dmp load without an Elmore above 0 fails, or a SPEF that lost one
                # load's Elmore would still pass the gate.
                if {$elmore_judged} {
                    if {![rc::finite $el] || $el <= 0} {
                        fail "proof 3: net $net, $case $id output $out, load $lab: OpenSTA's Elmore is '$el',\
                              not a delay above 0"
                    }
                    foreach ramp {ramp_delay ramp_delay_pincap} {
                        if {![rc::finite [dget $nl $ramp ""]] || [dict get $nl $ramp] <= 0} {
                            fail "proof 3: net $net, $id output $out, load $lab: the ideal ramp's $ramp is\
                                  '[dget $nl $ramp ""]', not a delay above 0"
                        }
                    }
                    set ratio [expr {$el / [dict get $nl ramp_delay]}]
                    set ratio_pc [expr {$el / [dict get $nl ramp_delay_pincap]}]
                    dict lappend items elmore [list $key/$lab $ratio]
                    dict lappend items elmore_pincap [list $key/$lab $ratio_pc]
                }
                lappend signed [dict create case $case id $id edge $out load $lab judged $judged \
                    wire_sta [dict get $lf wire] wire_spice [dict get $nl wire] wire_diff $dw wire_sense $sw \
                    path_sta [dict get $lf arrival] path_spice [dict get $nl delay] path_diff $dp path_sense $sp \
                    elmore $el ramp_delay [dict get $nl ramp_delay] ratio $ratio \
                    ramp_delay_pincap [dict get $nl ramp_delay_pincap] ratio_pincap $ratio_pc]
                lappend report [format "    load %s: wire OpenSTA %.3f ps, ngspice %.3f ps (%+.3f ps, %s); path %.2f ps, %.2f ps (%+.3f ps, %s)%s" \
                    $lab [expr {[dict get $lf wire]*1e12}] [expr {[dict get $nl wire]*1e12}] [expr {$dw*1e12}] $sw \
                    [expr {[dict get $lf arrival]*1e12}] [expr {[dict get $nl delay]*1e12}] [expr {$dp*1e12}] $sp \
                    [expr {$ratio eq "" ? "" : [format "; Elmore %.3f ps over the ideal ramp's %.3f ps: %.4f (with pin capacitance %.3f ps: %.4f)" \
                        [expr {$el*1e12}] [expr {[dict get $nl ramp_delay]*1e12}] $ratio \
                        [expr {[dict get $nl ramp_delay_pincap]*1e12}] $ratio_pc]}]]
            }
        }
    }
    return [dict create items $items signed $signed report $report]
}

# ------------------------------------------------------------------------------------------
# Measures and settling
# ------------------------------------------------------------------------------------------

# delay and slew of an edge
proc ::stray_ledger::edge_figures {r e tin50} {
    set delay [expr {[dict get $r ${e}_t50] - $tin50}]
    set slew [expr {abs([dict get $r ${e}_t80] - [dict get $r ${e}_t20])}]
    return [list $delay $slew]
}

# within 1% of vdd of a level
proc ::stray_ledger::at_level {v want vdd} {
    return [expr {abs($v - $want) <= 0.01 * $vdd}]
}

# pin settled before an edge and at the end
#
# The input is low before e1 and at the end, so an inverting driver's pin is high then.
proc ::stray_ledger::settled {r e edge model id vdd {inverting 1}} {
    set lv [dict get $r ${e}_level]
    set high [expr {$inverting ? ($e eq "e1") : ($e ne "e1")}]
    set want [expr {$high ? $vdd : 0.0}]
    if {![at_level $lv $want $vdd]} {
        fail "correlate: point $id ($model): the driver pin is at [format %.3f $lv] V before the input $edge edge, not settled"
    }
    set end [dict get $r end_level]
    set wend [expr {$inverting ? $vdd : 0.0}]
    if {![at_level $end $wend $vdd]} {
        fail "correlate: point $id ($model): the driver pin ends at [format %.3f $end] V, not settled"
    }
}

# ------------------------------------------------------------------------------------------
# Proof 2, Elmore bound and two-pole step
# ------------------------------------------------------------------------------------------

# step deck's next time step
#
# The first tmax, the least Elmore delay / 200, meets 1/100 of the least 50% delay only where
# Elmore is at most twice that delay; near the root of a branched tree (fanout4's f.l1,
# near 3) it need not, so each run is checked (review R2).
proc ::stray_ledger::step_tmax_next {tmax t50s} {
    variable step_points_accept
    variable step_points_rerun
    foreach it $t50s {
        lassign $it lab t
        if {![string is double -strict $t] || !($t > 0)} {
            fail "correlate: the simulated 50% step delay at $lab is '$t' s; a delay must be greater than 0"
        }
    }
    set t [lindex [least $t50s] 1]
    if {$tmax <= $t / $step_points_accept} { return {} }
    return [expr {$t / $step_points_rerun}]
}

# two-pole step delay errors
#
# Keys: rows (load -> err_pct rel_err_pct), err_pct worst, rel_err_pct rel_worst. rel_err_pct
# has no floor, since a wire's step delay is often under 1 ps (review R2).
proc ::stray_ledger::twopole_errors {items} {
    set rows [dict create]
    set e {}
    set r {}
    foreach it $items {
        lassign $it lab model ref
        set pe [point_error $model $ref]
        set re [rel_error $model $ref]
        dict set rows $lab [dict create err_pct $pe rel_err_pct $re]
        lappend e [list $lab $pe]
        lappend r [list $lab $re]
    }
    set ge [greatest $e]
    set gr [greatest $r]
    return [dict create rows $rows err_pct [lindex $ge 1] worst [lindex $ge 0] \
        rel_err_pct [lindex $gr 1] rel_worst [lindex $gr 0]]
}

# ideal step at the root
proc ::stray_ledger::proof_elmore {net g red kit} {
    variable root
    variable step_points_first
    variable step_points_accept
    variable step_lead
    variable step_attempts
    set vdd [dict get $kit vdd]
    set loads [dict get $g loads]
    set loadcap [dict create]
    dict for {n ld} $loads { dict set loadcap $n [dict get $ld cpin] }
    lassign [network_lines $g $loadcap] nlines map
    if {[dict get $red kind] eq "tree"} {
        set elm [rc::elmore $g]
    } else {
        set elm [dict get $red elmore]
    }

    # Deck timing takes the network's own Elmore delays by nodal analysis, never those under
    # test, so that a wrong model (elmore_no_downstream) fails the bound on a value rather
    # than cutting the reference run short.
    set nodal [dict get [rc::nodal $g 1] moments]
    set items {}
    dict for {n ld} $loads { lappend items [list [dget $ld label $n] [expr {-[lindex [dict get $nodal $n] 0]}] $n] }
    set minE [least $items]
    if {!([lindex $minE 1] > 0)} {
        fail "correlate: net $net: the Elmore delay at [lindex $minE 0] is [lindex $minE 1] s; the step deck's\
              time step is taken from the least Elmore delay, which must be greater than 0"
    }
    set maxE [greatest $items]
    set maxe [lindex $maxE 1]
    set far [lindex $maxE 2]
    set tmax [spice::num [expr {[lindex $minE 1] / $step_points_first}]]
    set meas {}
    set names [dict create]
    set k 0
    dict for {n ld} $loads {
        set nm t50_l[incr k]
        dict set names $n $nm
        lappend meas ".meas tran $nm WHEN v([dict get $map $n])=[expr {0.5 * $vdd}] RISE=1"
    }
    set tried {}
    for {set run 1} {$run <= $step_attempts} {incr run} {
        # step edge and stop time
        set trise $tmax
        set tstep [spice::num [expr {$step_lead * $tmax}]]
        set tstop [spice::num [expr {$tstep + $trise + 20 * $maxe}]]
        set deck [spice::fill [file join $root decks elmore_step.sp] [dict create \
            title "ideal step at the root of net $net" vdd $vdd t_step $tstep \
            t_step_end [spice::num [expr {$tstep + $trise}]] \
            network [join $nlines \n] measures [join $meas \n] tstop $tstop \
            t_end [spice::num [expr {$tstop - 2 * $tmax}]] tmax $tmax far [dict get $map $far]]]
        set name [expr {$run > 1 ? "step.run$run" : "step"}]
        set res [pool::run [out_dir decks elmore_step $net] [list [list $name $deck]] \
            -expect [concat [dict values $names] end_level]]
        set r [dict get $res $name]
        # farthest load settled
        if {![at_level [dict get $r end_level] $vdd $vdd]} {
            fail [format "correlate: net %s: the step run's load %s is at %.4f V at the end, not settled within 1%% of %.3f V" \
                      $net [dget $loads $far label $far] [dict get $r end_level] $vdd]
        }
        set t50 [dict create]
        set t50s {}
        dict for {n nm} $names {
            dict set t50 $n [expr {[dict get $r $nm] - $tstep - $trise / 2}]
            lappend t50s [list [dget $loads $n label $n] [dict get $t50 $n]]
        }
        set least_t50 [least $t50s]
        lappend tried [list $tmax $least_t50]
        set next [step_tmax_next $tmax $t50s]
        if {$next eq ""} { break }
        set tmax [spice::num $next]
    }
    if {$next ne ""} {
        set what {}
        foreach tr $tried {
            lassign $tr tm lt
            lappend what [format "tmax %.4g fs against %.4g fs at %s" [expr {$tm*1e15}] \
                [expr {[lindex $lt 1]*1e15}] [lindex $lt 0]]
        }
        fail "correlate: net $net: after $step_attempts runs the step deck's time step is still more than\
              1/$step_points_accept of the least 50% delay: [join $what {; }]"
    }
    set runs [llength $tried]
    set items {}
    set tpitems {}
    set rows {}
    set report [list "proof 2 (Elmore bound), net $net ([dict get $red kind]): ideal step at the root, loads as pin capacitance"]
    lappend report [format "  time step %.4g fs, rise %.4g fs: at most 1/%d of the least 50%% delay, %.4g ps (%s); %d run(s)" \
        [expr {$tmax*1e15}] [expr {$trise*1e15}] $step_points_accept [expr {[lindex $least_t50 1]*1e12}] \
        [lindex $least_t50 0] $runs]
    dict for {n nm} $names {
        set lab [dget $loads $n label $n]
        if {[dict exists $red twopole $n]} {
            lappend tpitems [list $lab [dict get $red twopole $n step t50] [dict get $t50 $n]]
        }
    }
    if {[llength $tpitems]} { set tpe [twopole_errors $tpitems] }
    dict for {n nm} $names {
        set t [dict get $t50 $n]
        set e [dict get $elm $n]
        set ratio [expr {$e / $t}]
        set lab [dget $loads $n label $n]
        lappend items [list $lab $ratio]
        set row [dict create load $lab node $n elmore $e t50 $t ratio $ratio]
        set line [format "  %s: Elmore %.3f ps, simulated 50%% %.3f ps, ratio %.4f" $lab [expr {$e*1e12}] [expr {$t*1e12}] $ratio]
        if {[dict exists $red twopole $n]} {
            # two-pole step delay, same run
            set tp [dict get $red twopole $n step t50]
            set te [dict get $tpe rows $lab err_pct]
            set tr [dict get $tpe rows $lab rel_err_pct]
            dict set row twopole_t50 $tp
            dict set row twopole_err_pct $te
            dict set row twopole_rel_err_pct $tr
            append line [format "; two-pole \[%s\] %.3f ps (%.3f%% of max(ngspice, 40 ps); %.3f%% of ngspice)" \
                [dict get $red twopole $n model form] [expr {$tp*1e12}] $te $tr]
        }
        lappend rows $row
        lappend report $line
    }
    set lm [least $items]
    set gates [expr {[dict get $red kind] eq "tree"}]
    lappend report [format "least ratio %.4f (%s)%s" [lindex $lm 1] [lindex $lm 0] [expr {$gates ? "" : "; the net is a mesh: reported, gates nothing"}]]
    set out [dict create ratio_min [lindex $lm 1] worst [lindex $lm 0] rows $rows gates $gates \
        tmax $tmax t_rise $trise runs $runs least_t50 [lindex $least_t50 1] least_t50_load [lindex $least_t50 0]]
    if {[llength $tpitems]} {
        dict set out twopole_delay_err_pct [dict get $tpe err_pct]
        dict set out twopole_worst [dict get $tpe worst]
        dict set out twopole_delay_rel_err_pct [dict get $tpe rel_err_pct]
        dict set out twopole_rel_worst [dict get $tpe rel_worst]
        lappend report [format "greatest two-pole step delay error %.3f%% of max(ngspice, 40 ps) (%s); %.3f%% of ngspice's own step delay (%s)" \
            [dict get $tpe err_pct] [dict get $tpe worst] [dict get $tpe rel_err_pct] [dict get $tpe rel_worst]]
    }
    dict set out report $report
    return $out
}
