# check_capacitance -net NET [-tol_total T] [-tol_coupling T] [-seed S] [-solver openroad|fem]
#
# Checks Magic's capacitance of one net against a field solution (architecture.md,
# Capacitance). The report gives, per net: total, ground and each coupling from the field
# solver (with standard error where the solver gives one, and window leakage), Magic's value
# of each, and their difference in %; then a histogram per layer of those differences over
# every net and component solved in the session.
#
# Magic's column is per unit length: the plain extraction of the structure's wires alone at
# its drawn length L less the same at L/2 (drawn by structures/draw.py -length), over L/2,
# so that the line ends cancel.
#
# The sky130 stack's permittivities are derived from the kit's area rules (stacks/
# make_sky130.tcl), so the comparison tests Magic's fringe and coupling rules, not its area
# ones.

namespace eval ::stray_ledger {
    variable capacitance_rows {}   ;# every row solved in the session, for the histogram
}

proc ::stray_ledger::check_capacitance {args} {
    variable S
    variable root
    variable capacitance_rows
    set o [parse_options check_capacitance $args {-net required -tol_total 0.005 -tol_coupling 0.005 -seed 1 -solver openroad}]
    set net [dict get $o net]
    set solver [dict get $o solver]
    foreach k {tol_total tol_coupling} {
        set v [dict get $o $k]
        if {![string is double -strict $v] || $v <= 0} { fail "check_capacitance: -$k '$v' is not a number greater than 0" }
    }
    set seed [dict get $o seed]
    if {![string is wideinteger -strict $seed] || $seed < 0} { fail "check_capacitance: -seed '$seed' is not an integer from 0" }
    if {$solver ni {openroad fem}} { fail "check_capacitance: -solver '$solver' is not one of openroad, fem" }
    need check_capacitance kit
    set stack [need check_capacitance stack]
    set st [need check_capacitance structure]
    if {$net ni [dict get $st nets]} {
        fail "check_capacitance: net '$net' is not in [dict get $st cell]; nets: [join [dict get $st nets] {, }]"
    }
    set boxes [structure_boxes $st]
    set dir [out_dir capacitance $net]
    if {$solver eq "openroad"} {
        set probe [openroad_fs::probe]
        if {[llength [dict get $probe missing]]} {
            fail "check_capacitance: openroad [dict get $probe version] has no [join [dict get $probe missing] {, }]; this path needs OpenROAD's field solver (use -solver fem here)"
        }
        set script [openroad_fs::script -itf [dict get $stack file] -boxes $boxes -nets [list $net] \
                        -tol_total [dict get $o tol_total] -tol_coupling [dict get $o tol_coupling] -seed $seed]
        write_atomic [file join $dir solve.tcl] $script
        if {[catch {exec openroad -no_init -exit [file join $dir solve.tcl] 2>@1} out]} {
            fail "check_capacitance: openroad failed on [file join $dir solve.tcl]: [lindex [split $out \n] end]"
        }
        set fs [openroad_fs::read_result $out -nets [dict get $st nets] -targets [list $net]]
        set row [dict get $fs $net]
        set kind "3D boxes, floating random walk (OpenROAD), seed $seed"
        set per_length 0
    } else {
        # The compared length: the middle half of the net's longest run, the part that
        # Magic's column (drawn length less half of it) measures; the ends cancel there.
        lassign [longest_run $boxes $net] along from to
        set q [expr {($to - $from) / 4.0}]
        set rects [fem::check_parallel -boxes $boxes -net $net -along $along -from [expr {$from + $q}] -to [expr {$to - $q}]]
        set bfile "[file rootname [dict get $stack file]].fem"
        if {![file readable $bfile]} {
            fail "check_capacitance: no settled boundary beside the stack ([file tail $bfile]); run stacks/settle_fem.tcl"
        }
        set bnd [fem_boundary $bfile $stack]
        # A node cap of 50000: the cross sections here converge at a few thousand nodes, and
        # fem::peak_memory measures one run at the cap before the first solve of a session.
        set sol [fem::solve -rects $rects -stack $stack -targets [list $net] -boundary $bnd \
                     -tol [dict get $o tol_total] -node_cap 50000 -dir $dir]
        set row [dict get $sol $net]
        set kind [format "2D cross section (gmsh, getdp), %d nodes, %d refinements" [dict get $row nodes] [dict get $row refinements]]
        set per_length 1
    }
    # Magic's column.
    set mag [magic_column [dict get $st cell] $net]
    set layer [net_layer $boxes $net]
    set lines [list "check_capacitance: net $net of [dict get $st cell], layer $layer, solver $solver: $kind" \
        "  permittivities of the stack are derived from the kit's area rules: the comparison tests Magic's fringe and coupling rules" \
        [format "  %-24s %12s %12s %12s %9s" component "field fF/um" "sigma fF/um" "Magic fF/um" "diff %"]]
    set comps [list total [dict get $row total] [dget $row total_sigma ""] [dict get $mag total] \
                    ground [dict get $row ground] [dget $row ground_sigma ""] [dict get $mag ground]]
    set others [lsort -unique [concat [dict keys [dict get $row couplings]] [dict keys [dict get $mag couplings]]]]
    foreach other $others {
        lappend comps "coupling $other" [dget $row couplings $other 0.0] [dget $row coupling_sigmas $other ""] \
            [dget $mag couplings $other 0.0]
    }
    set rows {}
    foreach {name field sigma magic} $comps {
        # F/m -> fF/um: x 1e9
        set f [expr {$field * 1e9}]
        set m [expr {$magic * 1e9}]
        set diff [expr {$f != 0 ? 100.0 * ($m - $f) / $f : ""}]
        lappend rows [dict create net $net layer $layer component $name field $f magic $m diff $diff]
        lappend lines [format "  %-24s %12.5f %12s %12.5f %9s" $name $f \
            [expr {$sigma eq "" ? "-" : [format %.5f [expr {$sigma * 1e9}]]}] $m \
            [expr {$diff eq "" ? "-" : [format %+.2f $diff]}]]
    }
    lappend lines "  window leakage [format %.5f [expr {[dget $row window_leakage 0.0] * 1e9}]] fF/um"
    lappend capacitance_rows {*}$rows
    lappend lines {*}[capacitance_histogram $capacitance_rows]
    set result [dict create net $net solver $solver field $row magic $mag rows $rows stamp [stamp] \
                    stack [dict get $stack hash] report $lines]
    dict set S capacitance $net $result
    write_atomic [file join [out_dir] capacitance.txt] "[join $lines \n]\n"
    foreach l $lines { puts $l }
    return $result
}

