# ==========================================================================================
# drive_net.test  tests of drive_net and its Ceff
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------------------
# Hand tables
# ------------------------------------------------------------------------------------------

# Hand tables are Liberty tables as liberty::table returns them (ns, pF), with variable_1
# input_net_transition.
proc tbl {ax1 ax2 rows} {
    dict create variable_1 input_net_transition variable_2 total_output_net_capacitance \
        index_1 $ax1 index_2 $ax2 values $rows
}
# driver's tables, both edges alike
proc tables {delay slew} {
    dict create cell nokit_cell input A sense negative_unate time_s 1e-9 cap_F 1e-12 \
        rise [dict create delay $delay slew $slew] fall [dict create delay $delay slew $slew]
}
# a step behind R ohm
# The delay is ln 2 R C and the slew ln 4 R C at any input slew.
proc linear_tables {R ax2} {
    foreach what {delay slew} k [list [expr {log(2)}] [expr {log(4)}]] {
        set row {}
        foreach c $ax2 { lappend row [expr {$k * $R * $c * 1e-12 / 1e-9}] }
        set t($what) [tbl {0.001 0.01} $ax2 [list $row $row]]
    }
    return [tables $t(delay) $t(slew)]
}

test drive_net-1 {the Ceff formula at one point by hand: c_near 10 fF, c_far 100 fF, R 1000 ohm, Tr 200 ps gives 10 + 100 exp(-1) fF} -body {
    set pi [dict create c_near 10e-15 R 1000.0 c_far 100e-15]
    format %.4f [expr {[::stray_ledger::drive::ceff_of $pi 200e-12] * 1e15}]
} -result [format %.4f [expr {10 + 100 * exp(-1)}]]

test drive_net-2 {the first form: a pi with c_far = 0 returns c_near in one pass} -body {
    set pi [dict create c_near 37e-15 R 500.0 c_far 0.0]
    set r [::stray_ledger::drive::ceff_ramp $pi [linear_tables 600.0 {0.001 0.1 0.2}] rise 5e-12 t]
    list [format %.3f [expr {[dict get $r ceff] * 1e15}]] [dict get $r passes]
} -result {37.000 1}

test drive_net-3 {the first form's 30-pass limit fails on a case built not to converge: a slew table that falls from 1 ns to 10 ps between 50 and 60 fF makes Ceff swing between two values} -body {
    set sl [tbl {0.001 0.01} {0.001 0.050 0.060 0.2} {{1.0 1.0 0.01 0.01} {1.0 1.0 0.01 0.01}}]
    set dl [tbl {0.001 0.01} {0.001 0.050 0.060 0.2} {{0.1 0.1 0.1 0.1} {0.1 0.1 0.1 0.1}}]
    set pi [dict create c_near 10e-15 R 1000.0 c_far 100e-15]
    ::stray_ledger::drive::ceff_ramp $pi [tables $dl $sl] rise 5e-12 t
} -returnCodes error -match glob -result {t: Ceff did not settle within 0.1% in 30 passes*14.0533 fF, 98.0029 fF*}

