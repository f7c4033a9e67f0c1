# ==========================================================================================
# write_spef.tcl  the extracted nets as SPEF and Verilog
# ==========================================================================================

namespace eval ::stray_ledger {
    variable spef_units          "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY"
    variable spef_coupling_match 1e-3
}

# ------------------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------------------

# spef_r OHMS, spef_c FARADS, spef_t SECONDS: a value in the header's R_UNIT (1 OHM),
# C_UNIT (1 FF), T_UNIT (1 PS), as SPEF text. The only place where units are converted.
proc ::stray_ledger::spef_r {ohm} { return [format %.9g [expr {double($ohm)}]] }
proc ::stray_ledger::spef_c {farad} { return [format %.9g [expr {$farad * 1e15}]] }
proc ::stray_ledger::spef_t {sec} { return [format %.9g [expr {$sec * 1e12}]] }

# ------------------------------------------------------------------------------------------
# write_spef
# ------------------------------------------------------------------------------------------

proc ::stray_ledger::write_spef {args} {
    variable S
    set synopsis "write_spef \[-reduced 0|1\] \[-driver CELL\] \[-load {NET FF ...}\] FILE"
    if {![llength $args]} { fail "write_spef: no FILE; $synopsis" }
    set file [lindex $args end]
    set opts [lrange $args 0 end-1]
    if {$file eq "-reduced"} { fail "write_spef: -reduced is the last argument; FILE comes last: $synopsis" }

    # -reduced alone is -reduced 1
    set o2 {}
    for {set i 0} {$i < [llength $opts]} {incr i} {
        set a [lindex $opts $i]
        lappend o2 $a
        if {$a eq "-reduced" && ($i + 1 >= [llength $opts] || [string match -* [lindex $opts $i+1]])} { lappend o2 1 }
        if {$a ne "-reduced" && [string match -* $a] && $i + 1 < [llength $opts]} { lappend o2 [lindex $opts [incr i]] }
    }
    set o [parse_options write_spef $o2 {-reduced 0 -driver "" -load ""}]
    set reduced [dict get $o reduced]
    if {$reduced ni {0 1}} { fail "write_spef: -reduced '$reduced' is not 0 or 1" }
    if {[string match -* $file]} { fail "write_spef: FILE '$file' looks like an option; $synopsis" }
    set vfile "[file rootname $file].v"
    if {[file normalize $vfile] eq [file normalize $file]} {
        fail "write_spef: FILE '$file' ends in .v; the Verilog netlist takes that name"
    }

    # design, driver and extra load
    set ex [need write_spef extract]
    check_stamp write_spef extraction $ex
    set design [spef_design write_spef]
    set design [spef_driven $design [dict get $o driver]]
    set extra [spef_load $design [dict get $o load]]

    # text of the form
    if {$reduced} {
        lassign [spef_reduced_text $design [spef_reductions write_spef $design $extra] $extra] text nets
        set form reduced
    } else {
        lassign [spef_full_text $design $extra] text nets
        set form full
    }
    set vtext [spef_verilog_text $design]

    # files and session
    write_atomic $file $text
    write_atomic $vfile $vtext
    set path [file normalize $file]
    set vpath [file normalize $vfile]
    dict set S spef $form [dict create spef $path verilog $vpath stamp [stamp]]
    set kind [expr {$reduced ? "*R_NET" : "*D_NET"}]
    puts [format "write_spef: %s: %d net(s) as %s to %s; Verilog %s" [dict get $design cell] \
        [dict size $nets] $kind $path $vpath]
    return [dict create spef $path verilog $vpath nets $nets]
}

# ------------------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------------------

# nets and drivers from the session
# Returns {cell CELL nets {NET {graph G driver {label L cell C pin P}} ...}}, nets in the
# extraction's order.
proc ::stray_ledger::spef_design {cmd} {
    variable S
    set ex [need $cmd extract]
    set st [need $cmd structure]
    set terms [dict get $st terminals]
    set nets [dict create]
    dict for {net g} [dict get $ex nets] {
        set drv {}
        foreach t $terms {
            if {[dict get $t net] eq $net && [dict get $t role] eq "driver"} { lappend drv $t }
        }
        if {[llength $drv] != 1} {
            fail "$cmd: net $net has [llength $drv] driver terminals in the structure; one is needed"
        }
        set t [lindex $drv 0]
        dict set nets $net [dict create graph $g \
            driver [dict create label [dict get $t label] cell [dict get $t cell] pin [dict get $t pin]]]
    }
    return [dict create cell [dict get $st cell] nets $nets]
}

