# ==========================================================================================
# sta_path.test  tests of proof 3
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

read_kit -pdk sky130A -corner tt

# ------------------------------------------------------------------------------------------
# Ideal-ramp deck
# ------------------------------------------------------------------------------------------

# An ideal ramp of 0-100% time T drives R into C. After the ramp, with t from its start,
# v(t) = 1 - (RC/T)(exp(T/RC) - 1) exp(-t/RC), so the 50% delay from the ramp's 50% point is
# RC ln((RC/T)(exp(T/RC) - 1) / 0.5) - T/2, which tends to RC ln 2 for T much less than RC.
test sta_path-1 {the ideal-ramp deck at one point against a hand RC case: a 1 ps ramp through 1 kohm into 100 fF, 50% delay R C ln 2 within 0.5%} -body {
    set vdd 1.8
    set R 1000.0; set C 100e-15; set RC [expr {$R * $C}]
    set T 1e-12
    set t1 100e-12; set t2 [expr {$t1 + $T + 30 * $RC}]; set tstop [expr {$t2 + $T + 30 * $RC}]
    set tmax [expr {$RC / 200}]
    set deck [::stray_ledger::spice::fill [file join $::sl_root decks ramp_root.sp] [dict create \
        title "hand RC case" includes "" vdd $vdd \
        input_pwl [join [list 0 0 $t1 0 [expr {$t1 + $T}] $vdd $t2 $vdd [expr {$t2 + $T}] 0] { }] \
        network "r1 root n1 $R\nc1 n1 0 $C" \
        measures ".meas tran r1_e1_d TRIG v(root) VAL=[expr {$vdd / 2}] RISE=1 TD=$t1 TARG v(n1) VAL=[expr {$vdd / 2}] RISE=1 TD=$t1\n.meas tran r1_e2_d TRIG v(root) VAL=[expr {$vdd / 2}] FALL=1 TD=$t2 TARG v(n1) VAL=[expr {$vdd / 2}] FALL=1 TD=$t2" \
        tstop $tstop tmax $tmax]]
    set r [dict get [::stray_ledger::pool::run [file join $::env(SL_OUT) hand_ramp] [list [list rc $deck]] -expect {r1_e1_d r1_e2_d}] rc]
    set d1 [dict get $r r1_e1_d]
    set d2 [dict get $r r1_e2_d]
    set hand [expr {$RC * log($RC / $T * (exp($T / $RC) - 1) / 0.5) - $T / 2}]
    set lnd [expr {$RC * log(2)}]
    list [expr {abs($d1 / $hand - 1) < 0.005}] [expr {abs($d2 / $hand - 1) < 0.005}] [expr {abs($hand / $lnd - 1) < 0.01}]
} -result {1 1 1}

# ------------------------------------------------------------------------------------------
# Signed error and gates
# ------------------------------------------------------------------------------------------

test sta_path-2 {the signed error's sense: a case built optimistic (OpenSTA 90 ps against ngspice 100 ps) and one built pessimistic (110 against 100)} -body {
    set a [::stray_ledger::signed_error 90e-12 100e-12]
    set b [::stray_ledger::signed_error 110e-12 100e-12]
    list [format %.1f [expr {[lindex $a 0] * 1e12}]] [lindex $a 1] [format %.1f [expr {[lindex $b 0] * 1e12}]] [lindex $b 1] \
        [lindex [::stray_ledger::signed_error 1e-12 1e-12] 1]
} -result {-10.0 optimistic 10.0 pessimistic exact}

test sta_path-3 {a signed error of something that is not a finite number fails, NaN or Inf, model or reference} -body {
    lmap pair {{NaN 1e-12} {1e-12 Inf} {1e-12 {}}} {
        catch {::stray_ledger::signed_error {*}$pair} m
        set m
    }
} -result {{signed_error: 'NaN' is not a finite number (model 'NaN', reference '1e-12')} {signed_error: 'Inf' is not a finite number (model '1e-12', reference 'Inf')} {signed_error: '' is not a finite number (model '1e-12', reference '')}}