# The Thevenin fit at one point by hand. A ramp of dt = 100 ps behind R = 500 ohm into C:
# its 50% time and 20-80% slew come from the closed form v(t) = (t - tau (1 - exp(-t/tau)))/dt
# during the ramp and 1 - (tau/dt)(1 - exp(-dt/tau)) exp(-(t - dt)/tau) after it, solved here
# by plain bisection. The tables: the delay rises with the load by (500 / ln 2) ohm, so that
# R_d = ln 2 x slope = 500 ohm, and is 20 ps + t50 at C0 = 50 fF; the slew is the model's at
# C0 everywhere. The fit at (any slew, C0), with c_near + c_far = 60 fF, must return R 500
# ohm, dt 100 ps, t0 20 ps.
proc hand_v {dt tau t} {
    if {$t <= 0} { return 0.0 }
    if {$t <= $dt} { return [expr {($t - $tau * (1 - exp(-$t / $tau))) / $dt}] }
    return [expr {1 - $tau / $dt * (1 - exp(-$dt / $tau)) * exp(-($t - $dt) / $tau)}]
}
proc hand_cross {dt tau x} {
    set lo 0.0; set hi [expr {$dt + 60 * $tau}]
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {[hand_v $dt $tau $m] >= $x} { set hi $m } else { set lo $m }
    }
    return $hi
}
proc hand_figs {dt R C} {
    set tau [expr {$R * $C}]
    list [hand_cross $dt $tau 0.5] [expr {[hand_cross $dt $tau 0.8] - [hand_cross $dt $tau 0.2]}]
}
test drive_net-4 {the Thevenin fit at one table point against a hand calculation: R_d 500 ohm, ramp 100 ps, start 20 ps} -body {
    set C0 50e-15
    lassign [hand_figs 100e-12 500.0 $C0] t50 s0
    set k [expr {500.0 / log(2)}]
    set ax2 {0.001 0.04 0.06 0.1}
    set drow {}; set srow {}
    foreach c $ax2 {
        set cc [expr {$c * 1e-12}]
        lappend drow [expr {(20e-12 + $t50 + $k * ($cc - $C0)) / 1e-9}]
        lappend srow [expr {$s0 / 1e-9}]
    }
    set tb [tables [tbl {0.001 0.01} $ax2 [list $drow $drow]] [tbl {0.001 0.01} $ax2 [list $srow $srow]]]
    set f [::stray_ledger::drive::fit $tb rise 5e-12 $C0 60e-15 t]
    list [format %.3f [dict get $f rd]] [format %.3f [expr {[dict get $f dt] * 1e12}]] [format %.3f [expr {[dict get $f t0] * 1e12}]] [dict get $f slew_fit]
} -result {500.000 100.000 20.000 ramp}

test drive_net-5 {the second review's shielded case: a 600 ohm driver on c_near 15 fF, R 900 ohm, c_far 300 fF; the table's slew at the corrected Ceff is 23.4 ps; the Thevenin slew at the pin within 10% of the true 323 ps (a listed miss: the rule gives R_d 0.48 x 600 ohm)} -body {
    set tb [linear_tables 600.0 {0.001 0.1 0.2 0.3 0.4 0.5}]
    set pi [dict create c_near 15e-15 R 900.0 c_far 300e-15]
    set r [::stray_ledger::drive::point [dict create] $tb rise 5e-12 1 t 0.0 $pi]
    set err [expr {100.0 * abs([dict get $r slew_model] - 323e-12) / 323e-12}]
    list [format %.1f [expr {[dict get $r slew_ceff] * 1e12}]] [expr {$err < 10}]
} -result {23.4 1}

test drive_net-5b {the shielded case's figures under the rule: R_d ln 2 x ln 2 x 600 ohm = 288.27 ohm, the pin slew 81.2 ps} -body {
    set tb [linear_tables 600.0 {0.001 0.1 0.2 0.3 0.4 0.5}]
    set pi [dict create c_near 15e-15 R 900.0 c_far 300e-15]
    set r [::stray_ledger::drive::point [dict create] $tb rise 5e-12 1 t 0.0 $pi]
    list [format %.2f [dict get $r rd]] [format %.1f [expr {[dict get $r slew_model] * 1e12}]]
} -result {288.27 81.2}

test drive_net-6 {the true slew of the shielded case by hand: a step behind 600 ohm into the pi, two real poles, the 20% and 80% crossings by bisection of the closed form} -body {
    # H = (1 + s R cf) / (1 + b1 s + b2 s^2); step response 1 + k1 e^(p1 t) + k2 e^(p2 t)
    set cn 15e-15; set R 900.0; set cf 300e-15; set Rd 600.0
    set b1 [expr {$R * $cf + $Rd * ($cn + $cf)}]; set b2 [expr {$Rd * $R * $cn * $cf}]
    set sq [expr {sqrt($b1 * $b1 - 4 * $b2)}]
    set p1 [expr {(-$b1 + $sq) / (2 * $b2)}]; set p2 [expr {(-$b1 - $sq) / (2 * $b2)}]
    set k1 [expr {(1 + $R * $cf * $p1) / ($b2 * $p1 * ($p1 - $p2))}]
    set k2 [expr {(1 + $R * $cf * $p2) / ($b2 * $p2 * ($p2 - $p1))}]
    foreach x {0.2 0.8} {
        set lo 0.0; set hi 1e-8
        for {set i 0} {$i < 200} {incr i} {
            set m [expr {($lo + $hi) / 2}]
            if {1 + $k1 * exp($p1 * $m) + $k2 * exp($p2 * $m) >= $x} { set hi $m } else { set lo $m }
        }
        set t($x) $hi
    }
    format %.1f [expr {($t(0.8) - $t(0.2)) * 1e12}]
} -result 323.1

