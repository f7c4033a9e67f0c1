# ==========================================================================================
# reduce_net.tcl  a net reduced to the load that timing sees
# ==========================================================================================

# ------------------------------------------------------------------------------------------
# reduce_net
# ------------------------------------------------------------------------------------------

proc ::stray_ledger::reduce_net {args} {
    variable S

    # options and extraction
    set o [parse_options reduce_net $args {-net required -models {moments elmore pi twopole} -ramp 100e-12}]
    set ex [need reduce_net extract]
    check_stamp reduce_net extraction $ex
    set net [dict get $o net]
    set models [dict get $o models]
    set tr [dict get $o ramp]
    if {![string is double -strict $tr] || $tr <= 0} { fail "reduce_net: -ramp '$tr' is not a time greater than 0" }
    foreach m $models {
        if {$m ni {moments elmore pi twopole}} {
            fail "reduce_net: unknown model '$m'; models are moments, elmore, pi, twopole"
        }
    }
    if {![dict exists $ex nets $net]} {
        fail "reduce_net: net '$net' is not in the extraction; nets: [join [dict keys [dict get $ex nets]] {, }]"
    }

    # reduction
    set res [reduce_graph $net [dict get $ex nets $net] $models $tr]
    set g [dict get $res graph]
    set loads [dict get $g loads]
    lassign [dict get $res moments] - y1 - y2 - y3
    set kind [dict get $res kind]
    dict set S reduce $net $res

    # report
    set lines [list [format "reduce_net: net %s (%s): y1 %.4f fF, y2 %.5g fF ps, y3 %.5g fF ps^2" $net $kind \
        [expr {$y1*1e15}] [expr {$y2*1e27}] [expr {$y3*1e39}]]]
    if {[dict exists $res pi]} {
        set p [dict get $res pi]
        lappend lines [format "reduce_net: net %s pi: c_near %.4f fF, R %.3f ohm, c_far %.4f fF" $net \
            [expr {[dict get $p c_near]*1e15}] [dict get $p R] [expr {[dict get $p c_far]*1e15}]]
    }
    if {[dict exists $res elmore]} {
        dict for {node t} [dict get $res elmore] {
            lappend lines [format "reduce_net: net %s Elmore at %s (%s): %.3f ps" $net [dict get $loads $node label] \
                $node [expr {$t*1e12}]]
        }
    }
    if {[dict exists $res twopole]} {
        dict for {node t} [dict get $res twopole] {
            set md [dict get $t model]
            lappend lines [format "reduce_net: net %s two-pole at %s: \[%s\] %s; step t50 %.3f ps, slew %.3f ps;\
                ramp %.0f ps: t50 %.3f ps, slew %.3f ps" $net [dict get $loads $node label] [dict get $md form] \
                [dict get $md reason] [expr {[dict get $t step t50]*1e12}] [expr {[dict get $t step slew]*1e12}] \
                [expr {$tr*1e12}] [expr {[dict get $t ramp t50]*1e12}] [expr {[dict get $t ramp slew]*1e12}]]
        }
    }
    foreach l $lines { puts $l }
    write_atomic [file join [out_dir] reduce.tcl] "# reduce_net result, [join [stamp] { }]\n[list dict set reduce $net $res]\n"
    return $res
}

# ------------------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------------------

