# ==========================================================================================
# drive_net.tcl  Ceff and the driver's waveform on a net
# ==========================================================================================

namespace eval ::stray_ledger::drive {
    namespace path ::stray_ledger

    # Ceff iteration
    variable ceff_passes 30
    variable ceff_tol 0.001

    # Thevenin fit
    # The delay table's slope is a difference over +-5% of the load.
    variable slope_span 0.05
    variable bisect_steps 60
    variable newton_steps 50

    # waveform crossings
    # The search spans the ramp and 20 of the slowest time constants.
    variable scan_points 1000
    variable scan_tau 20

    # coincident poles
    variable coincident_tol 1e-6
}

# ------------------------------------------------------------------------------------------
# Driver's tables
# ------------------------------------------------------------------------------------------

# driver's arc to the pin
# Returns {cell input sense time_s cap_F rise {delay T slew T} fall {delay T slew T}},
# each T a table of liberty::table.
proc ::stray_ledger::drive::tables {lib cell pin cmd} {
    set cg [liberty::cell $lib $cell]
    set pg [liberty::pin $cg $pin]
    if {[liberty::attr $pg direction] ne "output"} {
        fail "$cmd: pin $pin of $cell is not an output (direction [liberty::attr $pg direction])"
    }
    set groups [liberty::groups $pg timing]
    if {[llength $groups] != 1} {
        set rel {}
        foreach g $groups { lappend rel [liberty::attr $g related_pin] }
        fail "$cmd: $cell pin $pin has [llength $groups] timing groups (related pins: [join $rel {, }]);\
              drive_net takes a driver with one arc to its output"
    }
    set g [lindex $groups 0]
    if {[dict exists $g attrs when]} {
        fail "$cmd: $cell pin $pin: the arc has when \"[dict get $g attrs when]\"; drive_net takes an arc with no when"
    }
    set input [liberty::attr $g related_pin]
    if {[llength $input] != 1} { fail "$cmd: $cell pin $pin: the arc's related_pin is '$input', not one pin" }
    set out [dict create cell $cell input $input sense [liberty::attr $g timing_sense]]
    foreach edge {rise fall} {
        foreach what {delay slew} type [list cell_$edge ${edge}_transition] {
            set tg [liberty::groups $g $type]
            if {[llength $tg] != 1} { fail "$cmd: $cell pin $pin: the arc has [llength $tg] $type tables, not one" }
            set t [liberty::table [lindex $tg 0] $lib]
            if {[dict get $t variable_1] ne "input_net_transition" || [dict get $t variable_2] ne "total_output_net_capacitance"} {
                fail "$cmd: $cell pin $pin: the $type table's variables are '[dict get $t variable_1]' and\
                      '[dict get $t variable_2]'; drive_net reads input_net_transition by total_output_net_capacitance"
            }
            dict set out $edge $what $t
        }
    }
    set u [liberty::units $lib]
    dict set out time_s [dict get $u time_s]
    dict set out cap_F [dict get $u cap_F]
    return $out
}

# table lookup in SI
proc ::stray_ledger::drive::look {tables edge what slew c} {
    set ts [dict get $tables time_s]
    set cf [dict get $tables cap_F]
    set v [liberty::lookup [dict get $tables $edge $what] [expr {$slew / $ts}] [expr {$c / $cf}] \
               -cell [dict get $tables cell] -pin [dict get $tables input] -what "${edge} $what"]
    return [expr {$v * $ts}]
}

# Liberty against the session's corner
proc ::stray_ledger::drive::check_conditions {lib kit cmd} {
    set c [liberty::conditions $lib]
    foreach {key kk unit} {nom_voltage vdd V nom_temperature temp C} {
        set a [dict get $c $key]
        set b [dict get $kit $kk]
        if {![string is double -strict $a] || abs($a - $b) > 1e-6 * max(1.0, abs($b))} {
            fail "$cmd: the Liberty's $key is $a $unit; the session's corner [dict get $kit corner] is $b $unit"
        }
    }
}

# ------------------------------------------------------------------------------------------
# Ceff through the driver's resistance
# ------------------------------------------------------------------------------------------