# every net driven by one cell
# DCELL "" leaves the annotated drivers.
proc ::stray_ledger::spef_driven {design dcell} {
    if {$dcell eq ""} { return $design }
    set dd [grid::driver $dcell]
    dict for {net d} [dict get $design nets] {
        dict set design nets $net driver cell $dcell
        dict set design nets $net driver pin [dict get $dd output]
    }
    return $design
}

# extra load by net
# Returns NET -> the capacitance in F at each of its loads' nodes, the FF of -load shared
# equally among the net's loads.
proc ::stray_ledger::spef_load {design load} {
    if {[catch {llength $load} n] || $n % 2} { fail "write_spef: -load '$load' is not a list of NET FF pairs" }
    set nets [dict get $design nets]
    set out [dict create]
    foreach {net ff} $load {
        if {![dict exists $nets $net]} {
            fail "write_spef: -load names net '$net', which is not in the design; nets: [join [dict keys $nets] {, }]"
        }
        if {[dict exists $out $net]} { fail "write_spef: -load names net $net twice" }
        if {![rc::finite $ff] || $ff < 0} { fail "write_spef: -load of net $net is '$ff', not a number of fF of 0 or more" }
        set nl [dict size [dict get $nets $net graph loads]]
        if {!$nl} { fail "write_spef: -load names net $net, which has no loads to carry it" }
        dict set out $net [expr {$ff * 1e-15 / $nl}]
    }
    return $out
}

# reduction of one net
# The session's reduce_net result when it holds the pi and the Elmore delays (its stamp
# checked), else reduce_graph on the extraction's graph.
proc ::stray_ledger::spef_reduction {cmd net} {
    variable S
    if {[dict exists $S reduce $net pi] && [dict exists $S reduce $net elmore]} {
        set r [dict get $S reduce $net]
        check_stamp $cmd "reduction of net $net" $r
        return $r
    }
    set ex [need $cmd extract]
    return [reduce_graph $net [dict get $ex nets $net] {moments elmore pi} 100e-12]
}

# reductions of every net
# A net of EXTRA (spef_load's) is reduced with its extra on each load's node. reduce_graph
# adds each receiver's rise_capacitance beside it, so the node holds what edge_graph rise
# EXTRA gives it.
proc ::stray_ledger::spef_reductions {cmd design extra} {
    set reds [dict create]
    dict for {net d} [dict get $design nets] {
        if {![dict exists $extra $net]} {
            dict set reds $net [spef_reduction $cmd $net]
            continue
        }
        set g [dict get $d graph]
        set x [dict get $extra $net]
        foreach node [dict keys [dict get $g loads]] {
            dict set g caps $node [expr {[dict get $g caps $node] + $x}]
        }
        dict set reds $net [reduce_graph $net $g {moments elmore pi} 100e-12]
    }
    return $reds
}

