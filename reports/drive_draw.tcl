# ==========================================================================================
# drive_draw.tcl  a seeded draw of drive_net points
# ==========================================================================================

source signoff/benches/structures.tcl
source reports/markdown.tcl

# ------------------------------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------------------------------

# points from the seed
# Each point takes four values of rand() in turn, for the net, the driver, the slew's share
# and the load's share. The shares become a slew and a load once the net's y1 is known.
proc draw_points {seed count} {
    set nets {}
    foreach {cell names} $::bench_structures {
        foreach net $names { lappend nets [list $cell $net] }
    }
    expr {srand($seed)}
    set draws {}
    for {set k 1} {$k <= $count} {incr k} {
        lassign [lindex $nets [expr {int(rand() * [llength $nets])}]] cell net
        set driver [lindex $::bench_drivers [expr {int(rand() * [llength $::bench_drivers])}]]
        set slew_share [expr {rand()}]
        set load_share [expr {rand()}]
        lappend draws [dict create draw d$k cell $cell net $net driver $driver \
            slew_share $slew_share load_share $load_share]
    }
    return $draws
}

# slew in ps, log-uniform over the slew axis
# Rounded to 0.01 ps, so that the report's slew is the one that ran.
proc draw_slew {driver share} {
    set axis [dict get [::stray_ledger::grid::table_axes $driver] slew]
    set lo   [lindex $axis 0]
    set hi   [lindex $axis end]
    return [format %.2f [expr {$lo * pow($hi / $lo, $share) * 1e12}]]
}

# extra load in fF
# The total load is log-uniform from the net's y1 to the top of the load axis less the
# greater edge's excess over y1, so that both edges' totals stay on the axis. Rounded down
# to 0.001 fF, so that the report's load is the one that ran and stays under the top.
proc draw_extra {driver net g share} {
    lassign [::stray_ledger::rc::admittance_moments $g] y1
    set y1_top $y1
    foreach edge {rise fall} {
        lassign [::stray_ledger::rc::admittance_moments [::stray_ledger::edge_graph $g $edge]] y
        set y1_top [expr {max($y1_top, $y)}]
    }
    set top [expr {[lindex [dict get [::stray_ledger::grid::table_axes $driver] load] end] - ($y1_top - $y1)}]
    if {$top <= $y1} {
        error [format "drive_draw: net %s's y1, %.4f fF, leaves no room on %s's load axis" \
            $net [expr {$y1 * 1e15}] $driver]
    }
    set total [expr {$y1 * pow($top / $y1, $share)}]
    return [format %.3f [expr {floor(($total - $y1) * 1e18) / 1000.0}]]
}

# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

# draws whose KEY is VALUE
proc draws_where {key value draws} {
    set out {}
    foreach d $draws { if {[dict get $d $key] eq $value} { lappend out $d } }
    return $out
}