# The net's longest box: {along from to}.
proc ::stray_ledger::longest_run {boxes net} {
    set best {}
    foreach b $boxes {
        lassign $b n layer x0 y0 x1 y1
        if {$n ne $net} continue
        set lx [expr {$x1 - $x0}]
        set ly [expr {$y1 - $y0}]
        set run [expr {$lx >= $ly ? [list x $x0 $x1 $lx] : [list y $y0 $y1 $ly]}]
        if {$best eq "" || [lindex $run 3] > [lindex $best 3]} { set best $run }
    }
    if {$best eq ""} { fail "check_capacitance: net $net has no wire" }
    return [lrange $best 0 2]
}

proc ::stray_ledger::net_layer {boxes net} {
    set layers {}
    foreach b $boxes { if {[lindex $b 0] eq $net && [lindex $b 1] ni $layers} { lappend layers [lindex $b 1] } }
    return [join [lsort $layers] +]
}

# The settled outer boundary beside the stack: a file written by stacks/settle_fem.tcl with
# lines 'stack HASH' and 'boundary UM'. A boundary settled for another stack fails.
proc ::stray_ledger::fem_boundary {path stack} {
    set d [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[llength $line] != 2} { fail "check_capacitance: unparsed line in [file tail $path]: $line" }
        dict set d [lindex $line 0] [lindex $line 1]
    }
    foreach k {stack boundary} {
        if {![dict exists $d $k]} { fail "check_capacitance: [file tail $path] has no $k line" }
    }
    if {[dict get $d stack] ne [dict get $stack hash]} {
        fail "check_capacitance: [file tail $path] was settled for another stack file; run stacks/settle_fem.tcl again"
    }
    set b [dict get $d boundary]
    if {![string is double -strict $b] || $b <= 0} { fail "check_capacitance: boundary '$b' in [file tail $path] is not a positive length" }
    return $b
}

