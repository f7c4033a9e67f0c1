source [file join [file dirname [info script]] common.tcl]

# characterise_checks.test -- the characteriser's capacitance, leakage, energy and delay,
# each at one point, against a second computation written here; the whens of the
# project's Liberty against the cells' logic.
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
#   char-check-delay-1       a221oi_1 A1 cell_rise and       a hand deck, every side   1% or 0.5 ps
#                            cell_fall at one grid point     state of the group
#   char-check-delay-2       mux2i_2 S (A0&!A1) cell_rise    a hand deck               1% or 0.5 ps
#                            and cell_fall at one grid point
#   char-check-nonunate-1    mux2i_2 Y's timing groups of S  their senses, whens and   exact
#                                                            tables
#   char-check-when-1        every timing group's when       char::when_states and     exact
#                                                            char::arcs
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

# ---------------------------------------------------------------------------------
# Delay: one arc at one grid point, every side state its when allows
#
# liberty/sky130_tt.lib gives each timing group the tables of the slowest side state its
# when allows. The second deck below is written here: one deck an edge, from the DC
# operating point with the related pin at its first level, then a straight ramp to the
# other rail in ramp = slew / 0.6 (20-80% slew the point's input_net_transition); the side
# inputs DC sources at the state; the output into one capacitor, the point's
# total_output_net_capacitance. Delay is .meas TRIG/TARG from the input's 50% crossing to
# the output's 50% crossing. Each edge has a window of 5 ns; the output must stand within
# 1% of vdd of its rail as the edge starts and at the end. The time step is at most
# 0.25 ps. Every deck of the group runs in one pool::run. The table's value at the point
# is read as written (no interpolation); it must equal the slowest state's delay within 1%
# or 0.5 ps, whichever is larger, on each output edge.
#
#   Test                  Arc                              Point (index_1, index_2, from 0)
#   char-check-delay-1    a221oi_1 A1 to Y, the first      4, 5
#                         timing group of A1
#   char-check-delay-2    mux2i_2 S to Y, when "A0&!A1"    4, 5
#                         (positive_unate)
#   char-check-nonunate-1 mux2i_2 Y's timing groups of S: two, each with its when and four tables
#   char-check-when-1     every timing group's when in liberty/sky130_tt.lib: it parses, allows a
#                         state; the whens of one related pin do not overlap and allow every
#                         state that sensitises it
#
# Measured 2026-12-20 (extracted cells, sky130A tt, 1.80 V; liberty/sky130_tt.lib whose
# header names commit 0a6598d). a221oi_1 A1's first timing group has when
# "A2&B1&!B2&!C1", one state. At 92.715 ps and 5.8702 fF: cell_rise 363.718 ps in the
# table, 363.719 ps by the hand deck, -0.001 ps; cell_fall 103.961 ps and 103.962 ps,
# -0.001 ps. mux2i_2 S at "A0&!A1", 92.715 ps and 11.1821 fF: cell_rise 240.762 ps and
# 240.761 ps, +0.001 ps; cell_fall 180.075 ps and 180.076 ps, -0.001 ps. (Against the
# library of commit 2a16593, whose decks held both edges one after the other, the same
# a221oi_1 hand deck with the fall 5 ns after the rise gave cell_rise 352.271 ps: a node
# of the PMOS stack still drifting.)
#
# Limitations
#
#   - One grid point and one timing group per cell. The hand deck shares the kit's
#     models and extracted netlist with the product's deck, so an error in those is
#     common to both.
#   - char-check-when-1 takes the states that sensitise a pin from char::arcs on
#     char::truth, the product's own switch-level logic; an error there is common to the
#     Liberty and the test.
#
# Parameters: includes, vdd, title (the deck's first line), side_sources, cell_line (the
# related pin on node in, the output on out), load (F), v_from and v_to (the related pin's
# levels before and after its edge, V), t_edge and t_edge_end (the ramp's corners, s), v50
# (V), tstep, tmax and tstop (s). One deck holds one edge, from the DC operating point, as
# characterise's copies do: a deck that runs the rise and then the fall measures the fall
# after a stack node has drifted for the window between them (a221oi_1 A1's cell_rise at
# this point came out 3.25% faster that way, with 5 ns between the edges).