# damped fixed point
# NEXT is a command prefix that takes a Ceff and returns {NEXT_CEFF PAYLOAD}. A pass whose
# step reverses the previous step's direction has overshot, and from then on every step is
# halved once more at each reversal. Returns {ceff passes damped trace payload}, ceff the
# value whose pass moved it by under ceff_tol, payload that pass's.
proc ::stray_ledger::drive::settle {next c0 who} {
    variable ceff_passes
    variable ceff_tol
    set c     $c0
    set share 1.0
    set prev  0.0
    set damped 0
    set trace {}
    for {set k 1} {$k <= $ceff_passes} {incr k} {
        lassign [{*}$next $c] f payload
        if {![rc::finite $f] || !($f > 0)} {
            fail [format "%s: pass %d from Ceff %.4f fF gave '%s', not a capacitance above 0" $who $k [expr {$c*1e15}] $f]
        }
        lappend trace [list $c $f]
        set step [expr {$f - $c}]
        if {abs($step) < $ceff_tol * $c} {
            return [dict create ceff $c passes $k damped $damped trace $trace payload $payload]
        }
        if {$prev != 0.0 && ($step > 0) != ($prev > 0)} {
            set share [expr {$share / 2.0}]
            incr damped
        }
        set prev $step
        set c [expr {$c + $share * $step}]
    }
    set last {}
    foreach t [lrange $trace end-3 end] { lappend last [format "%.4f fF" [expr {[lindex $t 0]*1e15}]] }
    fail "$who: Ceff did not settle within 0.1% in $ceff_passes passes ($damped damped); its last values:\
          [join $last {, }]"
}

# one pass of the corrected form
# The Thevenin source fitted at C drives the pi. The next Ceff is the pi's charge at the
# pin's own 50% crossing over half the swing, c_near + 2 c_far v_far. Returns {NEXT FIT},
# FIT the source's fit with the pin's delay_pin, slew_pin and v_far.
proc ::stray_ledger::drive::charge_pass {pi tables edge slew ctotal cmd c} {
    set th [fit $tables $edge $slew $c $ctotal $cmd]
    set rd [dict get $th rd]
    set dt [dict get $th dt]
    set t0 [dict get $th t0]
    lassign [figures [step_terms [pin_tf $pi $rd]] $dt $t0] t50 pinslew
    set far [step_terms [pin_tf $pi $rd far]]
    set vfar [rc::response $far {*}[ramp_input $far $dt] [expr {$t50 - $t0}]]
    set next [expr {[dict get $pi c_near] + 2.0 * [dict get $pi c_far] * $vfar}]
    return [list $next [dict merge $th [dict create delay_pin $t50 slew_pin $pinslew v_far $vfar]]]
}

# ------------------------------------------------------------------------------------------
# The plan's first form
# ------------------------------------------------------------------------------------------

# Ceff of an ideal ramp
proc ::stray_ledger::drive::ceff_of {pi tr} {
    set cn [dict get $pi c_near]
    set cf [dict get $pi c_far]
    set tau [expr {2.0 * [dict get $pi R] * $cf}]
    if {$tau <= 0} { return [expr {$cn + $cf}] }
    set x [expr {$tr / $tau}]
    return [expr {$cn + $cf * (1.0 - (1.0 - exp(-$x)) / $x)}]
}

# Ceff matched with an ideal ramp
# The ramp is the slew table's at each Ceff, with no driver resistance. drive_net reports
# the table's delay at this Ceff beside the corrected form, gating nothing. Returns {ceff
# passes trace}, trace the {Ceff slew} of each pass.
proc ::stray_ledger::drive::ceff_ramp {pi tables edge slew cmd} {
    variable ceff_passes
    variable ceff_tol
    set c [expr {[dict get $pi c_near] + [dict get $pi c_far]}]
    set trace {}
    for {set k 1} {$k <= $ceff_passes} {incr k} {
        set s [look $tables $edge slew $slew $c]
        if {!($s > 0)} { fail [format "$cmd: the %s slew table gives %.4g ps at %.4g fF" $edge [expr {$s*1e12}] [expr {$c*1e15}]] }
        set cn [ceff_of $pi [expr {$s / 0.6}]]
        lappend trace [list $cn $s]
        if {abs($cn - $c) < $ceff_tol * $c} {
            return [dict create ceff $cn passes $k trace $trace]
        }
        set c $cn
    }
    set last {}
    foreach t [lrange $trace end-3 end] { lappend last [format "%.4f fF" [expr {[lindex $t 0]*1e15}]] }
    fail "$cmd: Ceff did not settle within 0.1% in $ceff_passes passes ($edge output, input slew\
          [format %.4g [expr {$slew*1e12}]] ps); its last values: [join $last {, }]"
}

