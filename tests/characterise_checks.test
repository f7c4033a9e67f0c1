source [file join [file dirname [info script]] common.tcl]

# characterise_checks.test -- the characteriser's capacitance, leakage and energy, each at
# one point, against a second computation written here.
#
# signoff re-simulates the Liberty but holds capacitance, leakage and energy only within a
# factor of 1.35. These tests hold each figure tighter, at one point, against a deck whose
# text is written in this file (not the product's template), run with pool::run.
#
# Tests
#
#   Test                     Figure                          Second computation      Tolerance
#   char-check-leakage-1     nand3_1 leakage_power at        a 200 ns transient, the   2%
#                            A&B&C (char::leak_job p_leak)   inputs held, .meas AVG
#   char-check-leakage-2     the sign of p_leak              the transient's vvpwr     above 0 W
#                                                            power
#   char-check-energy-1      inv_4 rise_power at 100 ps,     (C2 - C1) vdd^2           5%
#                            20 fF and 120 fF (delay_job)
#   char-check-maxcap-1      inv_4 max_capacitance           spice::output_slew        1%
#   char-check-maxcap-2      nand3_1 max_capacitance (C)     spice::output_slew        1%
#   char-check-pincap-1      inv_4 A rise_capacitance        a constant-current charge 5%
#
# Each failure message names both figures and their units. Run folders go under $SL_OUT
# (build/tests/out), in characterise_checks.
#
# Limitations
#
#   - One point per figure: one input state, one input slew, two loads, one pin.
#   - The leakage transient starts from the operating point at 0 V inputs and reaches the
#     state through one input edge; it shares the kit's models and extracted netlist
#     with the product's deck, so an error in those is common to both.
#   - The max_capacitance tests run spice.tcl's output_slew deck (decks/driver_slew.sp),
#     not characterise's; both are the project's decks.

set ::cc_dir [file join $::env(SL_OUT) characterise_checks]
file mkdir $::cc_dir
read_kit -pdk sky130A -corner tt
set ::cc_vdd [dict get $::stray_ledger::S kit vdd]

# cc_pct A B: the difference of A from B in % of B.
proc cc_pct {a b} {
    return [format %.3f [expr {100.0 * ($a - $b) / $b}]]
}

# ---------------------------------------------------------------------------------
# Leakage: nand3_1 at A=1 B=1 C=1
#
# The second deck is a transient. Every input starts at 0 V, rises to vdd in 100 ps at
# 1 ns and is held there to 200 ns. The power that the sources at vdd deliver is averaged
# over the last half, 100 ns to 200 ns, with .meas AVG: vvpwr's, -vdd i(vvpwr), and the
# inputs', -vdd (i(vin_a) + i(vin_b) + i(vin_c)). Their sum is the quantity that
# characterise_leakage.sp prints as p_leak. gmin is 1e-15 S through .options, as in the
# product's deck. The transient's tolerances are reltol=1e-5, abstol=1e-16 A and
# vntol=1e-9 V: at the operating point's abstol=1e-18 A the transient stops at its first
# step (timestep too small).
#
# Measured 2026-12-20 (extracted cell, sky130A tt, 1.80 V): p_leak 8.131157 pW; the
# transient's average 8.131113 pW from vvpwr and -4.6e-11 pW from the inputs; difference
# +0.0005%.
#
# Parameters: includes, vdd, cell_line (the instance, pins A B C on in_a in_b in_c).

set ::cc_leak_template {* nand3_1 leakage at A=1 B=1 C=1: a long transient, averaged
@includes@
.options gmin=1e-15 reltol=1e-5 abstol=1e-16 vntol=1e-9 method=gear
vvpwr vpwr 0 @vdd@
vvgnd vgnd 0 0
vin_a in_a 0 PWL(0 0 1n 0 1.1n @vdd@)
vin_b in_b 0 PWL(0 0 1n 0 1.1n @vdd@)
vin_c in_c 0 PWL(0 0 1n 0 1.1n @vdd@)
@cell_line@
.tran 10p 200n 0 100p
* ngspice counts a source's current positive from its + node through the source: the
* power a source at vdd delivers is -vdd times its current.
bp_vpwr p_vpwr 0 V=-@vdd@*i(vvpwr)
bp_inputs p_inputs 0 V=-@vdd@*(i(vin_a)+i(vin_b)+i(vin_c))
.meas tran avg_p_vpwr AVG v(p_vpwr) FROM=100n TO=200n
.meas tran avg_p_inputs AVG v(p_inputs) FROM=100n TO=200n
.meas tran out_level FIND v(out_y) AT=200n
.end
}