test sta_path-4 {the least Elmore ratio is picked right, and a ratio under the bound that is not left out is named} -body {
    set out {}
    foreach items {{{a 1.02} {b 0.98} {c 1.10}} {{c 1.10} {b 0.98} {a 1.02}}} {
        lappend out [::stray_ledger::left_out_gate_min sta_elmore $items 1.0 {} {x}]
    }
    set out
} -result {{b 0.98} {b 0.98}} -output "under its bound 1.0: sta_elmore b: 0.9800\nunder its bound 1.0: sta_elmore b: 0.9800\n"

test sta_path-5 {a figure left out of a least's gate that meets its bound fails; one just under it stays left out} -body {
    list [catch {::stray_ledger::left_out_gate_min sta_elmore {{x/a 1.0} {x/b 1.2}} 1.0 {x/a} {x}} m] $m \
         [::stray_ledger::left_out_gate_min sta_elmore {{x/a 0.9999} {x/b 1.2}} 1.0 {x/a} {x}]
} -result {1 {sta_elmore x/a is left out (signoff/pending) but meets its bound: 1.0000 against 1.0} {x/b 1.2}} -output "left out (signoff/pending): sta_elmore x/a: 0.9999\n"

test sta_path-5b {a gate's sense other than max or min fails, naming it} -body {
    ::stray_ledger::left_out_gate x {{x/a 1.0}} 1.0 {} {x} mid
} -returnCodes error -result {left_out_gate: sense 'mid' is not max or min}

# ------------------------------------------------------------------------------------------
# OpenSTA on line_m1
# ------------------------------------------------------------------------------------------

load_structure -gds [file join $::sl_root tests cases line_m1.gds] -cell line_m1
extract_rc -cell line_m1 -with magic
reduce_net -net w
set dir [file join $::env(SL_OUT) sta_path]
file mkdir $dir
set full [write_spef -driver sky130_fd_sc_hd__inv_4 [file join $dir line_m1_full.spef]]
set reduced [write_spef -driver sky130_fd_sc_hd__inv_4 -reduced [file join $dir line_m1_reduced.spef]]