# ------------------------------------------------------------------------------------------
# Thevenin driver
# ------------------------------------------------------------------------------------------

# one pole's crossing under a ramp
# During the ramp the crossing has no closed form. Newton's method from t = X DT + TAU comes
# down to it monotonically, because the left side t - TAU (1 - exp(-t / TAU)) is convex.
proc ::stray_ledger::drive::rc_cross {dt tau x} {
    variable newton_steps
    if {$dt <= 0} { return [expr {-$tau * log(1.0 - $x)}] }
    set vend [expr {($dt - $tau * (1.0 - exp(-$dt / $tau))) / $dt}]
    if {$x > $vend} {
        return [expr {$dt + $tau * log($tau * (1.0 - exp(-$dt / $tau)) / ($dt * (1.0 - $x)))}]
    }
    set t [expr {$x * $dt + $tau}]
    for {set i 0} {$i < $newton_steps} {incr i} {
        set e [expr {exp(-$t / $tau)}]
        set step [expr {($t - $tau * (1.0 - $e) - $x * $dt) / (1.0 - $e)}]
        set t [expr {$t - $step}]
        if {abs($step) <= 1e-12 * $t} { return $t }
    }
    fail [format "drive_net: the ramp's crossing of %g (ramp %.4g ps, tau %.4g ps) did not settle in %d Newton steps" \
              $x [expr {$dt*1e12}] [expr {$tau*1e12}] $newton_steps]
}

# one pole's t50 and slew
proc ::stray_ledger::drive::rc_figures {dt tau} {
    return [list [rc_cross $dt $tau 0.5] [expr {[rc_cross $dt $tau 0.8] - [rc_cross $dt $tau 0.2]}]]
}

# ramp time for a slew
# It returns 0, a step, where a step's own slew ln 4 TAU is already S or more.
proc ::stray_ledger::drive::dt_for {tau s} {
    variable bisect_steps
    set lo 0.0
    set hi [expr {$s / 0.6}]
    for {set i 0} {$i < $bisect_steps} {incr i} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[lindex [rc_figures $m $tau] 1] >= $s} { set hi $m } else { set lo $m }
    }
    return $lo
}

# Thevenin driver at (slew, Ceff)
# R_d is ln 2 times the delay table's slope in load at c_near + c_far, the rule of Dartu,
# Menezes and Pileggi as OpenSTA's dmp_ceff_elmore applies it: a CMOS pin's tail follows its
# linear-region resistance, about half of the delay-equivalent resistance slope / ln 2. A
# resistor driver R so gets (ln 2)^2 R = 0.48 R. Where ln 4 R_d Ceff already exceeds the
# table's slew, the source is a step and slew_fit says so.
# Returns {rd dt t0 tau slope delay slew slew_fit}.
proc ::stray_ledger::drive::fit {tables edge slew ceff ctotal cmd} {
    variable slope_span
    set d [look $tables $edge delay $slew $ceff]
    set s [look $tables $edge slew $slew $ceff]
    set ax [dict get $tables $edge delay index_2]
    set cf [dict get $tables cap_F]
    set lo_ax [expr {[lindex $ax 0] * $cf}]
    set hi_ax [expr {[lindex $ax end] * $cf}]
    set c1 [expr {$ctotal * (1.0 - $slope_span)}]
    set c2 [expr {$ctotal * (1.0 + $slope_span)}]
    if {$c1 < $lo_ax} { set c1 $ctotal }
    if {$c2 > $hi_ax} { set c2 $ctotal }
    if {$c2 <= $c1} {
        fail [format "%s: the %s delay table's slope at %.4f fF needs a load 5%% beside it inside the axis, %.4f to %.4f fF" \
                  $cmd $edge [expr {$ctotal*1e15}] [expr {$lo_ax*1e15}] [expr {$hi_ax*1e15}]]
    }
    set slope [expr {([look $tables $edge delay $slew $c2] - [look $tables $edge delay $slew $c1]) / ($c2 - $c1)}]
    if {!($slope > 0) || !($s > 0)} {
        fail [format "%s: at input slew %.4g ps the %s delay table's slope at %.4f fF is %.4g ohm and its slew at Ceff %.4g ps;\
                      a Thevenin driver needs both above 0" $cmd [expr {$slew*1e12}] $edge [expr {$ctotal*1e15}] $slope [expr {$s*1e12}]]
    }
    set rd [expr {log(2.0) * $slope}]
    set tau [expr {$rd * $ceff}]
    if {log(4.0) * $tau >= $s} {
        set dt 0.0
        set fit step
    } else {
        set dt [dt_for $tau $s]
        set fit ramp
    }
    lassign [rc_figures $dt $tau] t50
    return [dict create rd $rd dt $dt t0 [expr {$d - $t50}] tau $tau slope $slope delay $d slew $s slew_fit $fit]
}

