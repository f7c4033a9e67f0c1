# drive_net -net NET -driver CELL -pin PIN [-ceff] [-slew PS]
#
# The load that the driver's tables see, and the waveform behind it (architecture.md,
# Drive; second review, case 2). The driver's tables come from the project's Liberty at
# the session's corner, liberty/sky130_CORNER.lib (liberty.tcl's reader and lookup); the
# net's reduction from reduce_net. For each edge of the driver's output pin:
#
#   lumped     the tables at (input slew, c_near + c_far): delay and 20-80% slew
#   Ceff       (with -ceff) the effective capacitance by the plan's iteration: start at
#              c_near + c_far; each pass looks up the output slew at (input slew, Ceff),
#              takes the ramp time Tr = slew / 0.6, and sets
#                Ceff = c_near + c_far (1 - (2 R c_far / Tr) (1 - exp(-Tr / (2 R c_far))))
#              the capacitance that takes the pi's charge by the 50% point of a saturated
#              ramp; it stops when Ceff changes by under 0.1% and fails after 30 passes.
#              The driver's delay is the table's at (input slew, Ceff).
#   Thevenin   (with -ceff) a ramp source of 0-100% time dt, starting t0 after the input's
#              50% point, behind a resistance R_d, fitted to the tables at (input slew,
#              Ceff): R_d is ln 2 times the delay table's slope in load at c_near + c_far
#              (the rule of Dartu, Menezes and Pileggi as OpenSTA applies it; drive::fit
#              says why), and on a lumped Ceff the source gives the table's 20-80% slew
#              and 50% delay. The same source drives
#              the pi; the pin's 20-80% slew is that response's, and the pin's waveform
#              drives each load's two-pole model (reduce_net's, from the pin to the load):
#              the load's 50% delay from the driver's input and its 20-80% slew.
#
# Each output edge takes the pi and the two-pole models with the receivers' pin
# capacitance of that edge (rise_capacitance when the driver's output rises, so every
# receiver's input rises; fall_capacitance when it falls).
#
# Options
#   Option    Value   Meaning
#   -net      NET     a net that reduce_net has reduced
#   -driver   CELL    the driving cell, a cell of the project's Liberty
#   -pin      PIN     its output pin; the cell must have one timing arc to it, from one
#                     input pin, with no when
#   -ceff     (none)  run the Ceff iteration and the Thevenin model; without it only the
#                     lumped figures are given
#   -slew     PS      the input's 20-80% slew in ps; by default the driver's three unseen
#                     slews (liberty/grid.tcl), each a row
#
# Units: ps, fF, ohm in the report; the result dict is SI (s, F, ohm).
#
# Example
#   drive_net -net victim -driver sky130_fd_sc_hd__inv_4 -pin Y -ceff -slew 100
#
# Result: dict {net driver pin input sense rows}, each row a dict {slew edge c_total
# delay_lumped slew_lumped} and, with -ceff, {ceff passes rd dt t0 delay_ceff slew_model
# delay_pin loads}, loads a dict LABEL -> {node delay slew}. drive_net writes the report to
# out/CELL/CORNER/drive.tcl and keeps the result in the session (S drive NET).
#
# Limitations
#   One timing arc to PIN, from one input, with no when: inv_4 and clkbuf_8, the drivers
#   of the plan. A cell with more arcs to the pin fails, naming them.
#   A lookup outside a table's axes fails (liberty::lookup); nothing is extrapolated. The
#   slope of the delay table at Ceff needs Ceff 5% inside the load axis at one side.
#   R_d is half a CMOS driver's delay-equivalent resistance by rule, not by a fit of the
#   pin's tail, which no table holds. For a linear resistor driver the rule gives 0.48 R,
#   not R: the second review's case 2 (600 ohm into c_near 15 fF, R 900 ohm, c_far 300
#   fF) gets a pin slew of 80.0 ps against its true 323 ps (tests/drive_net.test,
#   drive_net-5, a listed miss). The rule that fits R_d to the slew table's slope at Ceff
#   returns R exactly there, and missed the 10% bound at 42 of 180 point-edges of the
#   kit's two drivers on five nets, against 14 of 180 for this rule (reports/thevenin_fit.md). The composite of the pin's response and a load's
#   two-pole model fails where a pole of one equals a pole of the other within 1e-6.

namespace eval ::stray_ledger::drive {
    namespace path ::stray_ledger
    # Ceff iteration: passes at most, relative change that stops it.
    variable ceff_passes 30
    variable ceff_tol 0.001
    # Thevenin fit: the half-width of the delay table's difference, as a fraction of the
    # load; bisection steps.
    variable slope_span 0.05
    variable bisect_steps 60
    variable newton_steps 50
    # Waveform crossings: samples over the search span; the span in slowest time constants.
    variable scan_points 1000
    variable scan_tau 20
    variable coincident_tol 1e-6
}