# cc_leak_runs: both leakage decks in one pool::run: {product {...} second {...}}.
proc cc_leak_runs {} {
    if {[info exists ::cc_leak]} { return $::cc_leak }
    set cell sky130_fd_sc_hd__nand3_1
    set job [::stray_ledger::char::leak_job test $cell {A 1 B 1 C 1}]
    set deck [::stray_ledger::spice::fill $::cc_leak_template [dict create \
        includes [::stray_ledger::spice::kit_includes] vdd $::cc_vdd \
        cell_line [::stray_ledger::spice::instance test $cell {A in_a B in_b C in_c Y out_y}]]]
    set r [::stray_ledger::pool::run [file join $::cc_dir leakage] \
        [list [list product [dict get $job deck]] [list second $deck]]]
    foreach {run names} {product {i_vpwr i_inputs p_leak} second {avg_p_vpwr avg_p_inputs out_level}} {
        foreach m $names {
            if {![dict exists $r $run $m]} { error "leakage run '$run' printed no $m" }
        }
    }
    set ::cc_leak [dict create product [dict get $r product] second [dict get $r second]]
    return $::cc_leak
}

test char-check-leakage-1 {nand3_1 at A&B&C: leak_job's p_leak equals a 200 ns transient's average power within 2%} -body {
    set r [cc_leak_runs]
    set p [dict get $r product p_leak]
    set second [expr {[dict get $r second avg_p_vpwr] + [dict get $r second avg_p_inputs]}]
    set lv [dict get $r second out_level]
    if {abs($lv) > 0.01 * $::cc_vdd} {
        return "the transient's output Y is at $lv V at 200 ns, not at 0 V"
    }
    expr {abs($p - $second) <= 0.02 * abs($second) ? "ok" : [format "p_leak %.6g nW (operating\
        point), transient average %.6g nW (vvpwr %.6g nW, inputs %.6g nW), difference %s%%" \
        [expr {$p * 1e9}] [expr {$second * 1e9}] [expr {[dict get $r second avg_p_vpwr] * 1e9}] \
        [expr {[dict get $r second avg_p_inputs] * 1e9}] [cc_pct $p $second]]}
} -result ok

test char-check-leakage-2 {nand3_1 at A&B&C: p_leak is above 0 W, and vvpwr delivers it} -body {
    set r [cc_leak_runs]
    set p [dict get $r product p_leak]
    set pv [dict get $r second avg_p_vpwr]
    expr {$p > 0 && $pv > 0 ? "ok" : [format "p_leak %.6g nW, the transient's vvpwr power %.6g nW;\
        both must be above 0 W" [expr {$p * 1e9}] [expr {$pv * 1e9}]]}
} -result ok

# ---------------------------------------------------------------------------------
# Energy: inv_4 A to Y at 100 ps, loads 20 fF and 120 fF
#
# char::delay_result gives the output-rising edge's internal energy: the supply's energy
# over the edge, less the static current's, less C vdd^2. The supply's energy is
# therefore energy + C vdd^2. Between two loads the supply's energy of the same edge
# differs by (C2 - C1) vdd^2, the load's own charge, when the cell's internal energy is
# the same at both; 5% allows for the short-circuit current's change with the output's
# slew.
# Measured 2026-12-20 (extracted cell, sky130A tt, 1.80 V, time step 0.5 ps): internal
# energy 24.023 fJ at 20 fF and 25.927 fJ at 120 fF; supply energy 88.823 fJ and
# 414.727 fJ; difference 325.904 fJ against (C2 - C1) vdd^2 = 324.000 fJ, +0.59%.

test char-check-energy-1 {inv_4 A to Y, 100 ps: the supply's energy of the rising output at 120 fF less that at 20 fF is (C2 - C1) vdd^2 within 5%} -body {
    set cell sky130_fd_sc_hd__inv_4
    set arc [dict create pin A out Y sense negative_unate states {{}}]
    set slew 100e-12
    set loads {20e-15 120e-15}
    # The time step, at most 0.5 ps: 1/50 of the 20 fF point's fastest output edge, 39.5 ps,
    # is 0.79 ps, so that characterise would not run either point again.
    set tmax 0.5e-12
    set jobs {}
    set runs {}
    foreach c $loads ci {0 1} {
        set j [::stray_ledger::char::delay_job test $cell $arc {} 0 $ci $slew $c $tmax]
        lappend jobs $j
        lappend runs [list [dict get $j name] [dict get $j deck]]
    }
    set r [::stray_ledger::pool::run [file join $::cc_dir energy] $runs -expect [dict get [lindex $jobs 0] expect]]
    set supply {}
    set internal {}
    foreach j $jobs c $loads {
        set name [dict get $j name]
        set f [::stray_ledger::char::delay_result test $cell $arc [dict get $r $name] [dict get $j timing] \
            $c $::cc_vdd [file join $::cc_dir energy $name deck.sp]]
        if {[dict get $j timing tmax] > [dict get $f fastest] / 20} {
            return [format "load %.1f fF: time step %.4g ps is over 1/20 of the fastest output edge, %.4g ps" \
                [expr {$c * 1e15}] [expr {[dict get $j timing tmax] * 1e12}] [expr {[dict get $f fastest] * 1e12}]]
        }
        set e [dict get $f rise energy]
        lappend internal $e
        lappend supply [expr {$e + $c * $::cc_vdd * $::cc_vdd}]
    }
    set got [expr {[lindex $supply 1] - [lindex $supply 0]}]
    set want [expr {([lindex $loads 1] - [lindex $loads 0]) * $::cc_vdd * $::cc_vdd}]
    expr {abs($got - $want) <= 0.05 * $want ? "ok" : [format "supply energy %.4f fJ at 20 fF and %.4f fJ\
        at 120 fF (internal %.4f fJ and %.4f fJ): difference %.4f fJ, (C2 - C1) vdd^2 %.4f fJ, %s%%" \
        [expr {[lindex $supply 0] * 1e15}] [expr {[lindex $supply 1] * 1e15}] \
        [expr {[lindex $internal 0] * 1e15}] [expr {[lindex $internal 1] * 1e15}] \
        [expr {$got * 1e15}] [expr {$want * 1e15}] [cc_pct $got $want]]}
} -result ok