set ::cc_delay_template {* @title@
@includes@
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
vvpwr vpwr 0 @vdd@
vvgnd vgnd 0 0
@side_sources@
vin in 0 PWL(0 @v_from@ @t_edge@ @v_from@ @t_edge_end@ @v_to@)
@cell_line@
cload out 0 @load@
.tran @tstep@ @tstop@ 0 @tmax@
.meas tran level FIND v(out) AT=@t_edge@
.meas tran delay TRIG v(in) VAL=@v50@ CROSS=1 TARG v(out) VAL=@v50@ TD=@t_edge@ CROSS=1
.meas tran end_level FIND v(out) AT=@tstop@
.end
}

# cc_lib: liberty/sky130_tt.lib, read once.
proc cc_lib {} {
    if {![info exists ::cc_lib_group]} {
        set ::cc_lib_group [::stray_ledger::liberty::read_file [file join $::sl_root liberty sky130_tt.lib]]
    }
    return $::cc_lib_group
}

# cc_cell_line CELL PIN OUT SIDE: the instance line, its ports in the order of the cell's
# .subckt (spice::cell_ports): PIN on in, OUT on out, each side input on side_PIN, the
# supplies on vpwr and vgnd. A port that is none of these fails, naming it.
proc cc_cell_line {cell pin out side} {
    set nodes {}
    foreach p [::stray_ledger::spice::cell_ports $cell] {
        if {$p eq $pin} {
            lappend nodes in
        } elseif {$p eq $out} {
            lappend nodes out
        } elseif {[dict exists $side $p]} {
            lappend nodes side_[string tolower $p]
        } elseif {$p in {VPWR VPB}} {
            lappend nodes vpwr
        } elseif {$p in {VGND VNB}} {
            lappend nodes vgnd
        } else {
            error "cc_cell_line: port '$p' of $cell is not $pin, $out, a side input or a supply"
        }
    }
    return "xdut [join $nodes { }] $cell"
}

