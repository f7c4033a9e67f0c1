source [file join [file dirname [info script]] common.tcl]

# Tests of spice.tcl and pool.tcl. Run folders go under $SL_OUT (build/tests/out).

set ::spice_dir [file join $::env(SL_OUT) spice_test]
file mkdir $::spice_dir
read_kit -pdk sky130A -corner tt

# rc_deck R C: a step through R into C, and the 50% delay from the step to the capacitor.
proc rc_deck {r c} {
    return [::stray_ledger::spice::fill {* RC step
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out @r@
C1 out 0 @c@
.tran 1p 20n 0 1p
.meas tran tdel TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.end
} [dict create r $r c $c]]
}

# ngspice processes whose working folder is under DIR.
proc ngspice_under {dir} {
    set found {}
    foreach p [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        if {[catch {file readlink [file join $p cwd]} cwd]} { continue }
        if {[string first $dir $cwd] != 0} { continue }
        if {[catch {string trim [::stray_ledger::read_text [file join $p comm]]} comm]} { continue }
        if {$comm eq "ngspice"} { lappend found [file tail $p] }
    }
    return $found
}

# ---------------------------------------------------------------------------------
# fill

test spice-fill-1 {a placeholder without a value fails, naming it and the template} -body {
    ::stray_ledger::spice::fill decks/pin_capacitance.sp {vdd 1.8}
} -returnCodes error -match glob -result {spice::fill: template decks/pin_capacitance.sp: no value for @cell@, @pin@, @slew@, @includes@, @side_sources@*@cell_line@*}

test spice-fill-2 {a parameter that the template does not use fails, naming it} -body {
    ::stray_ledger::spice::fill "R1 a b @r@\n" {r 1k rr 2k}
} -returnCodes error -result {spice::fill: template (text) does not use parameter 'rr'}

test spice-fill-3 {a good fill inserts each value as given, every time it is used} -body {
    ::stray_ledger::spice::fill "R1 a b @r@\nC1 b 0 @c@ * @r@\n" {r 1k c {1p}}
} -result "R1 a b 1k\nC1 b 0 1p * 1k\n"

test spice-fill-4 {a template file that does not exist fails, naming it} -body {
    ::stray_ledger::spice::fill decks/no_such_deck.sp {}
} -returnCodes error -result {spice::fill: template decks/no_such_deck.sp is not a readable file}

test spice-fill-5 {parameters that are not a dict fail} -body {
    ::stray_ledger::spice::fill "R1 a b @r@\n" {r}
} -returnCodes error -result {spice::fill: the parameters for template (text) are not a dict}

# ---------------------------------------------------------------------------------
# pool

test pool-1 {a deck with a syntax error fails with the deck's path} -body {
    set d [file join $::spice_dir pool1]
    ::stray_ledger::pool::run $d [list [list bad "* bad\nV1 a 0 1\nR1 a 0 1k\nQ1 a\n.op\n.end\n"]]
} -returnCodes error -match glob -result "pool::run: run 'bad' failed (deck [file join $::spice_dir pool1 bad deck.sp]):*ngspice exited with status 1*could not find a valid modelname*"

test pool-2 {a deck with a missing include fails with the deck's path} -body {
    set d [file join $::spice_dir pool2]
    ::stray_ledger::pool::run $d [list [list noinc "* missing include\n.include no_such_file.spice\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"]]
} -returnCodes error -match glob -result "pool::run: run 'noinc' failed (deck [file join $::spice_dir pool2 noinc deck.sp]):*Could not find include file*"

test pool-3 {a .meas that cannot trigger fails, naming the measurement and the deck} -body {
    set deck [string map {".end" ".meas tran never WHEN v(out)=2 RISE=1\n.end"} [rc_deck 1k 1p]]
    ::stray_ledger::pool::run [file join $::spice_dir pool3] [list [list unset $deck]] -expect {tdel never}
} -returnCodes error -match glob -result "pool::run: run 'unset' failed (deck [file join $::spice_dir pool3 unset deck.sp]): measurement 'never' failed (when*out of interval)*"