# ------------------------------------------------------------------------------------------
# Responses as poles and residues
# ------------------------------------------------------------------------------------------

# A transfer function d + sum r / (s - p) is held as {d {{p r} ...}}, p and r complex
# {re im}. rc::response takes its step response's terms {pr pi kr ki}, k = r / p.

# source to pin or far end through the pi
# The two share the denominator 1 + b1 s + b2 s^2. The pin's numerator is 1 + s R c_far,
# the far end's 1.
proc ::stray_ledger::drive::pin_tf {pi rd {node pin}} {
    set cn [dict get $pi c_near]
    set cf [dict get $pi c_far]
    set r [dict get $pi R]
    set n1 [expr {$node eq "far" ? 0.0 : $r * $cf}]
    set b1 [expr {$r * $cf + $rd * ($cn + $cf)}]
    set b2 [expr {$rd * $r * $cn * $cf}]
    if {$b2 <= 1e-12 * $b1 * $b1} {
        # one pole
        return [list [list [expr {$n1 / $b1}] 0.0] [list [list [list [expr {-1.0 / $b1}] 0.0] \
                    [list [expr {(1.0 - $n1 / $b1) / $b1}] 0.0]]]]
    }
    set disc [expr {$b1 * $b1 - 4.0 * $b2}]
    set sq [expr {sqrt($disc)}]
    set p1 [expr {(-$b1 + $sq) / (2.0 * $b2)}]
    set p2 [expr {(-$b1 - $sq) / (2.0 * $b2)}]
    set terms {}
    foreach p [list $p1 $p2] q [list $p2 $p1] {
        lappend terms [list [list $p 0.0] [list [expr {(1.0 + $n1 * $p) / ($b2 * ($p - $q))}] 0.0]]
    }
    return [list {0.0 0.0} $terms]
}

# two-pole model as transfer function
proc ::stray_ledger::drive::twopole_tf {model} {
    set d 1.0
    set terms {}
    foreach t [rc::model_terms drive_net $model] {
        lassign $t pr pim kr ki
        set d [expr {$d + $kr}]
        lappend terms [list [list $pr $pim] [rc::cmul [list $kr $ki] [list $pr $pim]]]
    }
    return [list [list $d 0.0] $terms]
}

# product of two transfer functions
# The partial fractions divide by the difference of a pole of each, so two poles within
# coincident_tol of each other fail.
proc ::stray_ledger::drive::product {a b} {
    lassign $a da ta
    lassign $b db tb
    return [list [rc::cmul $da $db] [concat [product_terms $ta $db $tb] [product_terms $tb $da $ta]]]
}

# one side's terms of the product
proc ::stray_ledger::drive::product_terms {t d u} {
    variable coincident_tol
    set out {}
    foreach pt $t {
        lassign $pt p r
        set acc [rc::cmul $r $d]
        foreach qs $u {
            lassign $qs q s
            set diff [list [expr {[lindex $p 0] - [lindex $q 0]}] [expr {[lindex $p 1] - [lindex $q 1]}]]
            if {hypot([lindex $diff 0], [lindex $diff 1]) <= $coincident_tol * max(hypot([lindex $p 0], [lindex $p 1]), hypot([lindex $q 0], [lindex $q 1]))} {
                fail [format "drive_net: a pole of the pin's response, %.6g 1/s, and one of a load's model, %.6g 1/s, coincide" \
                          [lindex $p 0] [lindex $q 0]]
            }
            set acc [cadd $acc [rc::cdiv [rc::cmul $r $s] $diff]]
        }
        lappend out [list $p $acc]
    }
    return $out
}

