# reduce_net -net NET [-models {moments elmore pi twopole}] [-ramp TR]
#
# Reduces one extracted net to the load that timing sees. Couplings are grounded (quiet
# aggressors, Miller factor 1); each load carries its receiver's input pin capacitance
# (receiver_capacitance; architecture.md, Cells in every simulation): for a cell that the
# project characterises (a cell of liberty/grid.tcl), the project's Liberty at the
# session's corner, liberty/sky130_CORNER.lib, by edge: rise_capacitance for a rising edge
# at the pin, fall_capacitance for a falling one; for a cell that has no Liberty yet, the
# charge over swing measured in ngspice (decks/pin_capacitance.sp), the mean of its rise
# and fall, on both edges. A load's cpin_rise and cpin_fall hold the two, cpin_source
# says which it is (liberty or ngspice); its cpin, which every model here uses, is
# cpin_rise: the models are those of a rising edge at the receivers, as the reduced SPEF
# ships them (design review D1). correlate takes each input edge's own (proof 1).
#   moments  y1, y2, y3 of the admittance at the driver's pin node (F, F s, F s^2)
#   elmore   the Elmore delay at each load (s)
#   pi       the O'Brien-Savarino pi: c_near (at the driver), R, c_far
#   twopole  at each load, the transfer moments m1, m2, m3 by path tracing, the [1/2] Pade
#            two-pole model (its [0/2] fallback where the [1/2] poles are not both real and
#            negative; the result says which and why), and its 50% delay and 20-80% slew
#            for a step and for a saturated ramp of 0-100% time TR (default 100 ps)
# A net whose resistor graph has a loop is a mesh: its moments come from nodal analysis
# (rc::mesh_moments, rc::mesh_admittance_moments) and its Elmore delay is -m1; the result
# says kind mesh, and correlate's Elmore bound gates only trees.

proc ::stray_ledger::reduce_net {args} {
    variable S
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
    set res [reduce_graph $net [dict get $ex nets $net] $models $tr]
    set g [dict get $res graph]
    set loads [dict get $g loads]
    lassign [dict get $res moments] - y1 - y2 - y3
    set kind [dict get $res kind]
    dict set S reduce $net $res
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

# reduce_graph NET G MODELS TR: the reduction of one net's graph G (extract_rc's), as
# reduce_net computes it, without touching the session: the loads' pin capacitance by
# edge (receiver_capacitance), then MODELS (a list of moments, elmore, pi, twopole; TR the
# ramp of the two-pole figures, s). Returns reduce_net's result dict. write_spef reduces
# the nets that reduce_net has not with it.
proc ::stray_ledger::reduce_graph {net g models tr} {
    # Receivers' pin capacitance at the loads, by edge.
    set loads [dict get $g loads]
    dict for {node ld} $loads {
        set rc [receiver_capacitance [dict get $ld cell] [dict get $ld pin]]
        dict set loads $node cpin_rise [dict get $rc rise]
        dict set loads $node cpin_fall [dict get $rc fall]
        dict set loads $node cpin_source [dict get $rc source]
        dict set loads $node cpin [dict get $rc rise]
    }
    dict set g loads $loads
    set kind [rc::check $g]
    set res [dict create net $net graph $g stamp [stamp] kind $kind]
    if {$kind eq "tree"} {
        lassign [rc::admittance_moments $g] y1 y2 y3
    } else {
        lassign [rc::mesh_admittance_moments $g] y1 y2 y3
    }
    dict set res moments [dict create y1 $y1 y2 $y2 y3 $y3]
    if {"elmore" in $models} {
        if {$kind eq "tree"} {
            dict set res elmore [rc::elmore $g]
        } else {
            set e [dict create]
            dict for {n m} [rc::mesh_moments $g] { dict set e $n [expr {-[lindex $m 0]}] }
            dict set res elmore $e
        }
    }
    if {"pi" in $models} { dict set res pi [rc::pi $y1 $y2 $y3] }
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

# load_cpin NODE LOAD EDGE: the receiver's pin capacitance of load NODE for EDGE (F)
proc ::stray_ledger::load_cpin {node load edge} {
    if {$edge ni {rise fall}} { fail "load_cpin: edge '$edge' is not rise or fall" }
    if {![dict exists $load cpin_$edge]} {
        fail "load $node ([dget $load label $node]) has no cpin_$edge: its $edge pin capacitance\
              is not in the reduction, and the other edge's is not taken for it"
    }
    set c [dict get $load cpin_$edge]
    if {![rc::finite $c] || $c < 0} {
        fail "load $node ([dget $load label $node]): cpin_$edge is '$c', not a capacitance of 0 F or more"
    }
    return $c
}

# edge_graph G EDGE ?EXTRA?: G with each load's cpin its EDGE capacitance plus EXTRA (F)
proc ::stray_ledger::edge_graph {g edge {extra 0.0}} {
    set loads [dict get $g loads]
    dict for {node load} $loads {
        dict set loads $node cpin [expr {[load_cpin $node $load $edge] + $extra}]
    }
    dict set g loads $loads
    return $g
}

# receiver_capacitance CELL PIN: a receiver's input pin capacitance at the session's corner:
# dict {rise F fall F source liberty|ngspice}. A cell of liberty/grid.tcl's characterised
# cells takes its rise_capacitance and fall_capacitance from the project's Liberty,
# liberty/sky130_CORNER.lib; that file missing or unreadable, or the cell or pin absent
# from it, fails, naming it, and so does a Liberty whose nom_voltage or nom_temperature
# differ from the session's corner. Any other cell takes the charge over swing measured in
# ngspice (spice::pin_capacitance, with the side levels of receiver_side), the mean of
# its rise and fall, for both edges.
proc ::stray_ledger::receiver_capacitance {cell pin} {
    variable root
    set kit [need reduce_net kit]
    if {[catch {grid::cell $cell}]} {
        set pc [spice::pin_capacitance -cell $cell -pin $pin -side [receiver_side $cell $pin]]
        set c [dict get $pc capacitance]
        return [dict create rise $c fall $c source ngspice]
    }
    set path [file join $root liberty sky130_[dict get $kit corner].lib]
    set lib [project_liberty reduce_net $path]
    # a Liberty of other conditions than the session's corner fails (design review L1)
    drive::check_conditions $lib $kit reduce_net
    set u [dict get [liberty::units $lib] cap_F]
    set out [dict create source liberty]
    foreach edge {rise fall} {
        dict set out $edge [expr {[liberty::pin_capacitance $lib $cell $pin $edge] * $u}]
    }
    return $out
}

# project_liberty CMD PATH: the project's Liberty file PATH, parsed (liberty::read_file),
# kept per path and modification time. A missing file fails, naming it.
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