test drive_net-7 {the ramp through one pole: the closed-form crossings equal a bisection of the waveform, during the ramp and after it} -body {
    set out {}
    foreach x {0.2 0.5 0.8} {
        lappend out [format %.4f [expr {[::stray_ledger::drive::rc_cross 100e-12 30e-12 $x] * 1e12}]] \
                    [format %.4f [expr {[hand_cross 100e-12 30e-12 $x] * 1e12}]]
    }
    set out
} -result [apply {{} {
    set o {}
    foreach x {0.2 0.5 0.8} { set v [format %.4f [expr {[hand_cross 100e-12 30e-12 $x] * 1e12}]]; lappend o $v $v }
    return $o
}}]

test drive_net-8 {two poles in cascade: the pin through 1 kohm into 100 fF (no c_far), then a load's one-pole model of 50 ps; the composite step's 50% time equals the closed form 1 - (a e^(-t/a) - b e^(-t/b)) / (a - b) within 1 fs} -body {
    set pin [::stray_ledger::drive::pin_tf [dict create c_near 100e-15 R 0.0 c_far 0.0] 1000.0]
    set model [dict create form 1/2 kind one poles [list [expr {-1.0 / 50e-12}]] residues {-1.0}]
    set c [::stray_ledger::drive::product $pin [::stray_ledger::drive::twopole_tf $model]]
    lassign [::stray_ledger::drive::figures [::stray_ledger::drive::step_terms $c] 0.0 0.0] t50
    set a 100e-12; set b 50e-12
    set lo 0.0; set hi 1e-9
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {1 - ($a * exp(-$m / $a) - $b * exp(-$m / $b)) / ($a - $b) >= 0.5} { set hi $m } else { set lo $m }
    }
    expr {abs($t50 - $hi) < 1e-15}
} -result 1