# cc_delay_check CELL PIN OUT WHEN SI CI DIR: the timing group of PIN on OUT whose when is
# WHEN (WHEN "" picks the first group of PIN) against the hand deck at grid point SI, CI
# (index_1 and index_2 positions from 0), every side state its when allows. "ok", or the
# figures. The figures go into ::cc_delay_figures(CELL.PIN).
proc cc_delay_check {cell pin out when si ci dir} {
    set lib [cc_lib]
    set units [::stray_ledger::liberty::units $lib]
    set ts [dict get $units time_s]
    set cf [dict get $units cap_F]
    set pg [::stray_ledger::liberty::pin [::stray_ledger::liberty::cell $lib $cell] $out]
    if {$when eq ""} {
        set g [lindex [::stray_ledger::liberty::timing $pg $pin] 0]
    } else {
        set g [lindex [::stray_ledger::liberty::timing $pg $pin $when] 0]
    }
    set sense [::stray_ledger::liberty::attr $g timing_sense]
    set w [expr {[dict exists $g attrs when] ? [dict get $g attrs when] : "1"}]
    set inputs [dict get [::stray_ledger::spice::cell_pins characterise_checks $cell] inputs]
    set sides [lmap p $inputs { expr {$p eq $pin ? [continue] : $p} }]
    set states [::stray_ledger::char::when_states $w $sides]
    if {![llength $states]} { return "$cell $pin: when \"$w\" allows no state of [join $sides {, }]" }
    set ax [::stray_ledger::grid::table_axes $cell]
    set slew [lindex [dict get $ax slew] $si]
    set load [lindex [dict get $ax load] $ci]
    # The table's value at the point, and its index values against the grid's (6 digits).
    foreach edge {rise fall} {
        set t [::stray_ledger::liberty::table [lindex [::stray_ledger::liberty::groups $g cell_$edge] 0] $lib]
        set x1 [expr {[lindex [dict get $t index_1] $si] * $ts}]
        set x2 [expr {[lindex [dict get $t index_2] $ci] * $cf}]
        if {abs($x1 / $slew - 1) > 1e-5 || abs($x2 / $load - 1) > 1e-5} {
            return [format "%s %s cell_%s: index_1 %.6g ps and index_2 %.6g fF at {%d %d}; the grid\
                gives %.6g ps and %.6g fF" $cell $pin $edge [expr {$x1 * 1e12}] [expr {$x2 * 1e15}] \
                $si $ci [expr {$slew * 1e12}] [expr {$load * 1e15}]]
        }
        set table($edge) [expr {[lindex [dict get $t values] $si $ci] * $ts}]
    }
    # Two decks a side state, one an edge, each from the operating point; the window and
    # time step as above.
    set vdd $::cc_vdd
    set ramp [expr {$slew / 0.6}]
    set win 5e-9
    set t_edge 0.5e-9
    set tstop [expr {$t_edge + $ramp + $win}]
    set runs {}
    foreach st $states {
        set src {}
        dict for {p v} $st {
            lappend src "vside_[string tolower $p] side_[string tolower $p] 0 [expr {$v ? $vdd : 0}]"
        }
        set name [string map {! n & _} [::stray_ledger::char::when $st]]
        if {$name eq ""} { set name none }
        foreach e {e1 e2} from [list 0 $vdd] to [list $vdd 0] {
            lappend runs [list ${name}_$e [::stray_ledger::spice::fill $::cc_delay_template [dict create \
                title "$cell $pin to $out at [::stray_ledger::char::when $st], slew $slew s, load $load F, edge $e" \
                includes [::stray_ledger::spice::kit_includes] vdd $vdd side_sources [join $src \n] \
                cell_line [cc_cell_line $cell $pin $out $st] load $load v_from $from v_to $to \
                t_edge $t_edge t_edge_end [expr {$t_edge + $ramp}] \
                v50 [expr {0.5 * $vdd}] tstep 0.025e-12 tmax 0.25e-12 tstop $tstop]]]
        }
    }
    set r [::stray_ledger::pool::run [file join $::cc_dir $dir] $runs -expect {level delay end_level}]
    # e1: the related pin rises; a positive_unate output rises with it.
    set e1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set e2 [expr {$e1 eq "rise" ? "fall" : "rise"}]
    foreach edge {rise fall} { set slowest($edge) 0.0; set at($edge) "" }
    set per {}
    foreach st $states {
        set name [string map {! n & _} [::stray_ledger::char::when $st]]
        if {$name eq ""} { set name none }
        foreach e {e1 e2} {
            set edge [set $e]
            set m [dict get $r ${name}_$e]
            set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
            foreach {key want} [list level $start end_level [expr {$vdd - $start}]] {
                if {abs([dict get $m $key] - $want) > 0.01 * $vdd} {
                    return [format "%s %s at %s, %s: %s is %.4f V, not %.2f V (deck %s)" $cell $pin \
                        [::stray_ledger::char::when $st] $e $key [dict get $m $key] $want \
                        [file join $::cc_dir $dir ${name}_$e deck.sp]]
                }
            }
            set d [dict get $m delay]
            lappend per [format "%s cell_%s %.3f ps" [::stray_ledger::char::when $st] $edge [expr {$d * 1e12}]]
            if {$d > $slowest($edge)} { set slowest($edge) $d; set at($edge) [::stray_ledger::char::when $st] }
        }
    }
    set bad {}
    set figs {}
    foreach edge {rise fall} {
        set diff [expr {$table($edge) - $slowest($edge)}]
        set tol [expr {max(0.01 * $slowest($edge), 0.5e-12)}]
        set line [format "cell_%s table %.3f ps, hand deck %.3f ps (slowest state %s), difference %+.3f ps\
            (%s%%), tolerance %.3f ps" $edge [expr {$table($edge) * 1e12}] [expr {$slowest($edge) * 1e12}] \
            $at($edge) [expr {$diff * 1e12}] [cc_pct $table($edge) $slowest($edge)] [expr {$tol * 1e12}]]
        lappend figs $line
        if {abs($diff) > $tol} { lappend bad $line }
    }
    set ::cc_delay_figures($cell.$pin) [list when $w slew_ps [expr {$slew * 1e12}] load_fF [expr {$load * 1e15}] \
        figures $figs states $per]
    if {![llength $bad]} { return ok }
    return [format "%s %s to %s, when \"%s\", %.3f ps and %.4f fF: %s; every state: %s" $cell $pin $out $w \
        [expr {$slew * 1e12}] [expr {$load * 1e15}] [join $bad {; }] [join $per {, }]]
}

test char-check-delay-1 {a221oi_1 A1 to Y, its first timing group, at index_1 4 and index_2 5: cell_rise and cell_fall equal the slowest allowed side state's delay in a hand deck within 1% or 0.5 ps} -body {
    cc_delay_check sky130_fd_sc_hd__a221oi_1 A1 Y "" 4 5 delay_a221oi_1
} -result ok