# ---- the driver's tables ------------------------------------------------------------

# drive::tables LIB CELL PIN CMD: the driver's arc to PIN from the parsed Liberty LIB: dict
# {cell input sense time_s cap_F rise {delay T slew T} fall {delay T slew T}}, T a table of
# liberty::table. A cell or pin that is missing, or a pin that is not an output, or more or
# fewer than one timing group to it, or a group with a when, fails, naming them.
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

# drive::look TABLES EDGE WHAT SLEW C: the table WHAT (delay or slew) of the output EDGE at
# input slew SLEW (s) and load C (F), in s. Outside the axes fails (liberty::lookup).
proc ::stray_ledger::drive::look {tables edge what slew c} {
    set ts [dict get $tables time_s]
    set cf [dict get $tables cap_F]
    set v [liberty::lookup [dict get $tables $edge $what] [expr {$slew / $ts}] [expr {$c / $cf}] \
               -cell [dict get $tables cell] -pin [dict get $tables input] -what "${edge} $what"]
    return [expr {$v * $ts}]
}

# drive::check_conditions LIB KIT CMD: the Liberty's nom_voltage and nom_temperature equal
# the session's corner (design review L1), else a failure naming both.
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

# ---- Ceff -----------------------------------------------------------------------------

# drive::ceff_of PI TR: the plan's Ceff for a saturated ramp of 0-100% time TR (s) on PI.
proc ::stray_ledger::drive::ceff_of {pi tr} {
    set cn [dict get $pi c_near]
    set cf [dict get $pi c_far]
    set tau [expr {2.0 * [dict get $pi R] * $cf}]
    if {$tau <= 0} { return [expr {$cn + $cf}] }
    set x [expr {$tr / $tau}]
    return [expr {$cn + $cf * (1.0 - (1.0 - exp(-$x)) / $x)}]
}