test drive_net-9 {a pole of the pin and one of a load that coincide fail} -body {
    set pin [::stray_ledger::drive::pin_tf [dict create c_near 50e-15 R 0.0 c_far 0.0] 1000.0]
    set model [dict create form 1/2 kind one poles [list [expr {-1.0 / 50e-12}]] residues {-1.0}]
    ::stray_ledger::drive::product $pin [::stray_ledger::drive::twopole_tf $model]
} -returnCodes error -match glob -result {drive_net: a pole of the pin's response*coincide}

test drive_net-10 {a Liberty whose nom_voltage differs from the session's corner fails, naming both} -body {
    set lib [::stray_ledger::liberty::parse "library (x) {\n nom_voltage : 1.6 ;\n nom_temperature : 25 ;\n nom_process : 1 ;\n}\n"]
    ::stray_ledger::drive::check_conditions $lib [dict create corner tt vdd 1.80 temp 25] drive_net
} -returnCodes error -result {drive_net: the Liberty's nom_voltage is 1.6 V; the session's corner tt is 1.80 V}

test drive_net-11 {a Liberty whose nom_temperature differs fails, naming both} -body {
    set lib [::stray_ledger::liberty::parse "library (x) {\n nom_voltage : 1.8 ;\n nom_temperature : 100 ;\n nom_process : 1 ;\n}\n"]
    ::stray_ledger::drive::check_conditions $lib [dict create corner tt vdd 1.80 temp 25] drive_net
} -returnCodes error -result {drive_net: the Liberty's nom_temperature is 100 C; the session's corner tt is 25 C}

test drive_net-12 {a lookup past the load axis fails, naming cell, pin and value; nothing is extrapolated} -body {
    ::stray_ledger::drive::look [linear_tables 600.0 {0.001 0.1 0.2}] rise slew 5e-12 250e-15
} -returnCodes error -match glob -result {liberty::lookup: cell nokit_cell pin A rise slew: total_output_net_capacitance 0.25* is outside the table's axis*}

test drive_net-13 {the output edge follows the arc's sense; a non-unate arc fails} -body {
    set tb [linear_tables 600.0 {0.001 0.1}]
    set a [list [::stray_ledger::drive::out_edge $tb rise] [::stray_ledger::drive::out_edge [dict set tb sense positive_unate] rise]]
    dict set tb sense non_unate
    lappend a [catch {::stray_ledger::drive::out_edge $tb rise} m] $m
} -result {fall rise 1 {drive_net: timing_sense 'non_unate' of nokit_cell; drive_net takes a unate arc}}

test drive_net-14 {a delay table that does not rise with the load has no Thevenin fit, and fails naming the point} -body {
    set ax2 {0.001 0.05 0.1}
    set tb [tables [tbl {0.001 0.01} $ax2 {{0.03 0.03 0.03} {0.03 0.03 0.03}}] [tbl {0.001 0.01} $ax2 {{0.01 0.02 0.03} {0.01 0.02 0.03}}]]
    ::stray_ledger::drive::fit $tb rise 5e-12 40e-15 75e-15 t
} -returnCodes error -match glob -result {t: at input slew 5 ps the rise delay table's slope at 75.0000 fF is 0 ohm*}

# ------------------------------------------------------------------------------------------
# Ceff through the driver's resistance
# ------------------------------------------------------------------------------------------

# tables that bend in both axes
# delay = 10 ps + 0.2 slew + 2000 ohm C + 3 ns/pF^2 C^2, slew = 5 ps + 0.3 slew + 3000 ohm C
# + 2 ns/pF^2 C^2, on a grid of 5 to 500 ps and 1 to 400 fF.
proc bent_tables {} {
    set ax1 {0.005 0.05 0.5}
    set ax2 {0.001 0.02 0.05 0.1 0.2 0.4}
    foreach what {delay slew} {
        set rows {}
        foreach s $ax1 {
            set row {}
            foreach c $ax2 {
                lappend row [expr {$what eq "delay" ? 0.01 + 0.2 * $s + 2.0 * $c + 3.0 * $c * $c \
                                                    : 0.005 + 0.3 * $s + 3.0 * $c + 2.0 * $c * $c}]
            }
            lappend rows $row
        }
        set t($what) [tbl $ax1 $ax2 $rows]
    }
    return [tables $t(delay) $t(slew)]
}

test drive_net-20 {on a lumped load (R = 0) the delay equals the table's at c_total within 0.1%, in one pass} -body {
    set tb [bent_tables]
    set out {}
    foreach pi [list [dict create c_near 30e-15 R 0.0 c_far 30e-15] [dict create c_near 150e-15 R 0.0 c_far 120e-15]] {
        set r [::stray_ledger::drive::point [dict create] $tb rise 20e-12 1 t 0.0 $pi]
        set want [::stray_ledger::drive::look $tb rise delay 20e-12 [dict get $r c_total]]
        lappend out [expr {abs([dict get $r delay_ceff] - $want) <= 1e-3 * $want}] [dict get $r passes] \
            [format %.4f [expr {[dict get $r ceff] / [dict get $r c_total]}]]
    }
    set out
} -result {1 1 1.0000 1 1 1.0000}

test drive_net-21 {on a lumped load (c_far = 0) the delay equals the table's at c_total within 0.1%, in one pass} -body {
    set tb [bent_tables]
    set r [::stray_ledger::drive::point [dict create] $tb fall 100e-12 1 t 0.0 [dict create c_near 60e-15 R 800.0 c_far 0.0]]
    set want [::stray_ledger::drive::look $tb fall delay 100e-12 60e-15]
    list [expr {abs([dict get $r delay_ceff] - $want) <= 1e-3 * $want}] [dict get $r passes]
} -result {1 1}

test drive_net-22 {a shielded pi settles below c_total and above c_near, undamped, and its delay lies below the lumped table's} -body {
    set r [::stray_ledger::drive::point [dict create] [bent_tables] rise 20e-12 1 t 0.0 [dict create c_near 20e-15 R 2000.0 c_far 200e-15]]
    list [expr {[dict get $r ceff] > 20e-15 && [dict get $r ceff] < 220e-15}] [dict get $r damped] \
         [expr {[dict get $r delay_ceff] < [dict get $r delay_lumped]}]
} -result {1 0 1}

# The corrected form's pass at one point against ngspice. The tables are built as for
# drive_net-4 so that the fit is R_d 600 ohm, a ramp of 100 ps, starting 20 ps after the
# input's 50% point; ngspice drives the same ramp through 600 ohm into the pi. The pin's 50%
# crossing must agree within 0.5%, and the far end's voltage there, from which the next
# Ceff comes, within 0.5% of the swing.
proc spice_pi_deck {rd dt start pi} {
    set lines [list "* deliberate hand deck: a ramp behind R_d into a pi" \
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear" \
        "vsrc src 0 PWL(0 0 $start 0 [expr {$start + $dt}] 1)" \
        "rd src pin $rd" \
        "cnear pin 0 [dict get $pi c_near]" \
        "rpi pin far [dict get $pi R]" \
        "cfar far 0 [dict get $pi c_far]" \
        ".tran 0.05p 3n 0 0.05p" \
        ".meas tran t50 WHEN v(pin)=0.5 CROSS=1" \
        ".meas tran vfar FIND v(far) WHEN v(pin)=0.5 CROSS=1" \
        ".end"]
    return [join $lines \n]
}

test drive_net-23 {one pass of the corrected form against ngspice: the pin's 50% crossing within 0.5%, the far end's level there within 0.5% of the swing} -body {
    set C0 100e-15
    set rd 600.0
    lassign [hand_figs 100e-12 $rd $C0] t50 s0
    set k [expr {$rd / log(2)}]
    set ax2 {0.001 0.05 0.1 0.2 0.4}
    set drow {}; set srow {}
    foreach c $ax2 {
        set cc [expr {$c * 1e-12}]
        lappend drow [expr {(20e-12 + $t50 + $k * ($cc - $C0)) / 1e-9}]
        lappend srow [expr {$s0 / 1e-9}]
    }
    set tb [tables [tbl {0.001 0.01} $ax2 [list $drow $drow]] [tbl {0.001 0.01} $ax2 [list $srow $srow]]]
    set pi [dict create c_near 15e-15 R 900.0 c_far 300e-15]
    lassign [::stray_ledger::drive::charge_pass $pi $tb rise 5e-12 315e-15 t $C0] next fit
    set r [::stray_ledger::pool::run [file join $::env(SL_OUT) drive_net_pass] \
        [list [list pass [spice_pi_deck $rd [dict get $fit dt] 200e-12 $pi]]] -expect {t50 vfar}]
    set spice50 [expr {[dict get $r pass t50] - 200e-12}]
    set model50 [expr {[dict get $fit delay_pin] - [dict get $fit t0]}]
    list [format %.1f [dict get $fit rd]] [format %.2f [expr {[dict get $fit dt]*1e12}]] [format %.2f [expr {[dict get $fit t0]*1e12}]] \
        [expr {abs($model50 - $spice50) <= 0.005 * $spice50}] [expr {abs([dict get $fit v_far] - [dict get $r pass vfar]) <= 0.005}] \
        [expr {abs($next - (15e-15 + 2 * 300e-15 * [dict get $fit v_far])) < 1e-20}]
} -result {600.0 100.00 20.00 1 1 1}

# maps for the fixed point
# steady_map counts its calls in ::map_calls; each call before the Nth moves C up by 1%, the
# Nth by 0.05%. swing_map returns A - K (C - A), which oscillates and grows for K > 1.
proc steady_map {n c} {
    incr ::map_calls
    return [list [expr {$::map_calls < $n ? $c * 1.01 : $c * 1.0005}] call$::map_calls]
}
proc swing_map {a k c} {
    return [list [expr {$a - $k * ($c - $a)}] {}]
}

test drive_net-24 {a case that needs damping: a map whose plain iteration grows by 1.5 a pass settles within 0.1% once damped} -body {
    set c 110e-15
    for {set i 0} {$i < 30} {incr i} { set c [lindex [swing_map 100e-15 1.5 $c] 0] }
    set plain [expr {abs($c - 100e-15) > 1e-12}]
    set r [::stray_ledger::drive::settle [list swing_map 100e-15 1.5] 110e-15 t]
    list $plain [expr {abs([dict get $r ceff] - 100e-15) < 1e-3 * 100e-15}] [expr {[dict get $r damped] > 0}]
} -result {1 1 1}

test drive_net-25 {a Ceff that settles at the 30th pass is taken} -body {
    set ::map_calls 0
    set r [::stray_ledger::drive::settle [list steady_map 30] 100e-15 t]
    list [dict get $r passes] [dict get $r payload] [dict get $r damped]
} -result {30 call30 0}

test drive_net-26 {a Ceff that would settle at the 31st pass fails, with the point named} -body {
    set ::map_calls 0
    ::stray_ledger::drive::settle [list steady_map 31] 100e-15 "drive_net: net w, driver nokit_cell, input slew 20 ps"
} -returnCodes error -match glob -result {drive_net: net w, driver nokit_cell, input slew 20 ps: Ceff did not settle within 0.1% in 30 passes (0 damped)*}

test drive_net-27 {a pass that gives no capacitance above 0 fails, naming the pass} -body {
    list [catch {::stray_ledger::drive::settle {apply {{c} { list nan {} }}} 100e-15 t} m1] $m1 \
         [catch {::stray_ledger::drive::settle {apply {{c} { list -1e-15 {} }}} 100e-15 t} m2] $m2
} -result {1 {t: pass 1 from Ceff 100.0000 fF gave 'nan', not a capacitance above 0} 1 {t: pass 1 from Ceff 100.0000 fF gave '-1e-15', not a capacitance above 0}}

# ------------------------------------------------------------------------------------------
# Tables and points
# ------------------------------------------------------------------------------------------

# a driver's Liberty text
# EDIT is a string map applied to it, to take a table out or garble one.
proc driver_lib {{edit {}}} {
    set text {library (t) {
  time_unit : "1ns" ; voltage_unit : "1V" ; leakage_power_unit : "1nW" ;
  capacitive_load_unit (1,pf) ;
  lu_table_template (t2) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.1") ; }
  cell (nokit_drv) {
    pin (A) { direction : input ; }
    pin (Y) { direction : output ;
      timing () { related_pin : "A" ; timing_sense : negative_unate ;
        cell_rise (t2) { values ("0.02, 0.2", "0.05, 0.23") ; }
        rise_transition (t2) { values ("0.01, 0.3", "0.06, 0.32") ; }
        cell_fall (t2) { values ("0.015, 0.15", "0.04, 0.18") ; }
        fall_transition (t2) { values ("0.008, 0.2", "0.05, 0.22") ; }
      }
    }
  }
}}
    return [::stray_ledger::liberty::parse [string map $edit $text]]
}

test drive_net-28 {a driver's tables read from Liberty text: sense, both edges, units} -body {
    set tb [::stray_ledger::drive::tables [driver_lib] nokit_drv Y t]
    list [dict get $tb sense] [dict get $tb fall delay values] [dict get $tb time_s] [dict get $tb cap_F]
} -result {negative_unate {{0.015 0.15} {0.04 0.18}} 1e-9 1e-12}

test drive_net-29 {a missing table fails, naming it} -body {
    ::stray_ledger::drive::tables [driver_lib {{cell_fall (t2) { values ("0.015, 0.15", "0.04, 0.18") ; }} {}}] nokit_drv Y t
} -returnCodes error -result {t: nokit_drv pin Y: the arc has 0 cell_fall tables, not one}

test drive_net-30 {a garbled table fails, naming it} -body {
    ::stray_ledger::drive::tables [driver_lib {{"0.008, 0.2"} {"0.008, fast"}}] nokit_drv Y t
} -returnCodes error -match glob -result {liberty::table: *fall_transition*}

test drive_net-31 {a point inside the axes passes at each end; just past each end of each axis it fails, naming the point} -body {
    set tb [linear_tables 600.0 {0.001 0.1 0.2}]
    set out [list [catch {::stray_ledger::drive::check_point $tb rise 1e-12 1e-15 pt}] \
                  [catch {::stray_ledger::drive::check_point $tb rise 10e-12 200e-15 pt}]]
    foreach {s c} {0.99e-12 50e-15 10.01e-12 50e-15 5e-12 0.99e-15 5e-12 200.2e-15} {
        lappend out [catch {::stray_ledger::drive::check_point $tb fall $s $c pt} m] $m
    }
    set out
} -result {0 0 1 {pt: the point's input slew, 0.99 ps, lies outside nokit_cell's fall delay axis, 1 to 10 ps} 1 {pt: the point's input slew, 10.01 ps, lies outside nokit_cell's fall delay axis, 1 to 10 ps} 1 {pt: the point's load, 0.99 fF, lies outside nokit_cell's fall delay axis, 1 to 200 fF} 1 {pt: the point's load, 200.2 fF, lies outside nokit_cell's fall delay axis, 1 to 200 fF}}

test drive_net-32 {a garbled point fails: a slew of 0 or text, a negative or textual load} -body {
    set out {}
    foreach {s l} {0 0 fast 0 100 -1 100 lots} {
        lappend out [catch {::stray_ledger::drive::given_point t $s $l 50e-15} m] $m
    }
    lappend out [dict get [::stray_ledger::drive::given_point t 100 0 50e-15] total]
} -result {1 {t: -slew '0' is not a slew in ps greater than 0} 1 {t: -slew 'fast' is not a slew in ps greater than 0} 1 {t: -load '-1' is not an extra load in fF of 0 or more} 1 {t: -load 'lots' is not an extra load in fF of 0 or more} 5e-14}

# ------------------------------------------------------------------------------------------
# The command on a session
# ------------------------------------------------------------------------------------------

# line_m1 with inv_4
read_kit -pdk sky130A -corner tt
load_structure -gds [file join $::sl_root tests cases line_m1.gds] -cell line_m1
extract_rc -cell line_m1 -with magic

test drive_net-15 {drive_net before reduce_net fails, naming the command to run first} -body {
    drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y -ceff
} -returnCodes error -result {drive_net: no reduce in the session; run reduce_net first}

reduce_net -net w

test drive_net-16 {a bad -slew fails naming the value; an unknown option fails naming it; -load without -slew fails; a pin that is not an output fails} -body {
    list [catch {drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y -slew fast} m1] $m1 \
         [catch {drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y -volts 3} m2] $m2 \
         [catch {drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y -load 3} m3] $m3 \
         [catch {drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin A} m4] $m4
} -result {1 {drive_net: -slew 'fast' is not a slew in ps greater than 0} 1 {drive_net: unknown option '-volts'; options are -net, -driver, -pin, -slew, -load} 1 {drive_net: -load needs -slew; without both, drive_net runs the unseen points} 1 {drive_net: pin A of sky130_fd_sc_hd__inv_4 is not an output (direction input)}}

test drive_net-17 {drive_net on line_m1 at 100 ps: Ceff lies between c_near and c_near + c_far, the delay below the lumped one, one load, both output edges} -body {
    set r [drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y -ceff -slew 100]
    set out {}
    foreach row [dict get $r rows] {
        set pi [dict get $row pi]
        lappend out [dict get $row edge] [expr {[dict get $row ceff] > [dict get $pi c_near] && [dict get $row ceff] < [dict get $row c_total]}] \
            [expr {[dict get $row delay_ceff] < [dict get $row delay_lumped]}] [dict keys [dict get $row loads]]
    }
    set out
} -result {rise 1 1 w.l1 fall 1 1 w.l1}

test drive_net-18 {without -ceff only the lumped figures are given} -body {
    set r [drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y -slew 100]
    lsort [dict keys [lindex [dict get $r rows] 0]]
} -result {c_total delay_lumped edge extra id pi slew slew_lumped}

test drive_net-19 {-load 20 puts 20 fF more on the driver than -load 0, at both edges, shared at the net's one load} -body {
    set a [dict get [drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y -slew 100 -load 0] rows]
    set b [dict get [drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y -slew 100 -load 20] rows]
    set out {}
    foreach ra $a rb $b {
        lappend out [dict get $rb id] [format %.6f [expr {([dict get $rb c_total] - [dict get $ra c_total]) * 1e15}]] \
            [format %.3f [expr {[dict get $rb extra] * 1e15}]]
    }
    set out
} -result {given 20.000000 20.000 given 20.000000 20.000}

test drive_net-33 {by default drive_net runs the nine unseen points at both edges} -body {
    set r [drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y]
    set ids {}
    foreach row [dict get $r rows] { lappend ids [dict get $row id] }
    list [llength $ids] [lsort -unique $ids]
} -result {18 {p1 p2 p3 p4 p5 p6 p7 p8 p9}}

test drive_net-34 {a point outside the driver's slew axis fails, naming net, driver and point} -body {
    drive_net -net w -driver sky130_fd_sc_hd__inv_4 -pin Y -slew 2000
} -returnCodes error -match glob -result {drive_net: net w, driver sky130_fd_sc_hd__inv_4, input slew 2000 ps, * fF in all, output rise: the point's input slew, 2000 ps, lies outside sky130_fd_sc_hd__inv_4's rise delay axis, 10 to 1500 ps}

# correlate's points
test drive_net-35 {correlate -points as a list: ids x1.., each total the net's y1 and its extra load} -body {
    set g [dict get $::stray_ledger::S reduce w graph]
    lassign [::stray_ledger::rc::admittance_moments $g] y1
    set out {}
    foreach p [::stray_ledger::correlate_points w $g sky130_fd_sc_hd__inv_4 {{100 0} {50 20}}] {
        lappend out [dict get $p id] [format %.2f [expr {[dict get $p slew] * 1e12}]] [format %.6f [expr {([dict get $p total] - $y1) * 1e15}]]
    }
    set out
} -result {x1 100.00 0.000000 x2 50.00 20.000000}

test drive_net-36 {correlate -points: a garbled list, a pair of one value and a point outside the axes fail, naming them} -body {
    set g [dict get $::stray_ledger::S reduce w graph]
    set out {}
    foreach spec [list {} {{100}} {{100 x}} {{100 0} {2000 0}}] {
        lappend out [catch {::stray_ledger::correlate_points w $g sky130_fd_sc_hd__inv_4 $spec} m] $m
    }
    set out
} -result {1 {correlate: -points '' is not unseen, grid or a list of {SLEW LOAD} pairs} 1 {correlate: point x1, '100', is not a pair {SLEW LOAD} (ps, fF)} 1 {correlate: point x1: -load 'x' is not an extra load in fF of 0 or more} 1 {correlate: net w, driver sky130_fd_sc_hd__inv_4, point x2 (slew 2000 ps, 87.2963 fF in all): the point's input slew, 2000 ps, lies outside sky130_fd_sc_hd__inv_4's rise delay axis, 10 to 1500 ps}}

test drive_net-37 {correlate -points grid: every slew of the driver's grid at each of its loads at or above the net's y1} -body {
    set g [dict get $::stray_ledger::S reduce w graph]
    lassign [::stray_ledger::rc::admittance_moments $g] y1
    set ax [::stray_ledger::grid::table_axes sky130_fd_sc_hd__inv_4]
    set above 0
    foreach c [dict get $ax load] { if {$c >= $y1 * (1 + 1e-9)} { incr above } }
    set pts [::stray_ledger::correlate_points w $g sky130_fd_sc_hd__inv_4 grid]
    set low 1e300
    foreach p $pts { set low [expr {min($low, [dict get $p total])}] }
    list [expr {[llength $pts] == [llength [dict get $ax slew]] * $above}] [expr {$low >= $y1}] [string match g*_* [dict get [lindex $pts 0] id]]
} -result {1 1 1}

cleanupTests