# one net's reduction
# It leaves the session alone, so that write_spef reduces with it the nets that reduce_net
# has not.
proc ::stray_ledger::reduce_graph {net g models tr} {

    # receivers' pin capacitance by edge
    # Every model here takes cpin, which is cpin_rise: the reduced SPEF ships the models of
    # a rising edge, because OpenSTA 3.1.0 keeps an *R_NET pi for a rising output only
    # (design review D1).
    set loads [dict get $g loads]
    dict for {node ld} $loads {
        set rc [receiver_capacitance [dict get $ld cell] [dict get $ld pin]]
        dict set loads $node cpin_rise [dict get $rc rise]
        dict set loads $node cpin_fall [dict get $rc fall]
        dict set loads $node cpin_source [dict get $rc source]
        dict set loads $node cpin [dict get $rc rise]
    }
    dict set g loads $loads

    # admittance moments, nodal on a mesh
    set kind [rc::check $g]
    set res [dict create net $net graph $g stamp [stamp] kind $kind]
    if {$kind eq "tree"} {
        lassign [rc::admittance_moments $g] y1 y2 y3
    } else {
        lassign [rc::mesh_admittance_moments $g] y1 y2 y3
    }
    dict set res moments [dict create y1 $y1 y2 $y2 y3 $y3]

    # Elmore, -m1 on a mesh
    if {"elmore" in $models} {
        if {$kind eq "tree"} {
            dict set res elmore [rc::elmore $g]
        } else {
            set e [dict create]
            dict for {n m} [rc::mesh_moments $g] { dict set e $n [expr {-[lindex $m 0]}] }
            dict set res elmore $e
        }
    }

    # pi
    if {"pi" in $models} { dict set res pi [rc::pi $y1 $y2 $y3] }

    # two-pole models
    if {"twopole" in $models} {
        set tp [dict create]
        dict for {n m} [rc::transfer_moments $g] {
            lassign $m m1 m2 m3
            set model [rc::twopole $m1 $m2 $m3]
            dict set tp $n [dict create m1 $m1 m2 $m2 m3 $m3 model $model \
                step [rc::twopole_figures $model -input step] \
                ramp [rc::twopole_figures $model -input ramp -tr $tr] tr $tr]
        }
        dict set res twopole $tp
    }

    return $res
}

# ------------------------------------------------------------------------------------------
# Receivers' pin capacitance
# ------------------------------------------------------------------------------------------

# a load's pin capacitance by edge
# A load without its edge's figure fails, naming it. Taking the other edge's figure in its
# place would time a falling edge with the rise capacitance and say nothing (design review
# R9).
proc ::stray_ledger::load_cpin {net node load edge} {
    if {$edge ni {rise fall}} { fail "load_cpin: edge '$edge' is not rise or fall" }
    if {![dict exists $load cpin_$edge]} {
        fail "net $net: load $node ([dget $load label $node]) has no cpin_$edge: its $edge pin\
              capacitance is not in the reduction, and the other edge's is not taken for it"
    }
    set c [dict get $load cpin_$edge]
    if {![rc::finite $c] || $c < 0} {
        fail "net $net: load $node ([dget $load label $node]): cpin_$edge is '$c', not a capacitance of 0 F or more"
    }
    return $c
}

# graph at one edge's pin capacitance
# Each load's cpin becomes its edge's figure plus EXTRA (F), and what cpin held before is
# dropped.
proc ::stray_ledger::edge_graph {g edge {extra 0.0}} {
    set loads [dict get $g loads]
    dict for {node load} $loads {
        dict set loads $node cpin [expr {[load_cpin [dget $g net ""] $node $load $edge] + $extra}]
    }
    dict set g loads $loads
    return $g
}

# a receiver's pin capacitance
# Returns {rise F fall F source liberty|ngspice}.
proc ::stray_ledger::receiver_capacitance {cell pin} {
    variable root
    set kit [need reduce_net kit]

    # uncharacterised cell, from ngspice
    if {[catch {grid::cell $cell}]} {
        set pc [spice::pin_capacitance -cell $cell -pin $pin -side [receiver_side $cell $pin]]
        set c [dict get $pc capacitance]
        return [dict create rise $c fall $c source ngspice]
    }

    # characterised cell, from the Liberty
    set path [file join $root liberty sky130_[dict get $kit corner].lib]
    set lib [project_liberty reduce_net $path]
    # conditions of the session's corner
    drive::check_conditions $lib $kit reduce_net
    set u [dict get [liberty::units $lib] cap_F]
    set out [dict create source liberty]
    foreach edge {rise fall} {
        dict set out $edge [expr {[liberty::pin_capacitance $lib $cell $pin $edge] * $u}]
    }
    return $out
}

# project's Liberty, parsed once
# It is kept by path and modification time, so that a Liberty written in the session is read
# again.
proc ::stray_ledger::project_liberty {cmd path} {
    variable liberty_cache
    if {![file readable $path]} {
        fail "$cmd: the project's Liberty [file tail $path] is missing; a characterised cell's\
              pin capacitance comes from it (bin/stray-ledger liberty/characterise_tt.tcl writes it)"
    }
    set key [list $path [file mtime $path]]
    if {![info exists liberty_cache] || ![dict exists $liberty_cache $key]} {
        dict set liberty_cache $key [liberty::read_file $path]
    }
    return [dict get $liberty_cache $key]
}