test pool-4 {an RC step: the 50% delay is R C ln 2 within 1%} -body {
    set r [::stray_ledger::pool::run [file join $::spice_dir pool4] [list [list rc [rc_deck 1k 1p]]] -expect tdel]
    set want [expr {1e3 * 1e-12 * log(2)}]
    set got [dict get $r rc tdel]
    expr {abs($got - $want) / $want < 0.01 ? "ok" : "delay $got s, R C ln 2 $want s"}
} -result ok

test pool-5 {two jobs with unequal results come back under their own names} -setup {
    set saved [array get ::env SL_JOBS]
    set ::env(SL_JOBS) 2
} -body {
    set r [::stray_ledger::pool::run [file join $::spice_dir pool5] \
        [list [list slow [rc_deck 3k 1p]] [list fast [rc_deck 1k 1p]]] -expect tdel]
    list [dict keys $r] \
        [expr {abs([dict get $r slow tdel] / (3e-9 * log(2)) - 1) < 0.01}] \
        [expr {abs([dict get $r fast tdel] / (1e-9 * log(2)) - 1) < 0.01}]
} -cleanup {
    unset -nocomplain ::env(SL_JOBS)
    array set ::env $saved
} -result {{slow fast} 1 1}

test pool-6 {a measurement printed as nan fails, naming it} -body {
    set deck "* nan\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"ratio = nan\"\n.endc\n.end\n"
    ::stray_ledger::pool::run [file join $::spice_dir pool6] [list [list nan $deck]] -expect ratio
} -returnCodes error -match glob -result "*run 'nan' failed (deck *pool6/nan/deck.sp): measurement 'ratio' is 'nan', not a finite number*"

test pool-7 {an expected name that the deck never prints fails} -body {
    ::stray_ledger::pool::run [file join $::spice_dir pool7] [list [list rc [rc_deck 1k 1p]]] -expect {tdel tpd}
} -returnCodes error -match glob -result "*run 'rc' failed (deck *pool7/rc/deck.sp): measurement 'tpd' is absent from run.log"

test pool-8 {SL_JOBS that is not a positive integer fails, naming it} -setup {
    set saved [array get ::env SL_JOBS]
    set ::env(SL_JOBS) 0
} -body {
    ::stray_ledger::pool::run [file join $::spice_dir pool8] [list [list rc [rc_deck 1k 1p]]]
} -cleanup {
    unset -nocomplain ::env(SL_JOBS)
    array set ::env $saved
} -returnCodes error -result {pool::run: SL_JOBS is '0'; it must be a positive integer}

# The cores this process may use, read from /proc/self/status (Cpus_allowed_list), not by
# nproc: the count pool::jobs_limit must give when SL_JOBS is unset.
proc allowed_cpus {} {
    set f [open /proc/self/status]
    set t [read $f]
    close $f
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)} $t - list]} { error "no Cpus_allowed_list in /proc/self/status" }
    set n 0
    foreach r [split $list ,] {
        lassign [split $r -] a b
        if {$b eq ""} { set b $a }
        incr n [expr {$b - $a + 1}]
    }
    return $n
}

test pool-8b {with OMP_NUM_THREADS=1 and OMP_THREAD_LIMIT=1, as signoff sets for a bench, the default is still every core this process may use (review R6)} -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SL_JOBS)
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OMP_THREAD_LIMIT) 1
} -body {
    list [exec nproc] [::stray_ledger::pool::jobs_limit] [allowed_cpus] $::env(OMP_NUM_THREADS)
} -cleanup {
    unset -nocomplain ::env(OMP_NUM_THREADS) ::env(OMP_THREAD_LIMIT)
    array set ::env $saved
} -result [list 1 [allowed_cpus] [allowed_cpus] 1]

test pool-9 {a job name that is not a folder name, or is given twice, fails} -body {
    list [catch {::stray_ledger::pool::run [file join $::spice_dir pool9] [list [list a/b [rc_deck 1k 1p]]]} m1] $m1 \
         [catch {::stray_ledger::pool::run [file join $::spice_dir pool9] [list [list a [rc_deck 1k 1p]] [list a [rc_deck 1k 1p]]]} m2] $m2
} -result {1 {pool::run: job name 'a/b' is not a folder name (letters, digits, _ . + -)} 1 {pool::run: job name 'a' is given twice}}