# complex sum
proc ::stray_ledger::drive::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# step response's terms
proc ::stray_ledger::drive::step_terms {tf} {
    set out {}
    foreach t [lindex $tf 1] {
        lassign $t p r
        lassign [rc::cdiv $r $p] kr ki
        lappend out [list [lindex $p 0] [lindex $p 1] $kr $ki]
    }
    return $out
}

# slowest time constant
proc ::stray_ledger::drive::slowest {terms} {
    set slow 0.0
    foreach t $terms { set slow [expr {max($slow, -1.0 / [lindex $t 0])}] }
    return $slow
}

# input of a response
# A ramp shorter than 1e-6 of the slowest time constant is taken as a step, because the
# ramp's closed form divides by its time. Returns {INPUT DT} for rc::response.
proc ::stray_ledger::drive::ramp_input {terms dt} {
    if {$dt <= 1e-6 * [slowest $terms]} { return {step 0.0} }
    return [list ramp $dt]
}

# t50 and slew of a response
# Returns {t50 slew}, t50 from the input's 50% point with the ramp starting at T0.
proc ::stray_ledger::drive::figures {terms dt t0} {
    variable scan_points
    variable scan_tau
    variable bisect_steps

    # span of the search
    lassign [ramp_input $terms $dt] input dt
    set span [expr {$dt + $scan_tau * [slowest $terms]}]

    # first sample past each level
    set levels {0.2 0.5 0.8}
    set found [dict create]
    set prev 0.0
    for {set i 1} {$i <= $scan_points && [dict size $found] < 3} {incr i} {
        set t [expr {$span * $i / $scan_points}]
        set v [rc::response $terms $input $dt $t]
        foreach x $levels {
            if {![dict exists $found $x] && $v >= $x} { dict set found $x [list $prev $t] }
        }
        set prev $t
    }

    # bisection at each level
    foreach x $levels {
        if {![dict exists $found $x]} {
            fail [format "drive_net: the response does not reach %g within %.4g ps" $x [expr {$span*1e12}]]
        }
        lassign [dict get $found $x] lo hi
        for {set j 0} {$j < $bisect_steps} {incr j} {
            set m [expr {0.5 * ($lo + $hi)}]
            if {[rc::response $terms $input $dt $m] >= $x} { set hi $m } else { set lo $m }
        }
        set at($x) $hi
    }
    return [list [expr {$t0 + $at(0.5)}] [expr {$at(0.8) - $at(0.2)}]]
}

# ------------------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------------------

# one row at one edge and slew
# EXTRA (F) is added to each load's capacitance of the edge. GIVEN, a pi {c_near R c_far},
# is taken in place of G's, and the row then has no loads. Without CEFF the row holds the
# lumped figures alone.
proc ::stray_ledger::drive::point {g tables edge slew ceff cmd {extra 0.0} {given ""}} {

    # pi at the output edge
    if {$given ne ""} {
        set pi $given
    } else {
        set ge [edge_graph $g $edge $extra]
        if {[rc::check $ge] eq "tree"} {
            lassign [rc::admittance_moments $ge] y1 y2 y3
        } else {
            lassign [rc::mesh_admittance_moments $ge] y1 y2 y3
        }
        set pi [rc::pi $y1 $y2 $y3]
    }
    set ct [expr {[dict get $pi c_near] + [dict get $pi c_far]}]
    set who [format "%s: net %s, driver %s, input slew %.4g ps, %.4f fF in all, output %s" $cmd \
        [expr {$given ne "" ? "(a given pi)" : [dict get $g net]}] [dict get $tables cell] \
        [expr {$slew*1e12}] [expr {$ct*1e15}] $edge]
    check_point $tables $edge $slew $ct $who

    # lumped load
    set row [dict create slew $slew edge $edge pi $pi c_total $ct \
        delay_lumped [look $tables $edge delay $slew $ct] slew_lumped [look $tables $edge slew $slew $ct]]
    if {!$ceff} { return $row }

    # Ceff through R_d
    set ce [settle [list [namespace current]::charge_pass $pi $tables $edge $slew $ct $cmd] $ct $who]
    set c  [dict get $ce ceff]
    set th [dict get $ce payload]
    set rd [dict get $th rd]
    set dt [dict get $th dt]
    set t0 [dict get $th t0]

    # the plan's first form, beside
    set first [ceff_ramp $pi $tables $edge $slew $cmd]
    set cr [dict get $first ceff]

    # loads behind the pin
    set pin [pin_tf $pi $rd]
    set loads [dict create]
    set labels [dict create]
    if {$given ne ""} { set ge [dict create loads {}] }
    dict for {n ld} [dict get $ge loads] { dict set labels $n [dget $ld label $n] }
    if {$given ne ""} { set tms {} } else { set tms [rc::transfer_moments $ge] }
    dict for {n m} $tms {
        if {![dict exists $labels $n]} { continue }
        set model [rc::twopole {*}$m]
        lassign [figures [step_terms [product $pin [twopole_tf $model]]] $dt $t0] l50 lslew
        dict set loads [dict get $labels $n] [dict create node $n delay $l50 slew $lslew form [dict get $model form]]
    }

    return [dict merge $row [dict create \
        ceff         $c \
        passes       [dict get $ce passes] \
        damped       [dict get $ce damped] \
        rd           $rd \
        dt           $dt \
        t0           $t0 \
        slope        [dict get $th slope] \
        slew_fit     [dict get $th slew_fit] \
        v_far        [dict get $th v_far] \
        delay_ceff   [dict get $th delay_pin] \
        slew_model   [dict get $th slew_pin] \
        delay_table  [dict get $th delay] \
        slew_ceff    [dict get $th slew] \
        ceff_ramp    $cr \
        passes_ramp  [dict get $first passes] \
        delay_ramp   [look $tables $edge delay $slew $cr] \
        loads        $loads]]
}

