# ==========================================================================================
# thevenin_fit.tcl  two rules for R_d against ngspice
# ==========================================================================================

# structures, nets and kit
set cells {line_m1 {w} pair_m1 {victim} cross_m1m2 {a} fanout4 {f} ladder_via {v}}
read_kit -pdk sky130A -corner tt
source reports/markdown.tcl
namespace eval ::stray_ledger::drive {}

# ------------------------------------------------------------------------------------------
# Slew rule
# ------------------------------------------------------------------------------------------

# the rule that is not drive_net's
# R_d and dt are solved so that the ramp through R_d Ceff has the table's slew at Ceff and
# R_d d(slew)/d(tau) equals the slew table's slope at Ceff. No R_d fits where that slope
# exceeds slew / Ceff, the slope of a step's slew.
proc slew_rule {tb e s ce} {
    set d [::stray_ledger::drive::look $tb $e delay $s $ce]
    set sl [::stray_ledger::drive::look $tb $e slew $s $ce]
    set c1 [expr {$ce * 0.95}]; set c2 [expr {$ce * 1.05}]
    set slope [expr {([::stray_ledger::drive::look $tb $e slew $s $c2] - [::stray_ledger::drive::look $tb $e slew $s $c1]) / ($c2 - $c1)}]
    if {$slope > $sl / $ce} { error "no fit" }

    # bisection on tau = R_d Ceff
    set lo 0.0; set hi [expr {$sl / log(4.0)}]
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {0.5 * ($lo + $hi)}]
        set dt [::stray_ledger::drive::dt_for $m $sl]
        if {$dt <= 0} { set g [expr {$sl / $ce}] } else {
            set a [lindex [::stray_ledger::drive::rc_figures $dt [expr {$m * (1 - 1e-4)}]] 1]
            set b [lindex [::stray_ledger::drive::rc_figures $dt [expr {$m * (1 + 1e-4)}]] 1]
            set g [expr {($m / $ce) * ($b - $a) / (2e-4 * $m)}]
        }
        if {$g >= $slope} { set hi $m } else { set lo $m }
    }

    # returns {R_d dt t0}
    set dt [::stray_ledger::drive::dt_for $hi $sl]
    return [list [expr {$hi / $ce}] $dt [expr {$d - [lindex [::stray_ledger::drive::rc_figures $dt $hi] 0]}]]
}

# ------------------------------------------------------------------------------------------
# Points and fits
# ------------------------------------------------------------------------------------------

set stats [dict create]
set rowsout {}
foreach {cell nets} $cells {
    load_structure -gds tests/cases/$cell.gds -cell $cell
    extract_rc -cell $cell -with magic
    foreach net $nets {
        set g [dict get [reduce_net -net $net] graph]
        lassign [::stray_ledger::rc::admittance_moments $g] y1
        foreach d {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__clkbuf_8} {

            # three slews by three loads
            set cend [expr {$d eq "sky130_fd_sc_hd__inv_4" ? 500e-15 : 1000e-15}]
            set pts {}
            set k 0
            foreach s {12e-12 120e-12 700e-12} {
                foreach c [list $y1 [expr {1.8 * $y1}] [expr {$y1 + 0.6 * ($cend - $y1)}]] {
                    lappend pts [dict create id t[incr k] slew $s total $c]
                }
            }

            # ngspice on the full net, proof 1's decks
            set rows [dict get [::stray_ledger::proof_pi $net $g [dict get $::stray_ledger::S kit] $d $pts {full}] rows]
            set tb [::stray_ledger::drive::driver_tables thevenin_fit $d [dict get [::stray_ledger::grid::driver $d] output]]

            # both rules at each point-edge
            foreach row $rows {
                set out [::stray_ledger::drive::out_edge $tb [dict get $row edge]]
                set ge [::stray_ledger::edge_graph $g $out [dict get $row extra]]
                set pi [::stray_ledger::rc::pi {*}[::stray_ledger::rc::admittance_moments $ge]]
                set ct [expr {[dict get $pi c_near] + [dict get $pi c_far]}]
                set s [dict get $row slew]
                set ce [dict get [::stray_ledger::drive::ceff_ramp $pi $tb $out $s thevenin_fit] ceff]
                set th [::stray_ledger::drive::fit $tb $out $s $ce $ct thevenin_fit]
                set fits [dict create dmp [list [dict get $th rd] [dict get $th dt] [dict get $th t0]]]
                if {![catch {slew_rule $tb $out $s $ce} f]} { dict set fits slew $f }
                set line [list $cell $net $d [dict get $row id] [dict get $row edge] [dict get $row slew_full]]
                foreach rule {dmp slew} {
                    if {![dict exists $fits $rule]} { dict lappend stats $rule,nofit 1; lappend line - -; continue }
                    lassign [dict get $fits $rule] rd dt t0
                    lassign [::stray_ledger::drive::figures [::stray_ledger::drive::step_terms [::stray_ledger::drive::pin_tf $pi $rd]] $dt $t0] - psl
                    set e [::stray_ledger::slew_error $psl [dict get $row slew_full]]
                    dict lappend stats $rule,err $e
                    lappend line $rd $e
                }
                lappend rowsout $line
            }
        }
    }
}