test pool-10 {a failing run leaves no ngspice process behind} -setup {
    set saved [array get ::env SL_JOBS]
    set ::env(SL_JOBS) 2
} -body {
    # 'long' needs about a minute on its own; 'bad' fails at once and ends the pool.
    set long "* long\n.options interp\nV1 in 0 SIN(0 1 1G)\nR1 in out 1k\nC1 out 0 1p\n.tran 1n 20u 0 1p\n.meas tran vmax MAX v(out)\n.end\n"
    set bad "* bad\nV1 a 0 1\nQ1 a\n.op\n.end\n"
    set d [file join $::spice_dir pool10]
    set code [catch {::stray_ledger::pool::run $d [list [list long $long] [list bad $bad]]} m]
    list $code [string match "*run 'bad' failed*" $m] [ngspice_under [file normalize $d]]
} -cleanup {
    unset -nocomplain ::env(SL_JOBS)
    array set ::env $saved
} -result {1 1 {}}

# ---------------------------------------------------------------------------------
# Netlists and side inputs

test spice-ports-1 {the ports of nand3_1, from the session's netlist} -body {
    ::stray_ledger::spice::cell_ports sky130_fd_sc_hd__nand3_1
} -result {A B C VGND VNB VPB VPWR Y}

test spice-ports-2 {a cell that no netlist holds fails, naming it} -body {
    ::stray_ledger::spice::cell_ports sky130_fd_sc_hd__nocell_1
} -returnCodes error -result {spice::cell_ports: cell 'sky130_fd_sc_hd__nocell_1' has no .subckt in the session's netlists}

test spice-includes-1 {the includes are the session's header, then its netlists} -body {
    set k [dict get $::stray_ledger::S kit]
    set want [list ".include \"[file normalize [dict get $k header]]\""]
    foreach n [dict get $k netlists] { lappend want ".include \"[file normalize $n]\"" }
    expr {[::stray_ledger::spice::kit_includes] eq [join $want \n]}
} -result 1

test spice-side-1 {default side levels: nand3_1 A switches Y with B and C at 1} -body {
    ::stray_ledger::spice::default_side -cell sky130_fd_sc_hd__nand3_1 -pin A
} -result {side {B 1 C 1} out Y}

test spice-side-2 {default side levels: a221oi_1 A1, the first switching state in port order} -body {
    ::stray_ledger::spice::default_side -cell sky130_fd_sc_hd__a221oi_1 -pin A1
} -result {side {A2 1 B1 0 B2 0 C1 0} out Y}

test spice-side-3 {default side levels: mux2i_2 A0 with S at 0} -body {
    ::stray_ledger::spice::default_side -cell sky130_fd_sc_hd__mux2i_2 -pin A0
} -result {side {A1 0 S 0} out Y}

test spice-side-4 {a flip-flop's D has no default side levels: it fails and asks for -side} -body {
    ::stray_ledger::spice::default_side -cell sky130_fd_sc_hd__sdfxtp_1 -pin D
} -returnCodes error -match glob -result {*at no level of the side inputs (CLK, SCD, SCE) does an output of sky130_fd_sc_hd__sdfxtp_1 switch when D toggles*give -side}

test spice-side-5 {a -side level other than 0 or 1 fails, naming it} -body {
    ::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A -side {B 1 C 1.8}
} -returnCodes error -result {spice::pin_capacitance: -side level of C is '1.8'; it must be 0 or 1}

test spice-side-6 {a -side that leaves an input out fails, naming it} -body {
    ::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A -side {B 1}
} -returnCodes error -result {spice::pin_capacitance: -side gives no level for input C of sky130_fd_sc_hd__nand3_1}

test spice-side-7 {a -side pin that is not a side input fails, naming it} -body {
    ::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A -side {B 1 C 1 Y 0}
} -returnCodes error -result {spice::pin_capacitance: 'Y' is not a side input of sky130_fd_sc_hd__nand3_1; its side inputs are B, C}

test spice-pin-1 {a pin that is not an input fails, naming the inputs} -body {
    ::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin D
} -returnCodes error -result {spice::pin_capacitance: 'D' is not an input of sky130_fd_sc_hd__nand3_1; its inputs are A, B, C}

test spice-worst-1 {the slower of rise and fall slews, unequal in both orders} -body {
    list [::stray_ledger::spice::worst {rise_slew 2e-9 fall_slew 1e-9}] \
         [::stray_ledger::spice::worst {rise_slew 1e-9 fall_slew 2e-9}]
} -result {2e-9 2e-9}

# ---------------------------------------------------------------------------------
# Pin capacitance

test spice-pincap-1 {nand3_1 A at tt: between 1 fF and 10 fF; capacitance is the mean of rise and fall} -body {
    set pc [::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A]
    puts stderr [format "nand3_1 A: rise %.4f fF, fall %.4f fF, capacitance %.4f fF" \
        [expr {[dict get $pc rise] * 1e15}] [expr {[dict get $pc fall] * 1e15}] \
        [expr {[dict get $pc capacitance] * 1e15}]]
    set c [dict get $pc capacitance]
    list [expr {$c > 1e-15 && $c < 10e-15}] \
         [expr {abs($c - ([dict get $pc rise] + [dict get $pc fall]) / 2) < 1e-21}] \
         [dict get $pc side] [file exists [dict get $pc deck]]
} -result {1 1 {B 1 C 1} 1}

test spice-pincap-2 {a second call is served from the session, with no run} -body {
    set a [::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A]
    file delete [dict get $a deck]
    set b [::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A]
    list [expr {$a eq $b}] [file exists [dict get $b deck]]
} -result {1 0}

# A second, independent measurement: the pin charged through 10 kOhm by a step. For a
# linear capacitance the pin reaches 50% after R C ln 2.
set ::rc_pin_template {* nand3_1 pin A charged through a resistor by a step
@includes@
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear
vvpwr vpwr 0 @vdd@
vvgnd vgnd 0 0
@side_sources@
vsrc src 0 PWL(0 0 100p 0 101p @vdd@ 1100p @vdd@ 1101p 0)
rs src pin @r@
@cell_line@
.tran 0.02p 2.1n 0 0.02p
.meas tran t_rise TRIG v(src) VAL=@half@ RISE=1 TARG v(pin) VAL=@half@ RISE=1
.meas tran t_fall TRIG v(src) VAL=@half@ FALL=1 TARG v(pin) VAL=@half@ FALL=1
.end
}

proc rc_pin_run {} {
    if {[info exists ::rc_pin_result]} { return $::rc_pin_result }
    set vdd [dict get $::stray_ledger::S kit vdd]
    set cell sky130_fd_sc_hd__nand3_1
    set deck [::stray_ledger::spice::fill $::rc_pin_template [dict create \
        includes [::stray_ledger::spice::kit_includes] vdd $vdd half [expr {$vdd / 2}] r 10e3 \
        side_sources [::stray_ledger::spice::side_sources {B 1 C 1} $vdd] \
        cell_line [::stray_ledger::spice::instance test $cell {A pin B side_b C side_c}]]]
    set r [::stray_ledger::pool::run [file join $::spice_dir rc_pin] [list [list rc $deck]] -expect {t_rise t_fall}]
    set ::rc_pin_result [dict get $r rc]
    return $::rc_pin_result
}

test spice-pincap-3 {nand3_1 A rise: the 10 kOhm step's 50% time is R C_rise ln 2 within 15%} -body {
    set pc [::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A]
    set t [dict get [rc_pin_run] t_rise]
    set want [expr {10e3 * [dict get $pc rise] * log(2)}]
    expr {abs($t / $want - 1) <= 0.15 ? "ok" : "50% time $t s, R C ln 2 $want s, ratio [format %.3f [expr {$t / $want}]]"}
} -result ok

test spice-pincap-4 {nand3_1 A fall: the 10 kOhm step's 50% time is R C_fall ln 2 within 15%} -body {
    set pc [::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A]
    set t [dict get [rc_pin_run] t_fall]
    set want [expr {10e3 * [dict get $pc fall] * log(2)}]
    expr {abs($t / $want - 1) <= 0.15 ? "ok" : "50% time $t s, R C ln 2 $want s, ratio [format %.3f [expr {$t / $want}]]"}
} -result ok

# A second simulation of the same quantity by another circuit: the pin charged by a
# constant current from 0 V (rise) or discharged from vdd (fall). Charge over swing is then
# I t / vdd, where t is the time the pin takes to cross the whole swing. A factor of 2, or a
# rise taken for a fall, shows as a ratio far from 1.
set ::ci_pin_template {* nand3_1 pin A charged by a constant current
@includes@
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear
vvpwr vpwr 0 @vdd@
vvgnd vgnd 0 0
@side_sources@
@source@
@cell_line@
.ic v(pin)=@v0@
.tran 1p 20n 0 1p
.meas tran t_swing WHEN v(pin)=@v1@ CROSS=1
.end
}

proc ci_pin_run {edge} {
    set vdd [dict get $::stray_ledger::S kit vdd]
    set cell sky130_fd_sc_hd__nand3_1
    # 1 uA into the pin (rise, from 0 V) or out of it (fall, from vdd)
    set src [expr {$edge eq "rise" ? "ipin 0 pin DC 1e-6" : "ipin pin 0 DC 1e-6"}]
    set v0 [expr {$edge eq "rise" ? 0 : $vdd}]
    set v1 [expr {$edge eq "rise" ? $vdd : 0}]
    set deck [::stray_ledger::spice::fill $::ci_pin_template [dict create \
        includes [::stray_ledger::spice::kit_includes] vdd $vdd source $src v0 $v0 v1 $v1 \
        side_sources [::stray_ledger::spice::side_sources {B 1 C 1} $vdd] \
        cell_line [::stray_ledger::spice::instance test $cell {A pin B side_b C side_c}]]]
    set r [::stray_ledger::pool::run [file join $::spice_dir ci_pin_$edge] [list [list ci $deck]] -expect {t_swing}]
    return [expr {1e-6 * [dict get $r ci t_swing] / $vdd}]
}

test spice-pincap-5 {nand3_1 A rise: charge over swing equals a constant-current charge within 5%} -body {
    set pc [::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A]
    set c [ci_pin_run rise]
    expr {abs($c / [dict get $pc rise] - 1) <= 0.05 ? "ok" : "constant current $c F, ramp [dict get $pc rise] F"}
} -result ok

test spice-pincap-6 {nand3_1 A fall: charge over swing equals a constant-current discharge within 5%} -body {
    set pc [::stray_ledger::spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A]
    set c [ci_pin_run fall]
    expr {abs($c / [dict get $pc fall] - 1) <= 0.05 ? "ok" : "constant current $c F, ramp [dict get $pc fall] F"}
} -result ok

# ---------------------------------------------------------------------------------
# Output slew and load for a target slew

test spice-slew-1 {-slew 0 fails, naming it} -body {
    ::stray_ledger::spice::output_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 0 -load 1e-15
} -returnCodes error -result {spice::output_slew: -slew is '0'; it must be a number greater than 0}

test spice-slew-2 {a negative -load fails, naming it} -body {
    ::stray_ledger::spice::output_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1e-11 -load -1e-18
} -returnCodes error -result {spice::output_slew: -load is '-1e-18'; it must be a number of 0 or more}

test spice-slew-2b {a -load of nan fails, naming it} -body {
    ::stray_ledger::spice::output_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1e-11 -load nan
} -returnCodes error -result {spice::output_slew: -load is 'nan'; it must be a number of 0 or more}

test spice-slew-3 {an -out that is not an output fails, naming the outputs} -body {
    ::stray_ledger::spice::output_slew -cell sky130_fd_sc_hd__inv_4 -in A -out A -slew 1e-11 -load 1e-15
} -returnCodes error -result {spice::output_slew: 'A' is not an output of sky130_fd_sc_hd__inv_4; its outputs are Y}

test spice-slew-4 {a point that still needs a finer time step after the last run fails} -setup {
    set saved $::stray_ledger::spice::attempts
    set ::stray_ledger::spice::attempts 1
} -body {
    # At 10 ps and 0.5 fF the output edge is a few ps: the first run's step is too coarse.
    ::stray_ledger::spice::output_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1e-11 -load 0.5e-15
} -cleanup {
    set ::stray_ledger::spice::attempts $saved
} -returnCodes error -match glob -result {spice::output_slew: sky130_fd_sc_hd__inv_4 A to Y, slew 1e-11 s, load 5e-16 F: after 1 runs, tmax * s is more than 1/20 of the fastest output edge, * s (deck *deck.sp)}

test spice-slew-5 {side levels at which the output cannot switch fail, naming a measurement and the deck} -body {
    ::stray_ledger::spice::output_slew -cell sky130_fd_sc_hd__nand3_1 -in A -out Y -slew 1e-10 -load 1e-15 -side {B 1 C 0}
} -returnCodes error -match glob -result {pool::run: run 'sky130_fd_sc_hd__nand3_1.A.Y.s1e-10.c1e-15.B1.C0' failed (deck */driver_slew/sky130_fd_sc_hd__nand3_1.A.Y.s1e-10.c1e-15.B1.C0/deck.sp): measurement 'e1_t20' failed*}

test spice-slew-6 {nand3_1 A to Y with explicit side levels equal to the default gives the same figures} -body {
    set a [::stray_ledger::spice::output_slew -cell sky130_fd_sc_hd__nand3_1 -in A -out Y -slew 1e-10 -load 5e-15]
    set b [::stray_ledger::spice::output_slew -cell sky130_fd_sc_hd__nand3_1 -in A -out Y -slew 1e-10 -load 5e-15 -side {C 1 B 1}]
    list [expr {[dict remove $a deck] eq [dict remove $b deck]}] [expr {[dict get $a rise_slew] > 0 && [dict get $a fall_slew] > 0}]
} -result {1 1}

test spice-load-1 {-steps 0 fails} -body {
    ::stray_ledger::spice::load_for_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1e-11 -target 1e-9 -steps 0
} -returnCodes error -result {spice::load_for_slew: -steps is '0'; it must be an integer of 1 or more}

test spice-load-2 {a -high end below the low end fails} -body {
    ::stray_ledger::spice::load_for_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1e-11 -target 1e-9 -high 0.4e-15
} -returnCodes error -result {spice::load_for_slew: -high is 4e-16 F; it must be above the low end, 5e-16 F}

test spice-load-3 {a bracket whose both ends are faster than the target fails} -body {
    ::stray_ledger::spice::load_for_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1.5e-9 -target 1.5e-9 -high 1e-15
} -returnCodes error -match glob -result {spice::load_for_slew: sky130_fd_sc_hd__inv_4 A to Y at input slew 1.5e-09 s: the slower output slew is * s at 5e-16 F and * s at 1e-15 F; they do not straddle the target 1.5e-09 s}

test spice-load-4 {a bracket whose both ends are slower than the target fails} -body {
    ::stray_ledger::spice::load_for_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1.5e-9 -target 1e-12 -high 1e-15
} -returnCodes error -match glob -result {*they do not straddle the target 1e-12 s}

test spice-load-5 {inv_4 A to Y, input slew 1.5 ns: the load for a 1.5 ns output slew} -body {
    set c [::stray_ledger::spice::load_for_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1.5e-9 -target 1.5e-9]
    puts stderr [format "inv_4 A to Y, input slew 1.5 ns: %.2f fF for a 1.5 ns output slew" [expr {$c * 1e15}]]
    # The result again, by itself: its slower slew is the target within 0.1%.
    set r [::stray_ledger::spice::output_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1.5e-9 -load $c]
    set s [::stray_ledger::spice::worst $r]
    list [expr {$c > 100e-15 && $c < 2e-12}] [expr {abs($s / 1.5e-9 - 1) < 1e-3 ? 1 : "slew $s s"}]
} -result {1 1}

cleanupTests