# point inside the driver's axes
# The delay and slew tables of the edge must both hold SLEW and TOTAL; nothing is
# extrapolated, and a point outside fails naming it.
proc ::stray_ledger::drive::check_point {tables edge slew total who} {
    set ts [dict get $tables time_s]
    set cf [dict get $tables cap_F]
    foreach what {delay slew} {
        set t [dict get $tables $edge $what]
        foreach {value axis unit scale name} [list $slew index_1 ps 1e12 "input slew" $total index_2 fF 1e15 "load"] {
            set ax [dict get $t $axis]
            set k [expr {$axis eq "index_1" ? $ts : $cf}]
            set lo [expr {[lindex $ax 0] * $k}]
            set hi [expr {[lindex $ax end] * $k}]
            if {![rc::finite $value] || $value < $lo * (1 - 1e-9) || $value > $hi * (1 + 1e-9)} {
                fail [format "%s: the point's %s, %s %s, lies outside %s's %s %s axis, %.4g to %.4g %s" $who $name \
                    [expr {[rc::finite $value] ? [format %.4g [expr {$value * $scale}]] : "'$value'"}] $unit \
                    [dict get $tables cell] $edge $what [expr {$lo * $scale}] [expr {$hi * $scale}] $unit]
            }
        }
    }
}

# ------------------------------------------------------------------------------------------
# drive_net
# ------------------------------------------------------------------------------------------

# driver's tables at the session's corner
proc ::stray_ledger::drive::driver_tables {cmd cell pin} {
    set kit [need $cmd kit]
    set path [file join $::stray_ledger::root liberty sky130_[dict get $kit corner].lib]
    set lib [project_liberty $cmd $path]
    check_conditions $lib $kit $cmd
    return [tables $lib $cell $pin $cmd]
}

# output edge of an input edge
proc ::stray_ledger::drive::out_edge {tables in_edge} {
    switch -- [dict get $tables sense] {
        negative_unate { return [expr {$in_edge eq "rise" ? "fall" : "rise"}] }
        positive_unate { return $in_edge }
        default { fail "drive_net: timing_sense '[dict get $tables sense]' of [dict get $tables cell]; drive_net takes a unate arc" }
    }
}

# one point from -slew and -load
# SLEW in ps and LOAD in fF, the extra load at the net's loads in all. Returns {id given
# slew S total F}, TOTAL the net's Y1 and the extra.
proc ::stray_ledger::drive::given_point {cmd slew load y1} {
    if {![rc::finite $slew] || !($slew > 0)} { fail "$cmd: -slew '$slew' is not a slew in ps greater than 0" }
    if {![rc::finite $load] || $load < 0} { fail "$cmd: -load '$load' is not an extra load in fF of 0 or more" }
    return [dict create id given slew [expr {$slew * 1e-12}] total [expr {$y1 + $load * 1e-15}]]
}