# Magic's column: per unit length (F/m) ground, couplings and total of NET, from plain
# extractions of the structure's wires alone at its drawn length and at half of it.
proc ::stray_ledger::magic_column {cell net} {
    variable S
    variable root
    if {[dict exists $S magic_column $cell]} {
        set col [dict get $S magic_column $cell]
    } else {
        set st [dict get $S structure]
        lassign [longest_run [structure_boxes $st] [lindex [dict get $st nets] 0]] along from to
        set length [expr {$to - $from}]
        set parts {}
        foreach {tag len} [list full $length half [expr {$length / 2.0}]] {
            set d [out_dir capacitance magic $tag]
            if {[catch {exec $::env(PYTHON_EXE) [file join $root structures draw.py] -o $d -length $len $cell 2>@1} msg]} {
                fail "check_capacitance: structures/draw.py -length $len $cell failed: $msg"
            }
            write_atomic [file join $d params.tcl] "set gds [list [file join $d $cell.gds]]\nset cell [list $cell]\nset style [list [dict get $S kit style]]\n"
            run_magic $d [file join $root magic extract_wires.tcl] ${cell}_plain.spice
            lappend parts $tag [class_caps [file join $d ${cell}_plain.spice] [file join $d $cell.ext]]
        }
        set col [dict create length_um [expr {$length / 2.0}] parts $parts]
        dict set S magic_column $cell $col
    }
    set dl [expr {[dict get $col length_um] * 1e-6}]
    set out [dict create ground 0.0 couplings [dict create]]
    foreach {tag sign} {full 1 half -1} {
        set cc [dict get $col parts $tag]
        set canon [dict get $cc canon]
        set cls ""
        dict for {name c} $canon { if {[lindex [split $name .] 0] eq $net && $cls eq ""} { set cls $c } }
        if {$cls eq ""} { fail "check_capacitance: net $net is not in Magic's extraction of [dict get $col parts]" }
        dict set out ground [expr {[dict get $out ground] + $sign * [dget [dict get $cc ground] $cls 0.0] / $dl}]
        if {[dict exists $cc coup $cls]} {
            dict for {other v} [dict get $cc coup $cls] {
                set on [lindex [split $other .] 0]
                dict set out couplings $on [expr {[dget [dict get $out couplings] $on 0.0] + $sign * $v / $dl}]
            }
        }
    }
    set total [dict get $out ground]
    dict for {k v} [dict get $out couplings] { set total [expr {$total + $v}] }
    dict set out total $total
    return $out
}

# A text histogram per layer of Magic's differences from the field solution, in 5% bins.
proc ::stray_ledger::capacitance_histogram {rows} {
    set lines [list "  histogram of Magic - field (%), every net and component solved in this session:"]
    set by [dict create]
    foreach r $rows {
        if {[dict get $r diff] eq ""} continue
        dict lappend by [dict get $r layer] [dict get $r diff]
    }
    dict for {layer diffs} $by {
        set bins [dict create]
        foreach d $diffs {
            set b [expr {int(floor($d / 5.0)) * 5}]
            dict incr bins $b
        }
        lappend lines "  $layer ([llength $diffs] components):"
        foreach b [lsort -integer [dict keys $bins]] {
            lappend lines [format "    %+4d%% to %+4d%%  %s %d" $b [expr {$b + 5}] [string repeat # [dict get $bins $b]] [dict get $bins $b]]
        }
    }
    return $lines
}