# correlate -proof drive by structure, net and driver
# Returns the draws in their order, each with slew_ps, extra_ff and its two rows.
proc draw_run {draws} {
    set done [dict create]
    foreach {cell names} $::bench_structures {
        set on_cell [draws_where cell $cell $draws]
        if {![llength $on_cell]} { continue }
        load_structure -gds tests/cases/$cell.gds -cell $cell
        extract_rc -cell $cell -with magic
        foreach net $names {
            set on_net [draws_where net $net $on_cell]
            if {![llength $on_net]} { continue }
            set g [dict get [reduce_net -net $net] graph]
            foreach driver $::bench_drivers {
                set group [draws_where driver $driver $on_net]
                if {![llength $group]} { continue }

                # pairs in draw order, ids x1, x2, ...
                set pairs {}
                set byid [dict create]
                foreach d $group {
                    dict set d slew_ps  [draw_slew $driver [dict get $d slew_share]]
                    dict set d extra_ff [draw_extra $driver $net $g [dict get $d load_share]]
                    lappend pairs [list [dict get $d slew_ps] [dict get $d extra_ff]]
                    dict set byid x[llength $pairs] $d
                }
                set rows [dict get [correlate -net $net -proof drive -driver $driver -points $pairs] drive rows]

                # rows back to their draws
                set rows_of [dict create]
                foreach row $rows { dict lappend rows_of [dict get $row id] $row }
                dict for {id d} $byid {
                    set rs [expr {[dict exists $rows_of $id] ? [dict get $rows_of $id] : {}}]
                    if {[llength $rs] != 2} {
                        error "drive_draw: [dict get $d draw] ($id) has [llength $rs] rows, not one per input edge"
                    }
                    dict set done [dict get $d draw] [dict replace $d rows $rs]
                }
            }
        }
    }
    set out {}
    foreach d $draws {
        if {![dict exists $done [dict get $d draw]]} { error "drive_draw: [dict get $d draw] did not run" }
        lappend out [dict get $done [dict get $d draw]]
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------

# worst and count over the bound
proc draw_score {items bound} {
    set over 0
    foreach it $items { if {[lindex $it 1] > $bound} { incr over } }
    return [list $over [llength $items] [::stray_ledger::greatest $items]]
}

proc draw_markdown {seed count runs commit} {
    set limits signoff/sky130_drive.limits.toml
    set delay_bound [locked_max ceff_delay_err $limits]
    set slew_bound  [locked_max drive_slew_err $limits]
    set load_bound  [locked_max drive_load_delay_err $limits]

    # items
    set items [dict create ceff_delay {} ramp_delay {} slew {} load_delay {}]
    set passes {}
    set damped 0
    foreach d $runs {
        foreach row [dict get $d rows] {
            set key [dict get $d draw]/[dict get $row edge]
            foreach fig {ceff_delay ramp_delay slew} {
                dict lappend items $fig [list $key [dict get $row errors $fig]]
            }
            dict for {lab e} [dict get $row load_errors] { dict lappend items load_delay [list $key/$lab $e] }
            lappend passes [list $key [dict get $row model passes]]
            if {[dict get $row model damped]} { incr damped }
        }
    }
    set most [::stray_ledger::greatest $passes]
    set nets {}
    foreach {cell names} $::bench_structures { foreach net $names { lappend nets "$cell $net" } }

    set md "# drive_net at drawn points: seed $seed, $count points\n\n"
    append md [paragraph "Generated by `bin/stray-ledger reports/drive_draw.tcl $seed $count` at commit $commit\
        (sky130A, tt). Do not edit."]
    append md [paragraph "This report is a score and gates nothing. Its draw is fixed by its seed. The gate of\
        drive_net is the bench drive at the unseen points (signoff/sky130_drive.toml)."]

    append md "## 1 Draw\n\n"
    append md [paragraph "Tcl's srand($seed) seeds rand(), and each of the $count points takes four values from it\
        in turn. The first picks the net among the [llength $nets] nets of the bench structures\
        ([join [lrange $nets 0 end-1] {, }] and [lindex $nets end]), each equally likely. The second picks the\
        driver, inv_4 or clkbuf_8, each equally likely. The third gives the input slew, log-uniform over the\
        driver's Liberty slew axis of 10 ps to 1.5 ns. The fourth gives the total load, log-uniform from the\
        net's own y1 to the driver's max_capacitance less the excess of the greater edge's y1 over the net's.\
        The extra load, the total less y1, thus runs up from 0, and both edges' totals stay on the axis."]
    append md [paragraph "The total load is drawn log-uniform rather than the extra load uniform, because the\
        Liberty's load axis is geometric and a uniform extra load would put most points where the net's own\
        capacitance is a small share of the load."]
    append md [paragraph "The slew is rounded to 0.01 ps and the extra load down to 0.001 fF, and the table of\
        section 4 gives the figures that ran. The points are grouped by structure, net and driver, and each\
        group runs once as `correlate -net NET -proof drive -driver CELL -points PAIRS`, PAIRS being its\
        {SLEW LOAD} pairs in draw order. ngspice runs the driver's netlist, the full extracted net with the\
        extra load shared equally among its loads, and the receivers' netlists, at both input edges of each\
        point."]

    append md "## 2 Figures and bounds\n\n"
    append md [paragraph "Four figures of drive_net are held against ngspice. The corrected delay is drive_net's\
        delay at the pin's 50% crossing, with a Thevenin source behind R_d driving the net's pi (architecture.md,\
        Drive). The first form's delay is the delay table's at the Ceff of an ideal ramp with no R_d. The\
        Thevenin slew is the 20-80% slew at the pin, and each load delay is the two-pole delay behind the pin's\
        waveform. A delay's error is in % of max(ngspice, 40 ps) and a slew's in % of max(ngspice, 30 ps). The\
        bounds are read from signoff/sky130_drive.limits.toml, and the first form is held to the corrected\
        delay's bound."]

    append md "## 3 Score\n\n"
    append md [paragraph "The following table gives, for each figure, the count of point-edges over its bound (of\
        loads, for the load delay) and the worst."]
    append md "| Figure | Limit row | Bound | Over the bound | Worst | Where |\n|---|---|---|---|---|---|\n"
    foreach {fig what row bound} [list \
            ceff_delay "Corrected delay"    ceff_delay_err       $delay_bound \
            ramp_delay "First form's delay" ceff_delay_err       $delay_bound \
            slew       "Thevenin slew"      drive_slew_err       $slew_bound \
            load_delay "Load delay"         drive_load_delay_err $load_bound] {
        lassign [draw_score [dict get $items $fig] $bound] over n worst
        append md [format "| %s | %s | %g%% | %d of %d | %.2f%% | %s |\n" $what $row $bound $over $n [lindex $worst 1] [lindex $worst 0]]
    }
    append md "\n"
    append md [paragraph [format "Ceff settled at every point-edge. The most passes it took was %d, at %s.\
        Damping, a step halved after it reversed, was needed at %d of the %d point-edges." \
        [lindex $most 1] [lindex $most 0] $damped [llength $passes]]]

    append md "## 4 Every point\n\n"
    append md [paragraph "The following table gives each point at each input edge. Ceff carries its passes and,\
        where it was damped, the halvings. Each error is that of the figure against the ngspice column beside it."]
    append md "| Point | Net | Driver | Slew | Extra load | Total | Input | Ceff | Corrected delay | First form | ngspice delay |"
    append md " Corrected error | First form error | Thevenin slew | ngspice slew | Slew error | Load delay errors |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach d $runs {
        foreach row [dict get $d rows] {
            set m [dict get $row model]
            set e [dict get $row errors]
            set ceff [format "%.2f fF (%d" [expr {[dict get $m ceff] * 1e15}] [dict get $m passes]]
            if {[dict get $m damped]} { append ceff ", [dict get $m damped] damped" }
            append ceff ")"
            set loads {}
            dict for {lab le} [dict get $row load_errors] { lappend loads [format "%s %.2f%%" $lab $le] }
            set cells [list \
                [dict get $d draw] \
                [dict get $d cell]/[dict get $d net] \
                [string map {sky130_fd_sc_hd__ ""} [dict get $d driver]] \
                "[dict get $d slew_ps] ps" \
                "[dict get $d extra_ff] fF" \
                [format "%.3f fF" [expr {[dict get $row total] * 1e15}]] \
                [dict get $row edge] \
                $ceff \
                [format "%.2f ps" [expr {[dict get $m delay_ceff] * 1e12}]] \
                [format "%.2f ps" [expr {[dict get $m delay_ramp] * 1e12}]] \
                [format "%.2f ps" [expr {[dict get $row delay_full] * 1e12}]] \
                [format "%.2f%%"  [dict get $e ceff_delay]] \
                [format "%.2f%%"  [dict get $e ramp_delay]] \
                [format "%.2f ps" [expr {[dict get $m slew_model] * 1e12}]] \
                [format "%.2f ps" [expr {[dict get $row slew_full] * 1e12}]] \
                [format "%.2f%%"  [dict get $e slew]] \
                [join $loads {, }]]
            append md "| [join $cells { | }] |\n"
        }
    }
    return $md
}

# ------------------------------------------------------------------------------------------
# Command line and run
# ------------------------------------------------------------------------------------------

# ::argv holds the words after the script on the launcher's command line. The whole run is
# one command, so that a failure in it leaves no report behind.
proc drive_draw {argv} {
    if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 0]]
            || ![string is integer -strict [lindex $argv 1]] || [lindex $argv 1] < 1} {
        error "usage: bin/stray-ledger reports/drive_draw.tcl SEED N, SEED a whole number and N at least 1; given '$argv'"
    }
    lassign $argv seed count
    set runs [draw_run [draw_points $seed $count]]

    set commit [report_commit]
    ::stray_ledger::write_atomic reports/drive_draw.md [draw_markdown $seed $count $runs $commit]
    puts "reports/drive_draw.md written for seed $seed and $count points at commit $commit"
}

drive_draw $::argv