proc ::stray_ledger::drive_net {args} {
    variable S

    # options
    set ceff 0
    set rest {}
    foreach a $args {
        if {$a eq "-ceff"} { set ceff 1 } else { lappend rest $a }
    }
    set o [parse_options drive_net $rest {-net required -driver required -pin required -slew "" -load ""}]
    set net  [dict get $o net]
    set cell [dict get $o driver]
    set pin  [dict get $o pin]

    # reduction and driver
    need drive_net reduce
    if {![dict exists $S reduce $net]} { fail "drive_net: net '$net' is not reduced; run reduce_net -net $net first" }
    set red [dict get $S reduce $net]
    check_stamp drive_net "reduction of $net" $red
    set tables [drive::driver_tables drive_net $cell $pin]
    set g [dict get $red graph]
    lassign [rc::admittance_moments $g] y1
    set nl [dict size [dict get $g loads]]

    # points
    if {[dict get $o slew] ne ""} {
        set load [expr {[dict get $o load] eq "" ? 0 : [dict get $o load]}]
        set points [list [drive::given_point drive_net [dict get $o slew] $load $y1]]
    } elseif {[dict get $o load] ne ""} {
        fail "drive_net: -load needs -slew; without both, drive_net runs the unseen points"
    } else {
        set points [grid::unseen_points $cell $y1]
    }

    # rows at both output edges
    set rows {}
    set lines [list [format "drive_net: net %s, driver %s (%s -> %s, %s), %s" $net $cell [dict get $tables input] $pin \
        [dict get $tables sense] [expr {$ceff ? "Ceff through R_d and the Thevenin driver" : "lumped load only"}]]]
    foreach p $points {
        set s [dict get $p slew]
        set extra [expr {([dict get $p total] - $y1) / $nl}]
        foreach edge {rise fall} {
            set r [dict merge [dict create id [dict get $p id] extra $extra] \
                       [drive::point $g $tables $edge $s $ceff drive_net $extra]]
            lappend rows $r
            lappend lines [format "drive_net:   %s, input slew %.2f ps, extra %.4f fF at each load, output %s: lumped %.4f fF:\
                delay %.3f ps, slew %.3f ps" [dict get $p id] [expr {$s*1e12}] [expr {$extra*1e15}] $edge \
                [expr {[dict get $r c_total]*1e15}] [expr {[dict get $r delay_lumped]*1e12}] [expr {[dict get $r slew_lumped]*1e12}]]
            if {$ceff} {
                lappend lines [format "drive_net:     Ceff %.4f fF (%d passes, %d damped): delay %.3f ps at the pin's 50%%;\
                    Thevenin R_d %.2f ohm, ramp %.3f ps from %.3f ps: pin slew %.3f ps" [expr {[dict get $r ceff]*1e15}] \
                    [dict get $r passes] [dict get $r damped] [expr {[dict get $r delay_ceff]*1e12}] [dict get $r rd] \
                    [expr {[dict get $r dt]*1e12}] [expr {[dict get $r t0]*1e12}] [expr {[dict get $r slew_model]*1e12}]]
                lappend lines [format "drive_net:     beside it, gating nothing: the table at that Ceff %.3f ps; the plan's\
                    first form, Ceff %.4f fF of an ideal ramp, table delay %.3f ps" [expr {[dict get $r delay_table]*1e12}] \
                    [expr {[dict get $r ceff_ramp]*1e15}] [expr {[dict get $r delay_ramp]*1e12}]]
                dict for {lab l} [dict get $r loads] {
                    lappend lines [format "drive_net:     load %s: two-pole \[%s\] behind the pin: delay %.3f ps, slew %.3f ps" \
                        $lab [dict get $l form] [expr {[dict get $l delay]*1e12}] [expr {[dict get $l slew]*1e12}]]
                }
            }
        }
    }

    # result and report
    set res [dict create net $net driver $cell pin $pin input [dict get $tables input] sense [dict get $tables sense] \
        ceff $ceff rows $rows stamp [stamp]]
    dict set S drive $net $res
    foreach l $lines { puts $l }
    write_atomic [file join [out_dir] drive.tcl] "# drive_net result, [join [stamp] { }]\n[list dict set drive $net $res]\n"
    return $res
}