test char-check-delay-2 {mux2i_2 S to Y with when "A0&!A1" (positive_unate), at index_1 4 and index_2 5: cell_rise and cell_fall equal a hand deck's delays within 1% or 0.5 ps} -body {
    cc_delay_check sky130_fd_sc_hd__mux2i_2 S Y A0&!A1 4 5 delay_mux2i_2
} -result ok

# ---------------------------------------------------------------------------------
# The non-unate arc and the whens of liberty/sky130_tt.lib
#
# mux2i_2's S (Y = !(S ? A1 : A0)) raises Y where A0&!A1 and lowers it where !A0&A1. Each
# edge of S therefore has both output edges: two timing groups, each with all four
# delay tables.
#
# Every timing group's when is read by char::when_states over the cell's other inputs (a
# group with no when allows every state). For each output and related pin, the states
# that sensitise the pin are those of char::arcs on char::truth (switch-level).

test char-check-nonunate-1 {mux2i_2 Y: two timing groups of S, positive_unate at "A0&!A1" and negative_unate at "!A0&A1", each with cell_rise, cell_fall, rise_transition and fall_transition} -body {
    set pg [::stray_ledger::liberty::pin [::stray_ledger::liberty::cell [cc_lib] sky130_fd_sc_hd__mux2i_2] Y]
    set out {}
    foreach g [::stray_ledger::liberty::groups $pg timing] {
        if {"S" ni [dict get $g attrs related_pin]} { continue }
        set have {}
        foreach t {cell_rise cell_fall rise_transition fall_transition} {
            lappend have $t [llength [::stray_ledger::liberty::groups $g $t]]
        }
        lappend out [list [::stray_ledger::liberty::attr $g timing_sense] \
            [expr {[dict exists $g attrs when] ? [dict get $g attrs when] : "(no when)"}] $have]
    }
    lsort -index 0 -decreasing $out
} -result {{positive_unate A0&!A1 {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}} {negative_unate !A0&A1 {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}}}

test char-check-when-1 {every timing group's when parses and allows a state; the whens of one related pin do not overlap and allow every state that sensitises it} -body {
    set lib [cc_lib]
    set bad {}
    set checked 0
    foreach cg [::stray_ledger::liberty::groups $lib cell] {
        set cell [lindex [dict get $cg names] 0]
        # A clocked cell (an ff group) has no when on its arcs; its constraints are
        # tests/characterise_ff.test's.
        if {[llength [::stray_ledger::liberty::groups $cg ff]]} { continue }
        set truth [::stray_ledger::char::truth characterise_checks $cell]
        set inputs [dict get $truth inputs]
        set arcs [::stray_ledger::char::arcs characterise_checks $cell $truth]
        foreach out [dict get $truth outputs] {
            set pg [::stray_ledger::liberty::pin $cg $out]
            foreach pin $inputs {
                set sides [lmap p $inputs { expr {$p eq $pin ? [continue] : $p} }]
                set want {}
                foreach a $arcs {
                    if {[dict get $a pin] ne $pin || [dict get $a out] ne $out} { continue }
                    foreach st [dict get $a states] { lappend want [::stray_ledger::char::when $st] }
                }
                set owner [dict create]
                foreach g [::stray_ledger::liberty::groups $pg timing] {
                    if {$pin ni [dict get $g attrs related_pin]} { continue }
                    incr checked
                    set w [expr {[dict exists $g attrs when] ? [dict get $g attrs when] : "1"}]
                    if {[catch {::stray_ledger::char::when_states $w $sides} sts]} {
                        lappend bad "$cell $pin to $out: when \"$w\" does not parse: $sts"
                        continue
                    }
                    if {![llength $sts]} {
                        lappend bad "$cell $pin to $out: when \"$w\" allows no state of [join $sides {, }]"
                    }
                    foreach st $sts {
                        set x [::stray_ledger::char::when $st]
                        if {[dict exists $owner $x]} {
                            lappend bad "$cell $pin to $out: state [expr {$x eq "" ? "(none)" : $x}] is allowed\
                                by when \"[dict get $owner $x]\" and by when \"$w\""
                        } else {
                            dict set owner $x $w
                        }
                    }
                }
                foreach x $want {
                    if {![dict exists $owner $x]} {
                        lappend bad "$cell $pin to $out: state [expr {$x eq "" ? "(none)" : $x}] sensitises\
                            the pin, and no timing group's when allows it"
                    }
                }
            }
        }
    }
    if {!$checked} { return "no timing group in liberty/sky130_tt.lib" }
    expr {[llength $bad] ? [join $bad \n] : "ok"}
} -result ok

cleanupTests