test sta_path-6 {under dmp_ceff_elmore report_dcalc's Delay equals the graph's driver arc delay, and its Driver waveform slew the graph's pin slew, at every slew and edge, full SPEF} -body {
    set r [sta_path -spef [dict get $full spef] -verilog [dict get $full verilog] -calc dmp_ceff_elmore -driver sky130_fd_sc_hd__inv_4]
    set out {}
    dict for {sid nets} [dict get $r figures] {
        foreach edge {rise fall} {
            set f [dict get $nets w $edge]
            lappend out [expr {abs([dict get $f dcalc delay] - [dict get $f delay]) <= 1e-15}] \
                        [expr {abs([dict get $f dcalc wslew] - [dict get $f slew]) <= 1e-15}]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test sta_path-7 {the same on the reduced SPEF, rising output} -body {
    set r [sta_path -spef [dict get $reduced spef] -verilog [dict get $reduced verilog] -calc dmp_ceff_elmore -driver sky130_fd_sc_hd__inv_4]
    set f [dict get $r figures p1 w rise]
    list [expr {abs([dict get $f dcalc delay] - [dict get $f delay]) <= 1e-15}] [expr {abs([dict get $f dcalc wslew] - [dict get $f slew]) <= 1e-15}] \
        [llength [dict get $f pi]]
} -result {1 1 3}

test sta_path-7b {report_dcalc prints nothing for the wire arc in OpenSTA 3.1.0: the run counts its characters, 0, at every slew and edge} -body {
    set r [sta_path -spef [dict get $full spef] -verilog [dict get $full verilog] -calc dmp_ceff_elmore -driver sky130_fd_sc_hd__inv_4]
    lmap sid {p1 p4 p7} { lmap edge {rise fall} { dict get $r figures $sid w $edge wire_dcalc w_l1/A } }
} -result {{0 0} {0 0} {0 0}}

test sta_path-8 {arnoldi: the graph's figures, no report_dcalc} -body {
    set r [sta_path -spef [dict get $full spef] -verilog [dict get $full verilog] -calc arnoldi -driver sky130_fd_sc_hd__inv_4]
    set f [dict get $r figures p4 w fall]
    list [expr {[dict get $f delay] > 0}] [dict exists $f dcalc] [dict keys [dict get $f loads]]
} -result {1 0 w_l1/A}

test sta_path-8b {-points times the points given under their ids: one at p1's slew gives p1's figures, and the greater slew the slower pin slew} -body {
    set slew1 [lindex [::stray_ledger::grid::unseen_slews sky130_fd_sc_hd__inv_4] 0]
    set base [dict get [sta_path -spef [dict get $full spef] -verilog [dict get $full verilog] -calc arnoldi \
                  -driver sky130_fd_sc_hd__inv_4] figures]
    set r [dict get [sta_path -spef [dict get $full spef] -verilog [dict get $full verilog] -calc arnoldi \
                  -driver sky130_fd_sc_hd__inv_4 -points [list [list x1 $slew1] {x2 500e-12}]] figures]
    list [dict keys $r] [expr {[dict get $r x1 w rise] eq [dict get $base p1 w rise]}] \
         [expr {[dict get $r x2 w rise slew] > [dict get $r x1 w rise slew]}]
} -result {{x1 x2} 1 1}

test sta_path-8c {a garbled -points fails before OpenSTA runs, naming it: a slew of 0 (just past its limit), below 0, not a number, a short or long element, a bad id, an id twice} -body {
    lmap pts {{{p1 0}} {{p1 -1e-12}} {{p1 abc}} {{p1 Inf}} {{p1}} {{p1 1e-11 x}} {{p-1 1e-11}} {{p1 1e-11} {p1 2e-11}}} {
        catch {sta_path -spef [dict get $full spef] -verilog [dict get $full verilog] -calc arnoldi -points $pts} m
        set m
    }
} -result {{sta_path: -points slew of p1 is '0', not a time in s above 0} {sta_path: -points slew of p1 is '-1e-12', not a time in s above 0} {sta_path: -points slew of p1 is 'abc', not a time in s above 0} {sta_path: -points slew of p1 is 'Inf', not a time in s above 0} {sta_path: -points element 'p1' is not {ID SLEW_S}} {sta_path: -points element 'p1 1e-11 x' is not {ID SLEW_S}} {sta_path: -points id 'p-1' is not a word of letters, digits and _} {sta_path: -points names p1 twice}}

test sta_path-8d {write_spef -load {w 3} on line_m1: the *D_NET total and the *R_NET c_near + c_far grow by 3 fF; a net not in the design and a garbled FF fail} -body {
    set f3 [write_spef -driver sky130_fd_sc_hd__inv_4 -load {w 3} [file join $dir line_m1_load_full.spef]]
    set r3 [write_spef -driver sky130_fd_sc_hd__inv_4 -load {w 3} -reduced [file join $dir line_m1_load_reduced.spef]]
    list [format %.6f [expr {([dict get $f3 nets w total_cap] - [dict get $full nets w total_cap]) * 1e15}]] \
         [format %.6f [expr {([dict get $r3 nets w total_cap] - [dict get $reduced nets w total_cap]) * 1e15}]] \
         [catch {write_spef -load {v 3} [file join $dir x.spef]} m1] $m1 \
         [catch {write_spef -load {w 3fF} [file join $dir x.spef]} m2] $m2
} -result {3.000000 3.000000 1 {write_spef: -load names net 'v', which is not in the design; nets: w} 1 {write_spef: -load of net w is '3fF', not a number of fF of 0 or more}}

# ------------------------------------------------------------------------------------------
# report_dcalc of a wire arc, by edge
# ------------------------------------------------------------------------------------------

# OpenSTA 3.1.0 prints nothing for a wire arc, so a test root's sta/path.tcl stands in for
# report_dcalc on the arc to w_l1/A, printing SL_TEST_WIRE_TEXT, and leaves out the lines
# that match SL_TEST_DROP, around the real sta/path.tcl.
set wire_root [file join $::env(SL_OUT) wire_root]
file mkdir [file join $wire_root sta] [file join $wire_root liberty]
file copy -force [file join $::sl_root liberty sky130_tt.lib] [file join $wire_root liberty sky130_tt.lib]
set f [open [file join $wire_root sta path.tcl] w]
puts $f [string map [list @PATH@ [file join $::sl_root sta path.tcl]] {# A test stand-in written by tests/sta_path.test, not the product.
rename report_dcalc test_report_dcalc
proc report_dcalc {args} {
    set to [lindex $args [expr {[lsearch -exact $args -to] + 1}]]
    if {[get_full_name $to] eq "w_l1/A"} {
        sta::report_line $::env(SL_TEST_WIRE_TEXT)
        return
    }
    uplevel 1 [list test_report_dcalc {*}$args]
}
rename puts test_puts
proc puts {args} {
    if {$::env(SL_TEST_DROP) ne "" && [string match $::env(SL_TEST_DROP) [lindex $args end]]} { return }
    test_puts {*}$args
}
source {@PATH@}}]
close $f

# wire_dcalc's counts, or its failure
proc wire_run {text {drop ""}} {
    set ::stray_ledger::root $::wire_root
    set ::env(SL_TEST_WIRE_TEXT) $text
    set ::env(SL_TEST_DROP) $drop
    set rc [catch {sta_path -spef [dict get $::full spef] -verilog [dict get $::full verilog] -calc dmp_ceff_elmore \
                       -driver sky130_fd_sc_hd__inv_4} r]
    set ::stray_ledger::root $::sl_root
    unset ::env(SL_TEST_WIRE_TEXT) ::env(SL_TEST_DROP)
    if {$rc} { return [list error $r] }
    return [lmap edge {rise fall} { dict get $r figures p1 w $edge wire_dcalc w_l1/A }]
}

# A preamble of 33 characters, a rise arc of 20 and a fall arc of 30: each edge counts the
# preamble, a newline and its arc.
set preamble "Library: x\nCell: y\nArc type: wire"
set rise_arc "Y ^ -> A ^\nDelay = 1"
set fall_arc "Y v -> A v\nDelay = 22\nSlew = 3"

test sta_path-7c {a wire arc's report splits by the driver's edge: preamble and rise arc 54 characters, preamble and fall arc 64, in both orders of the arcs} -body {
    list [wire_run "$preamble\n$rise_arc\n$fall_arc"] [wire_run "$preamble\n$fall_arc\n$rise_arc"]
} -result {{54 64} {54 64}}

test sta_path-7d {a wire arc's report with text before its first arc that is not the preamble, two arcs of one edge, or no arc of an edge fails} -body {
    lmap text [list "Delay = 1\n$rise_arc\n$fall_arc" "$preamble\n$rise_arc\n$rise_arc\n$fall_arc" "$preamble\n$rise_arc" "$preamble"] {
        set r [wire_run $text]
        list [lindex $r 0] [lindex [regexp -inline {report_dcalc from w_drv/Y to w_l1/A gave [^:]*} [lindex $r 1]] 0]
    }
} -result {{error {report_dcalc from w_drv/Y to w_l1/A gave 'Delay = 1' before its first arc}} {error {report_dcalc from w_drv/Y to w_l1/A gave two arcs of the rise edge}} {error {report_dcalc from w_drv/Y to w_l1/A gave no arc of the fall edge}} {error {report_dcalc from w_drv/Y to w_l1/A gave no arc of the rise edge}}}

test sta_path-7e {OpenSTA's output without one edge's wire_dcalc line fails, naming the pin, slew and edge} -body {
    lindex [wire_run "" "sl_path wire_dcalc p4 w fall *"] 1
} -match glob -result {sta_path: OpenSTA's output lacks report_dcalc of the wire arc to w_l1/A of net w, p4, fall (log *)}

# ------------------------------------------------------------------------------------------
# OpenSTA's failures
# ------------------------------------------------------------------------------------------

test sta_path-9 {a missing Liberty fails with OpenSTA's message, and so does a garbled one} -body {
    # sta_path takes the Liberty under the package's root, so a root is made whose liberty/
    # holds no file, then a garbled one.
    set ::stray_ledger::root [file join $::env(SL_OUT) noroot]
    file mkdir [file join $::stray_ledger::root liberty] [file join $::stray_ledger::root sta]
    file copy -force [file join $::sl_root sta path.tcl] [file join $::stray_ledger::root sta path.tcl]
    file delete [file join $::stray_ledger::root liberty sky130_tt.lib]
    set rc1 [catch {sta_path -spef [dict get $full spef] -verilog [dict get $full verilog] -calc arnoldi} m1]
    set f [open [file join $::stray_ledger::root liberty sky130_tt.lib] w]; puts $f "library (x) \{"; close $f
    set rc2 [catch {sta_path -spef [dict get $full spef] -verilog [dict get $full verilog] -calc arnoldi} m2]
    list $rc1 [string match {sta_path: OpenSTA on line_m1_full.spef: Error: *sky130_tt.lib*} $m1] $rc2 [string match {sta_path: OpenSTA on line_m1_full.spef: Error: *} $m2]
} -cleanup {
    set ::stray_ledger::root $::sl_root
} -result {1 1 1 1}

test sta_path-10 {a SPEF name that does not link fails with OpenSTA's message} -body {
    set f [open [dict get $full spef]]; set t [read $f]; close $f
    set bad [file join $dir badname.spef]
    set f [open $bad w]; puts -nonewline $f [string map {w_l1 w_nowhere} $t]; close $f
    set rc [catch {sta_path -spef $bad -verilog [dict get $full verilog] -calc dmp_ceff_elmore} m]
    list $rc [string match {sta_path: OpenSTA on badname.spef: Warning *w_nowhere*not found*} $m]
} -result {1 1}

test sta_path-11 {a bad -calc fails naming it; a missing SPEF fails naming it} -body {
    list [catch {sta_path -spef [dict get $full spef] -verilog [dict get $full verilog] -calc elmore} m1] $m1 \
         [catch {sta_path -spef [file join $dir none.spef] -verilog [dict get $full verilog] -calc arnoldi} m2] [string match {*none.spef' does not exist*} $m2]
} -result {1 {sta_path: -calc 'elmore' is not dmp_ceff_elmore or arnoldi} 1 1}

# ------------------------------------------------------------------------------------------
# Output of sta/path.tcl
# ------------------------------------------------------------------------------------------

test sta_path-12 {OpenSTA's output: a line sta/path.tcl does not print fails, and so does output without its last line} -body {
    list [catch {::stray_ledger::sta_path_parse "sl_path begin arnoldi\nsl_path driver p1 w rise 1e-10 2e-10\ngarbage here\nsl_path end" arnoldi x} m1] $m1 \
         [catch {::stray_ledger::sta_path_parse "sl_path begin arnoldi\nsl_path driver p1 w rise 1e-10 2e-10" arnoldi x} m2] $m2 \
         [catch {::stray_ledger::sta_path_parse "sl_path begin arnoldi\nsl_path driver p1 w rise nan 2e-10\nsl_path end" arnoldi x} m3] $m3
} -result {1 {sta_path: a line of OpenSTA's output that sta/path.tcl does not print: 'garbage here' (log x)} 1 {sta_path: OpenSTA's output ends before sta/path.tcl's last line (log x)} 1 {sta_path: 'nan' is not a number in 'sl_path driver p1 w rise nan 2e-10' (log x)}}

test sta_path-13 {wire_dcalc lines of unequal counts land under their own edges, in both orders of the lines} -body {
    set rise "sl_path wire_dcalc p1 w rise w_l1/A 12"
    set fall "sl_path wire_dcalc p1 w fall w_l1/A 34"
    lmap text [list "$rise\n$fall" "$fall\n$rise"] {
        set fig [::stray_ledger::sta_path_parse "sl_path begin dmp_ceff_elmore\n$text\nsl_path end" dmp_ceff_elmore x]
        lmap edge {rise fall} { dict get $fig p1 w $edge wire_dcalc w_l1/A }
    }
} -result {{12 34} {12 34}}

test sta_path-14 {a second wire_dcalc line of the same slew, net, edge and pin fails} -body {
    ::stray_ledger::sta_path_parse "sl_path begin dmp_ceff_elmore\nsl_path wire_dcalc p1 w rise w_l1/A 12\nsl_path wire_dcalc p1 w rise w_l1/A 12\nsl_path end" dmp_ceff_elmore x
} -returnCodes error -result {sta_path: a second wire_dcalc line of p1, net w, rise, w_l1/A: 'sl_path wire_dcalc p1 w rise w_l1/A 12' (log x)}

test sta_path-15 {a wire_dcalc count that is garbled, negative or missing fails} -body {
    lmap n {12x -1 ""} {
        catch {::stray_ledger::sta_path_parse "sl_path begin dmp_ceff_elmore\nsl_path wire_dcalc p1 w rise w_l1/A $n\nsl_path end" dmp_ceff_elmore x} m
        set m
    }
} -result {{sta_path: '12x' is not a count in 'sl_path wire_dcalc p1 w rise w_l1/A 12x' (log x)} {sta_path: '-1' is not a count in 'sl_path wire_dcalc p1 w rise w_l1/A -1' (log x)} {sta_path: '' is not a count in 'sl_path wire_dcalc p1 w rise w_l1/A ' (log x)}}

test sta_path-16 {a second driver, load or pi line of the same slew, net and edge fails, as a wire_dcalc line does} -body {
    set out {}
    foreach line {"sl_path driver p1 w rise 1e-10 2e-10" "sl_path load p1 w rise w_l1/A 1e-12 2e-10 3e-10 4e-12" "sl_path pi p1 w rise none"} {
        lappend out [catch {::stray_ledger::sta_path_parse "sl_path begin arnoldi\n$line\n$line\nsl_path end" arnoldi x} m] \
            [string match "sta_path: a second [lindex $line 1] line of p1, net w, rise*" $m]
    }
    lappend out [llength [dict keys [dict get [::stray_ledger::sta_path_parse \
        "sl_path begin arnoldi\nsl_path load p1 w rise w_l1/A 1e-12 2e-10 3e-10 4e-12\nsl_path load p1 w rise w_l2/A 1e-12 2e-10 3e-10 4e-12\nsl_path end" \
        arnoldi x] p1 w rise loads]]]
} -result {1 1 1 1 1 1 2}

test sta_path-17 {a driver waveform slew of Inf fails; none is taken as no figure} -body {
    list [catch {::stray_ledger::sta_path_parse "sl_path begin dmp_ceff_elmore\nsl_path dcalc p1 w rise 1e-10 2e-10 Inf\nsl_path end" dmp_ceff_elmore x} m] $m \
         [dict get [::stray_ledger::sta_path_parse "sl_path begin dmp_ceff_elmore\nsl_path dcalc p1 w rise 1e-10 2e-10 none\nsl_path end" dmp_ceff_elmore x] p1 w rise dcalc wslew]
} -result {1 {sta_path: 'Inf' is not a number in 'sl_path dcalc p1 w rise 1e-10 2e-10 Inf' (log x)} {}}

test sta_path-18 {a dcalc or wire_dcalc line under arnoldi, where sta/path.tcl prints none, fails} -body {
    lmap line {"sl_path dcalc p1 w rise 1e-10 2e-10 none" "sl_path wire_dcalc p1 w rise w_l1/A 0"} {
        catch {::stray_ledger::sta_path_parse "sl_path begin arnoldi\n$line\nsl_path end" arnoldi x} m
        set m
    }
} -result {{sta_path: a dcalc line under arnoldi, where sta/path.tcl prints none: 'sl_path dcalc p1 w rise 1e-10 2e-10 none' (log x)} {sta_path: a wire_dcalc line under arnoldi, where sta/path.tcl prints none: 'sl_path wire_dcalc p1 w rise w_l1/A 0' (log x)}}

cleanupTests