# ---------------------------------------------------------------------------------
# max_capacitance: the slower output slew at 1.5 ns input and max_capacitance
#
# liberty/grid.tcl's max_capacitance is the load at which the slowest arc's slower 20-80%
# output slew reaches 1.5 ns with a 1.5 ns input. spice::output_slew simulates the point
# again, apart from the characteriser. nand3_1 is driven from C, the pin that grid.tcl
# names as setting its figure.
#
# Measured 2026-12-20 (sky130A tt, 1.80 V): inv_4 at 562.919 fF, rise_slew 1500.001 ps and
# fall_slew 773.765 ps (+0.0001%); nand3_1 C at 137.570 fF, rise_slew 1500.000 ps and
# fall_slew 1459.339 ps (0.000%).

# cc_maxcap CELL IN: "ok", or the figures.
proc cc_maxcap {cell in} {
    set cmax [dict get [::stray_ledger::grid::cell $cell] max_capacitance]
    set r [::stray_ledger::spice::output_slew -cell $cell -in $in -out Y -slew 1.5e-9 -load $cmax]
    set s [expr {max([dict get $r rise_slew], [dict get $r fall_slew])}]
    expr {abs($s / 1.5e-9 - 1) <= 0.01 ? "ok" : [format "%s %s to Y at 1.5 ns and max_capacitance\
        %.3f fF: rise_slew %.3f ps, fall_slew %.3f ps, the slower %.3f ps against 1500 ps, %s%%" \
        $cell $in [expr {$cmax * 1e15}] [expr {[dict get $r rise_slew] * 1e12}] \
        [expr {[dict get $r fall_slew] * 1e12}] [expr {$s * 1e12}] [cc_pct $s 1.5e-9]]}
}

test char-check-maxcap-1 {inv_4 A to Y: at 1.5 ns and max_capacitance the slower output slew is 1.5 ns within 1%} -body {
    cc_maxcap sky130_fd_sc_hd__inv_4 A
} -result ok

test char-check-maxcap-2 {nand3_1 C to Y: at 1.5 ns and max_capacitance the slower output slew is 1.5 ns within 1%} -body {
    cc_maxcap sky130_fd_sc_hd__nand3_1 C
} -result ok

# ---------------------------------------------------------------------------------
# Pin capacitance: inv_4 A, rise
#
# As tests/spice.test does for nand3_1: the pin is held at 0 V (.ic), then charged by a
# constant current I = 1 uA; C = I t / vdd, t the time from 0 V to vdd. Charge over swing
# is then I t / vdd.
#
# Measured 2026-12-20 (sky130A tt, 1.80 V): the ramp's charge 17.2813 fC, 9.6007 fF; the
# constant current's t 17.2813 ns, 9.6007 fF; equal in ngspice's six printed digits.
#
# Parameters: includes, vdd, cell_line (pin A on node pin, Y unloaded).

set ::cc_pin_template {* inv_4 pin A charged by a constant current from 0 V
@includes@
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear
vvpwr vpwr 0 @vdd@
vvgnd vgnd 0 0
ipin 0 pin DC 1e-6
@cell_line@
.ic v(pin)=0
.tran 1p 40n 0 2p
.meas tran t_swing WHEN v(pin)=@vdd@ CROSS=1
.end
}

test char-check-pincap-1 {inv_4 A: pin_capacitance's rise equals a constant-current charge within 5%} -body {
    set cell sky130_fd_sc_hd__inv_4
    set pc [::stray_ledger::spice::pin_capacitance -cell $cell -pin A]
    set deck [::stray_ledger::spice::fill $::cc_pin_template [dict create \
        includes [::stray_ledger::spice::kit_includes] vdd $::cc_vdd \
        cell_line [::stray_ledger::spice::instance test $cell {A pin}]]]
    set r [::stray_ledger::pool::run [file join $::cc_dir pincap] [list [list ci $deck]] -expect {t_swing}]
    set t [dict get $r ci t_swing]
    set c [expr {1e-6 * $t / $::cc_vdd}]
    set rise [dict get $pc rise]
    expr {abs($c / $rise - 1) <= 0.05 ? "ok" : [format "rise_capacitance %.4f fF (charge over swing),\
        constant current %.4f fF (1 uA for %.4f ns), %s%%" [expr {$rise * 1e15}] [expr {$c * 1e15}] \
        [expr {$t * 1e9}] [cc_pct $rise $c]]}
} -result ok

cleanupTests