# ------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------

# The launcher runs on after a failed command, so the report is written by one command
# that fails unless every point-edge has its figures.
proc write_report {rowsout stats} {
    if {[llength $rowsout] != 180} {
        error "thevenin_fit: [llength $rowsout] point-edges have figures, not 180; no report is written"
    }
    set commit [report_commit]
    set md "# drive_net's Thevenin resistance: two rules against ngspice\n\n"
    append md "Generated by `bin/stray-ledger reports/thevenin_fit.tcl` at commit $commit (sky130A, tt). Do not edit.\n\n"
    append md "The 20-80% slew at the driver pin of the Thevenin driver on the pi, against ngspice on the full net\n"
    append md "(the driver's netlist, the network, the receivers' netlists), in % of max(ngspice, 30 ps), at 180\n"
    append md "point-edges that are not the unseen points the bench drive gates: line_m1 w, pair_m1 victim,\n"
    append md "cross_m1m2 a, fanout4 f and ladder_via v, with inv_4 and clkbuf_8, input slews 12, 120 and 700 ps,\n"
    append md "total loads y1, 1.8 y1 and y1 + 0.6 (C_end - y1), both input edges. Ceff is the plan's in both.\n\n"

    # summary by rule
    append md "| Rule | R_d | Over 10% | Greatest | Mean |\n|---|---|---|---|---|\n"
    foreach rule {dmp slew} what {"ln 2 x d(delay)/dC at c_near + c_far (drive_net)" "from d(slew)/dC at Ceff, the slew matched at Ceff"} {
        set es [dict get $stats $rule,err]
        set n 0; set mx 0; set sum 0
        foreach e $es { if {$e > 10} { incr n }; set mx [expr {max($mx, $e)}]; set sum [expr {$sum + $e}] }
        set nf [expr {[dict exists $stats $rule,nofit] ? [llength [dict get $stats $rule,nofit]] : 0}]
        append md [format "| %s | %s | %d of %d%s | %.1f%% | %.2f%% |\n" $rule $what $n [llength $es] \
            [expr {$nf ? ", $nf without a fit" : ""}] $mx [expr {$sum / [llength $es]}]]
    }

    # every point-edge
    append md "\n## Every point-edge\n\n| Structure | Net | Driver | Point | Input | ngspice slew | R_d dmp | Error dmp | R_d slew | Error slew |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach l $rowsout {
        lassign $l c n d id e sf rd1 e1 rd2 e2
        append md [format "| %s | %s | %s | %s | %s | %.2f ps | %.1f ohm | %.2f%% | %s | %s |\n" $c $n [string map {sky130_fd_sc_hd__ ""} $d] $id $e \
            [expr {$sf * 1e12}] $rd1 $e1 [expr {$rd2 eq "-" ? "-" : [format "%.1f ohm" $rd2]}] [expr {$e2 eq "-" ? "-" : [format "%.2f%%" $e2]}]]
    }
    set f [open reports/thevenin_fit.md w]; puts -nonewline $f $md; close $f
    puts "reports/thevenin_fit.md written at commit $commit"
}
write_report $rowsout $stats