# extra load's header lines
proc ::stray_ledger::spef_load_comments {design extra form} {
    set out {}
    dict for {net x} $extra {
        set nl [dict size [dict get $design nets $net graph loads]]
        set line [format "write_spef -load: net %s carries an extra %s fF, %s fF at each of its %d load(s)." \
            $net [spef_c [expr {$x * $nl}]] [spef_c $x] $nl]
        if {$form eq "full"} {
            lappend out $line "It is a grounded capacitor of its own on each load's node, marked 'extra load', and the *D_NET total holds it."
        } else {
            lappend out $line "It stands on each load's node beside the receiver's rise_capacitance, and the pi and Elmore delays hold it."
        }
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# Names and header
# ------------------------------------------------------------------------------------------

# instance of a terminal label
proc ::stray_ledger::spef_inst {label} {
    return [string map {. _} $label]
}

# name map
# Returns {map {NAME index ...} lines TEXT}: the nets first, then the instances, each net's
# driver then its loads by node name.
proc ::stray_ledger::spef_names {design} {
    set map [dict create]
    set k 0
    foreach net [dict keys [dict get $design nets]] { dict set map $net [incr k] }
    dict for {net d} [dict get $design nets] {
        set inst [spef_inst [dict get $d driver label]]
        if {[dict exists $map $inst]} { fail "write_spef: instance name $inst is given twice" }
        dict set map $inst [incr k]
        set loads [dict get $d graph loads]
        foreach node [lsort -dictionary [dict keys $loads]] {
            if {![dict exists $loads $node label]} { fail "write_spef: net $net: load $node has no label" }
            set inst [spef_inst [dict get $loads $node label]]
            if {[dict exists $map $inst]} { fail "write_spef: instance name $inst is given twice" }
            dict set map $inst [incr k]
        }
    }
    set lines "*NAME_MAP\n"
    dict for {name i} $map { append lines "*$i $name\n" }
    return [dict create map $map lines $lines]
}

# header lines
# FLOW holds the *DESIGN_FLOW strings, and each of COMMENTS becomes a '//' line after the
# units.
proc ::stray_ledger::spef_header {design flow comments} {
    variable spef_units
    set version [package present stray_ledger]
    set date [clock format [clock seconds] -format "%a %b %d %H:%M:%S %Y" -gmt 1]
    set h "*SPEF \"IEEE 1481-1998\"\n"
    append h "*DESIGN \"[dict get $design cell]\"\n"
    append h "*DATE \"$date\"\n"
    append h "*VENDOR \"stray-ledger\"\n"
    append h "*PROGRAM \"stray-ledger\"\n"
    append h "*VERSION \"$version\"\n"
    append h "*DESIGN_FLOW [join [lmap f $flow {format {"%s"} $f}] { }]\n"
    append h "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n"
    append h "$spef_units\n"
    foreach c $comments { append h "// $c\n" }
    return $h
}

# node names of a net
# The root is the driver's pin, each load its receiver's pin, and every other node
# *NET_INDEX:k.
proc ::stray_ledger::spef_node_names {net g map driver} {
    set names [dict create]
    set root [dict get $g root]
    dict set names $root "*[dict get $map [spef_inst [dict get $driver label]]]:[dict get $driver pin]"
    dict for {node ld} [dict get $g loads] {
        if {$node eq $root} { fail "write_spef: net $net: its driver node $root is also a load" }
        dict set names $node "*[dict get $map [spef_inst [dict get $ld label]]]:[dict get $ld pin]"
    }
    set k 0
    foreach node [lsort -dictionary [dict keys [dict get $g caps]]] {
        if {![dict exists $names $node]} { dict set names $node "*[dict get $map $net]:[incr k]" }
    }
    return $names
}

# ------------------------------------------------------------------------------------------
# Couplings
# ------------------------------------------------------------------------------------------

# net on a coupling's other side
# Returns ONET when it is a net of the structure, else the net whose graph holds ONODE,
# else the net that ONODE's name begins with, else "" for a node of a placed cell.
# extract_rc names the other net by Magic's name of it, a label such as b.s1.
proc ::stray_ledger::spef_other_net {design net onet onode} {
    set nets [dict get $design nets]
    set found ""
    if {[dict exists $nets $onet]} {
        set found $onet
    } else {
        dict for {m d} $nets {
            if {[dict exists $d graph caps $onode]} { set found $m; break }
        }
        if {$found eq ""} {
            set pre [lindex [split $onode .] 0]
            if {[dict exists $nets $pre]} { set found $pre }
        }
    }
    if {$found eq $net} { fail "write_spef: net $net couples to its own node $onode" }
    return $found
}

# couplings sorted out
# Returns {ground {NET {{node F other} ...}} pairs {NET {OTHER {{node other_node F} ...}}}}.
# ground holds the couplings to nodes of no net of the structure. pairs holds the coupling
# capacitors between nets of the structure, the same ones under both nets, each with its
# own node first. Where net A holds a_i on node i and net B holds b_j on node j, the
# capacitor between i and j is a_i b_j / T, T the mean of the two nets' totals, so that
# each net's own node keeps its own figure.
proc ::stray_ledger::spef_couplings {design} {
    variable spef_coupling_match
    set nets [dict get $design nets]
    set ground [dict create]
    set view [dict create]

    # each net's view, NET -> OTHER -> node -> F
    dict for {net d} $nets {
        dict set ground $net {}
        foreach c [dict get $d graph couplings] {
            lassign $c node onet onode f
            set m [spef_other_net $design $net $onet $onode]
            if {$m eq ""} {
                dict lappend ground $net [list $node $f $onode]
            } else {
                dict set view $net $m $node [expr {[dget $view $net $m $node 0.0] + $f}]
            }
        }
    }

    # pairs, both sides checked
    set pairs [dict create]
    foreach a [dict keys $nets] { dict set pairs $a [dict create] }
    foreach a [dict keys $nets] {
        foreach b [dict keys $nets] {
            if {[string compare $a $b] >= 0} continue
            set va [dget $view $a $b {}]
            set vb [dget $view $b $a {}]
            if {![dict size $va] && ![dict size $vb]} continue
            set ta 0.0
            dict for {n f} $va { set ta [expr {$ta + $f}] }
            set tb 0.0
            dict for {n f} $vb { set tb [expr {$tb + $f}] }
            if {$ta <= 0 || $tb <= 0 || abs($ta - $tb) > $spef_coupling_match * max($ta, $tb)} {
                fail [format "write_spef: net %s holds %.6g fF of coupling to net %s, and net %s holds\
                    %.6g fF to net %s; the two sides of one coupling must agree within %.3g%%" \
                    $a [expr {$ta * 1e15}] $b $b [expr {$tb * 1e15}] $a [expr {100 * $spef_coupling_match}]]
            }
            set t [expr {($ta + $tb) / 2.0}]
            set ea {}
            set eb {}
            foreach i [lsort -dictionary [dict keys $va]] {
                foreach j [lsort -dictionary [dict keys $vb]] {
                    set f [expr {[dict get $va $i] * [dict get $vb $j] / $t}]
                    lappend ea [list $i $j $f]
                    lappend eb [list $j $i $f]
                }
            }
            dict set pairs $a $b $ea
            dict set pairs $b $a $eb
        }
    }
    return [dict create ground $ground pairs $pairs]
}

# ------------------------------------------------------------------------------------------
# Full form
# ------------------------------------------------------------------------------------------

# every net as *D_NET
# Returns {TEXT NETS}, per net {total_cap F nodes N resistors N coupling_caps N
# grounded_couplings N}, and extra_load F for a net of EXTRA.
proc ::stray_ledger::spef_full_text {design {extra {}}} {
    set names [spef_names $design]
    set map [dict get $names map]
    set cp [spef_couplings $design]
    set text [spef_header $design {NETLIST_TYPE_VERILOG {PIN_CAP NONE}} [list \
        "stray-ledger write_spef: every net as *D_NET, the wire and its couplings; no receiver's pin capacitance" \
        "(OpenSTA adds each load's Liberty pin capacitance when it reduces a *D_NET)." \
        "A coupling to another net of the structure is a coupling capacitor in both nets' *CAP sections," \
        "the own net's node first. A coupling to a node of a placed cell is grounded on its node, as" \
        "reduce_net grounds every coupling (quiet aggressors, Miller factor 1); its line names the other side." \
        {*}[spef_load_comments $design $extra full]]]
    append text "\n[dict get $names lines]\n"
    set out [dict create]
    dict for {net d} [dict get $design nets] {
        set g [dict get $d graph]
        set drv [dict get $d driver]
        set nn [spef_node_names $net $g $map $drv]

        # grounded capacitors
        set caps {}
        set total 0.0
        dict for {node f} [dict get $g caps] {
            if {$f == 0} continue
            lappend caps "[dict get $nn $node] [spef_c $f]"
            set total [expr {$total + $f}]
        }
        set nground 0
        foreach c [dict get $cp ground $net] {
            lassign $c node f other
            lappend caps "[dict get $nn $node] [spef_c $f] // coupling to $other, grounded"
            set total [expr {$total + $f}]
            incr nground
        }

        # extra load
        if {[dict exists $extra $net] && [dict get $extra $net] != 0} {
            set x [dict get $extra $net]
            foreach node [lsort -dictionary [dict keys [dict get $g loads]]] {
                lappend caps "[dict get $nn $node] [spef_c $x] // extra load"
                set total [expr {$total + $x}]
            }
        }

        # coupling capacitors
        set ncoup 0
        dict for {m elems} [dict get $cp pairs $net] {
            set on [spef_node_names $m [dict get $design nets $m graph] $map [dict get $design nets $m driver]]
            foreach e $elems {
                lassign $e i j f
                lappend caps "[dict get $nn $i] [dict get $on $j] [spef_c $f]"
                set total [expr {$total + $f}]
                incr ncoup
            }
        }

        # net text
        append text "*D_NET *[dict get $map $net] [spef_c $total]\n"
        dict for {node name} $nn {
            if {[string match "\\*[dict get $map $net]:*" $name]} { append text "// $name $node\n" }
        }
        append text "*CONN\n"
        append text "*I [dict get $nn [dict get $g root]] O *D [dict get $drv cell]\n"
        foreach node [lsort -dictionary [dict keys [dict get $g loads]]] {
            append text "*I [dict get $nn $node] I *D [dict get $g loads $node cell]\n"
        }
        append text "*CAP\n"
        set k 0
        foreach c $caps { append text "[incr k] $c\n" }
        append text "*RES\n"
        set k 0
        foreach r [dict get $g res] {
            lassign $r a b ohm
            append text "[incr k] [dict get $nn $a] [dict get $nn $b] [spef_r $ohm]\n"
        }
        append text "*END\n\n"
        dict set out $net [dict create total_cap $total nodes [dict size [dict get $g caps]] \
            resistors [llength [dict get $g res]] coupling_caps $ncoup grounded_couplings $nground]
        if {[dict exists $extra $net]} {
            dict set out $net extra_load [expr {[dict get $extra $net] * [dict size [dict get $g loads]]}]
        }
    }
    return [list $text $out]
}

# ------------------------------------------------------------------------------------------
# Reduced form
# ------------------------------------------------------------------------------------------

# every net as *R_NET
# REDS maps each net to a reduction with pi and elmore. Returns {TEXT NETS}, per net
# {total_cap F c_near F R ohm c_far F elmore {PIN s ...}}, and extra_load F for a net of
# EXTRA, whose reduction must already hold it (spef_reductions).
proc ::stray_ledger::spef_reduced_text {design reds {extra {}}} {
    set names [spef_names $design]
    set map [dict get $names map]
    set text [spef_header $design {NETLIST_TYPE_VERILOG} [list \
        "stray-ledger write_spef -reduced: every net as *R_NET: *C2_R1_C1 is c_near R c_far, C2 the near capacitor," \
        "at the driver; *RC the Elmore delay at each load. The pi and the Elmore delays hold the receivers'" \
        "rise_capacitance: OpenSTA 3.1.0 keeps an *R_NET pi for a rising output only; falling outputs are" \
        "timed with the full SPEF. Couplings are grounded, as reduce_net grounds them." \
        {*}[spef_load_comments $design $extra reduced]]]
    append text "\n[dict get $names lines]\n"
    set out [dict create]
    dict for {net d} [dict get $design nets] {
        if {![dict exists $reds $net pi] || ![dict exists $reds $net elmore]} {
            fail "write_spef: net $net has no pi and Elmore delays to write"
        }
        set r [dict get $reds $net]
        set g [dict get $d graph]
        set drv [dict get $d driver]
        set p [dict get $r pi]

        # driver and pi
        set y1 [expr {[dict get $p c_near] + [dict get $p c_far]}]
        append text "*R_NET *[dict get $map $net] [spef_c $y1]\n"
        append text "*DRIVER *[dict get $map [spef_inst [dict get $drv label]]]:[dict get $drv pin]\n"
        append text "*CELL [dict get $drv cell]\n"
        append text "*C2_R1_C1 [spef_c [dict get $p c_near]] [spef_r [dict get $p R]] [spef_c [dict get $p c_far]]\n"

        # Elmore delay of each load
        append text "*LOADS\n"
        set el [dict create]
        foreach node [lsort -dictionary [dict keys [dict get $g loads]]] {
            set ld [dict get $g loads $node]
            if {![dict exists $r elmore $node]} { fail "write_spef: net $net: no Elmore delay at load $node" }
            set t [dict get $r elmore $node]
            set inst [spef_inst [dict get $ld label]]
            append text "*RC *[dict get $map $inst]:[dict get $ld pin] [spef_t $t]\n"
            dict set el $inst/[dict get $ld pin] $t
        }
        append text "*END\n\n"
        dict set out $net [dict create total_cap $y1 c_near [dict get $p c_near] R [dict get $p R] \
            c_far [dict get $p c_far] elmore $el]
        if {[dict exists $extra $net]} {
            dict set out $net extra_load [expr {[dict get $extra $net] * [dict size [dict get $g loads]]}]
        }
    }
    return [list $text $out]
}

# ------------------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------------------

# structure's netlist
# Each net is driven through its driver cell from an input port NET_in. Each receiver's
# other inputs are tied as receiver_side ties them, and its outputs are left open.
proc ::stray_ledger::spef_verilog_text {design} {
    set cell [dict get $design cell]
    set ports {}
    set body ""
    dict for {net d} [dict get $design nets] {
        set drv [dict get $d driver]
        set dcell [dict get $drv cell]
        set pins [spice::cell_pins write_spef $dcell]
        set ins [dict get $pins inputs]
        if {![llength $ins]} { fail "write_spef: driver $dcell of net $net has no input" }
        if {[dict get $drv pin] ni [dict get $pins outputs]} {
            fail "write_spef: net $net: pin [dict get $drv pin] of driver $dcell is not one of its outputs ([join [dict get $pins outputs] {, }])"
        }
        set conns [list ".[lindex $ins 0](${net}_in)"]
        if {[llength $ins] > 1} {
            dict for {p level} [receiver_side $dcell [lindex $ins 0]] { lappend conns ".$p\(1'b$level\)" }
        }
        foreach p [dict get $pins outputs] {
            lappend conns [expr {$p eq [dict get $drv pin] ? ".$p\($net\)" : ".$p\(\)"}]
        }
        lappend ports ${net}_in
        append body "  // net $net\n  wire $net;\n"
        append body "  $dcell [spef_inst [dict get $drv label]] ([join $conns {, }]);\n"
        set loads [dict get $d graph loads]
        foreach node [lsort -dictionary [dict keys $loads]] {
            set ld [dict get $loads $node]
            set lcell [dict get $ld cell]
            set lpin [dict get $ld pin]
            set lp [spice::cell_pins write_spef $lcell]
            if {$lpin ni [dict get $lp inputs]} {
                fail "write_spef: net $net: pin $lpin of receiver $lcell is not one of its inputs ([join [dict get $lp inputs] {, }])"
            }
            set side [receiver_side $lcell $lpin]
            set conns {}
            foreach p [dict get $lp inputs] {
                if {$p eq $lpin} {
                    lappend conns ".$p\($net\)"
                } elseif {[dict exists $side $p]} {
                    lappend conns ".$p\(1'b[dict get $side $p]\)"
                } else {
                    fail "write_spef: net $net: receiver_side gives input $p of $lcell no level"
                }
            }
            foreach p [dict get $lp outputs] { lappend conns ".$p\(\)" }
            append body "  $lcell [spef_inst [dict get $ld label]] ([join $conns {, }]);\n"
        }
    }
    set v "// $cell: the structure's drivers and receivers, written by stray-ledger write_spef.\n"
    append v "// Each net NET is driven through its driver cell from the input port NET_in; each receiver's\n"
    append v "// other inputs are tied as receiver_side ties them; outputs of receivers are left open.\n"
    append v "module $cell ([join $ports {, }]);\n"
    foreach p $ports { append v "  input $p;\n" }
    append v $body
    append v "endmodule\n"
    return $v
}