# drive::ceff PI TABLES EDGE SLEW CMD: the iteration. Returns dict {ceff passes trace}, trace
# the list of {Ceff slew} at each pass. 30 passes without converging fail, with the trace.
proc ::stray_ledger::drive::ceff {pi tables edge slew cmd} {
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

# ---- the Thevenin driver --------------------------------------------------------------

# drive::rc_cross DT TAU X: the time from the start of a 0-to-1 ramp of 0-100% time DT (0:
# a step) at which the ramp's response through one pole TAU first reaches X. After the
# ramp, v = 1 - (TAU / DT) (1 - exp(-DT / TAU)) exp(-(t - DT) / TAU), solved in closed form;
# during it, t - TAU (1 - exp(-t / TAU)) = X DT, solved by Newton's method from
# t = X DT + TAU, which the convex left side brings down to the root monotonically
# (newton_steps steps; the last step's change is checked under 1e-12 of the root).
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
# rc_figures DT TAU: {t50 slew} of that response, t50 from the ramp's start.
proc ::stray_ledger::drive::rc_figures {dt tau} {
    return [list [rc_cross $dt $tau 0.5] [expr {[rc_cross $dt $tau 0.8] - [rc_cross $dt $tau 0.2]}]]
}

# drive::dt_for TAU S: the ramp time DT >= 0 whose response through TAU has 20-80% slew S;
# the caller holds ln 4 TAU <= S (DT = 0 there).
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

# drive::fit TABLES EDGE SLEW CEFF CTOTAL CMD: the Thevenin driver at (SLEW, CEFF): dict {rd
# dt t0 tau slope delay slew slew_fit}.
#   R_d    ln 2 times the delay table's slope in load at CTOTAL (c_near + c_far), a
#          central difference over +-5% of it (one side where the other leaves the axis):
#          the rule of Dartu, Menezes and Pileggi as OpenSTA's dmp_ceff_elmore applies it
#          (dcalc/DmpCeff.cc, gateModelRd). A CMOS driver's delay grows with its load as
#          through a resistance R_eq = slope / ln 2; the pin's tail on a shielded net is
#          set by its linear-region resistance, about half of R_eq (long-channel square
#          law: (V_DD - V_t) / (2 I_sat) against about 3 V_DD / (4 I_sat)); ln 2 R_eq =
#          0.48 R_eq. A linear resistor driver's R is not recovered (0.48 R; limitations).
#   dt     the ramp time whose response through tau = R_d CEFF has the table's 20-80% slew
#          at CEFF; 0 (a step) where ln 4 tau already exceeds it, and slew_fit says so
#   t0     delay - t50, the ramp's start from the input's 50% point, so that the model's 50%
#          delay on CEFF is the table's
# A slope that is not above 0 fails, naming the point.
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

# ---- responses as poles and residues ----------------------------------------------------
# A transfer function H(s) = d + sum r_i / (s - p_i) is held as {d {{p r} ...}}, p and r
# complex {re im}. Its step response is H(0) + sum (r_i / p_i) e^(p_i t); rc::response takes
# the terms {pr pi kr ki} with k = r / p, for H(0) = 1.

# drive::pin_tf PI RD: source to pin through RD into the pi: (1 + s R c_far) / (1 + b1 s + b2 s^2),
# b1 = R c_far + RD (c_near + c_far), b2 = RD R c_near c_far.
proc ::stray_ledger::drive::pin_tf {pi rd} {
    set cn [dict get $pi c_near]
    set cf [dict get $pi c_far]
    set r [dict get $pi R]
    set n1 [expr {$r * $cf}]
    set b1 [expr {$r * $cf + $rd * ($cn + $cf)}]
    set b2 [expr {$rd * $r * $cn * $cf}]
    if {$b2 <= 1e-12 * $b1 * $b1} {
        # one pole: (1 + n1 s) / (1 + b1 s) = n1/b1 + ((1 - n1/b1)/b1) / (s + 1/b1)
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

# drive::twopole_tf MODEL: a load's two-pole model (rc::twopole) as {d terms}: its step
# response 1 + sum k e^(pt) gives H(s) = (1 + sum k) + sum k p / (s - p).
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

# drive::product A B: the product of two transfer functions {d terms}. Two poles equal
# within coincident_tol fail.
#   A B = d_A d_B + sum over A's poles p of (r d_B + sum over B's (q, s) of r s / (p - q)) / (s - p)
#                 + the same with A and B exchanged,
# from r s / ((s - p)(s - q)) = r s / (p - q) (1 / (s - p) - 1 / (s - q)).
proc ::stray_ledger::drive::product {a b} {
    lassign $a da ta
    lassign $b db tb
    return [list [rc::cmul $da $db] [concat [product_terms $ta $db $tb] [product_terms $tb $da $ta]]]
}
# product_terms T D U: for each pole p (residue r) of T, {p  r D + sum over U's (q, s) of
# r s / (p - q)}; a pole of U within coincident_tol of p fails.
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
proc ::stray_ledger::drive::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# drive::step_terms TF: the terms {pr pi kr ki} of rc::response, k = r / p.
proc ::stray_ledger::drive::step_terms {tf} {
    set out {}
    foreach t [lindex $tf 1] {
        lassign $t p r
        lassign [rc::cdiv $r $p] kr ki
        lappend out [list [lindex $p 0] [lindex $p 1] $kr $ki]
    }
    return $out
}

# drive::figures TERMS DT T0: {t50 slew} of the response to the source ramp (0-100% time
# DT, 0 a step; a DT under 1e-6 of the slowest time constant is taken as a step), t50 from
# the input's 50% point (the ramp starts at T0). The response is
# sampled at scan_points times over DT + scan_tau slowest time constants; each level (20%,
# 50%, 80%) is found by bisection in the first interval that reaches it. A level not
# reached fails.
proc ::stray_ledger::drive::figures {terms dt t0} {
    variable scan_points
    variable scan_tau
    variable bisect_steps
    set slow 0.0
    foreach t $terms { set slow [expr {max($slow, -1.0 / [lindex $t 0])}] }
    # A ramp shorter than 1e-6 of the slowest time constant is a step (the ramp's closed
    # form divides by its time).
    if {$dt <= 1e-6 * $slow} { set dt 0.0 }
    set span [expr {$dt + $scan_tau * $slow}]
    set input [expr {$dt > 0 ? "ramp" : "step"}]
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

# ---- one point ---------------------------------------------------------------------------

# drive::point G TABLES EDGE SLEW CEFF CMD: one row for the output EDGE at input slew SLEW on
# the net G (a reduced graph whose loads carry cpin_rise and cpin_fall; any extra load
# already in cpin stays). With CEFF 1, the Ceff iteration, the Thevenin model, the pin's slew
# and the loads. Returns the row dict (SI). EXTRA (F) is added to each load's cpin. GIVEN,
# when not empty, is a pi {c_near R c_far} taken in place of G's (no loads then).
proc ::stray_ledger::drive::point {g tables edge slew ceff cmd {extra 0.0} {given ""}} {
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
    set row [dict create slew $slew edge $edge pi $pi c_total $ct \
        delay_lumped [look $tables $edge delay $slew $ct] slew_lumped [look $tables $edge slew $slew $ct]]
    if {!$ceff} { return $row }
    set ce [ceff $pi $tables $edge $slew $cmd]
    set c [dict get $ce ceff]
    set th [fit $tables $edge $slew $c $ct $cmd]
    set rd [dict get $th rd]
    set dt [dict get $th dt]
    set t0 [dict get $th t0]
    set pin [pin_tf $pi $rd]
    lassign [figures [step_terms $pin] $dt $t0] pin50 pinslew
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
    return [dict merge $row [dict create ceff $c passes [dict get $ce passes] rd $rd dt $dt t0 $t0 \
        delay_ceff [dict get $th delay] slew_ceff [dict get $th slew] slope [dict get $th slope] slew_fit [dict get $th slew_fit] \
        slew_model $pinslew delay_pin $pin50 loads $loads]]
}

# drive::driver_tables CMD CELL PIN: the session's Liberty for CELL's arc to PIN, checked
# against the session's corner.
proc ::stray_ledger::drive::driver_tables {cmd cell pin} {
    set kit [need $cmd kit]
    set path [file join $::stray_ledger::root liberty sky130_[dict get $kit corner].lib]
    set lib [project_liberty $cmd $path]
    check_conditions $lib $kit $cmd
    return [tables $lib $cell $pin $cmd]
}

# drive::out_edge TABLES IN_EDGE: the output edge for the input edge IN_EDGE.
proc ::stray_ledger::drive::out_edge {tables in_edge} {
    switch -- [dict get $tables sense] {
        negative_unate { return [expr {$in_edge eq "rise" ? "fall" : "rise"}] }
        positive_unate { return $in_edge }
        default { fail "drive_net: timing_sense '[dict get $tables sense]' of [dict get $tables cell]; drive_net takes a unate arc" }
    }
}

proc ::stray_ledger::drive_net {args} {
    variable S
    set ceff 0
    set rest {}
    foreach a $args {
        if {$a eq "-ceff"} { set ceff 1 } else { lappend rest $a }
    }
    set o [parse_options drive_net $rest {-net required -driver required -pin required -slew ""}]
    set net [dict get $o net]
    set cell [dict get $o driver]
    set pin [dict get $o pin]
    need drive_net reduce
    if {![dict exists $S reduce $net]} { fail "drive_net: net '$net' is not reduced; run reduce_net -net $net first" }
    set red [dict get $S reduce $net]
    check_stamp drive_net "reduction of $net" $red
    set tables [drive::driver_tables drive_net $cell $pin]
    if {[dict get $o slew] eq ""} {
        set slews [grid::unseen_slews $cell]
    } else {
        set v [dict get $o slew]
        if {![string is double -strict $v] || !($v > 0)} { fail "drive_net: -slew '$v' is not a slew in ps greater than 0" }
        set slews [list [expr {$v * 1e-12}]]
    }
    set g [dict get $red graph]
    set rows {}
    set lines [list [format "drive_net: net %s, driver %s (%s -> %s, %s), %s" $net $cell [dict get $tables input] $pin \
        [dict get $tables sense] [expr {$ceff ? "Ceff and Thevenin driver" : "lumped load only"}]]]
    foreach s $slews {
        foreach edge {rise fall} {
            set r [drive::point $g $tables $edge $s $ceff drive_net]
            lappend rows $r
            lappend lines [format "drive_net:   input slew %.2f ps, output %s: lumped %.4f fF: delay %.3f ps, slew %.3f ps" \
                [expr {$s*1e12}] $edge [expr {[dict get $r c_total]*1e15}] [expr {[dict get $r delay_lumped]*1e12}] \
                [expr {[dict get $r slew_lumped]*1e12}]]
            if {$ceff} {
                lappend lines [format "drive_net:     Ceff %.4f fF (%d passes): delay %.3f ps; Thevenin R_d %.2f ohm, ramp %.3f ps from %.3f ps:\
                    pin slew %.3f ps (pin 50%% at %.3f ps)" [expr {[dict get $r ceff]*1e15}] [dict get $r passes] \
                    [expr {[dict get $r delay_ceff]*1e12}] [dict get $r rd] [expr {[dict get $r dt]*1e12}] \
                    [expr {[dict get $r t0]*1e12}] [expr {[dict get $r slew_model]*1e12}] [expr {[dict get $r delay_pin]*1e12}]]
                dict for {lab l} [dict get $r loads] {
                    lappend lines [format "drive_net:     load %s: two-pole \[%s\] behind the pin: delay %.3f ps, slew %.3f ps" \
                        $lab [dict get $l form] [expr {[dict get $l delay]*1e12}] [expr {[dict get $l slew]*1e12}]]
                }
            }
        }
    }
    set res [dict create net $net driver $cell pin $pin input [dict get $tables input] sense [dict get $tables sense] \
        ceff $ceff rows $rows stamp [stamp]]
    dict set S drive $net $res
    foreach l $lines { puts $l }
    write_atomic [file join [out_dir] drive.tcl] "# drive_net result, [join [stamp] { }]\n[list dict set drive $net $res]\n"
    return $res
}
