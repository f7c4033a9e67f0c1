# spice.tcl -- SPICE deck templates and the cell measurements made with them.
#
# Namespace ::stray_ledger::spice. Every deck that simulates a kit cell includes the
# session's models header and cell netlists (read_kit), exactly those files, and
# instantiates the cell's own .subckt. Runs go through pool::run. Units are SI (s, F,
# V), as SPICE writes them.
#
# spice::fill TEMPLATE PARAMS
#   TEMPLATE is a path ending in .sp (a relative path is taken from the checkout's root,
#   e.g. decks/pin_capacitance.sp) or the text of a template. A placeholder is @name@.
#   PARAMS is a dict name -> value; values are inserted as given. Returns the deck text.
#   A placeholder without a value fails, naming it and the template; a PARAMS key that
#   the template does not use fails, naming it.
#
# spice::cell_ports CELL
#   The port list of CELL's .subckt in the session's netlists. A cell that no netlist
#   holds, or that two hold, fails.
#
# spice::kit_includes
#   The .include lines of the session's models header and cell netlists, in that order.
#
# spice::default_side -cell CELL -pin PIN ?-out OUT?
#   Returns {side {PIN level ...} out OUT}: the side-input levels at which toggling PIN
#   switches an output (OUT, or any), from a switch-level evaluation of the cell's
#   transistors. The first such state counts: the side inputs are read as a binary
#   number in port order, first port the most significant bit, counted up from all 0.
#   nand3_1 A gets {B 1 C 1}; a221oi_1 A1 gets {A2 1 B1 0 B2 0 C1 0}.
#
# spice::pin_capacitance -cell CELL -pin PIN ?-side {PIN level ...}?
#   Returns {rise F fall F capacitance F side {...} deck PATH}. Liberty's definition,
#   charge over swing: the pin is driven by a straight ramp from 0 V to vdd and back
#   (20-80% slew 100 ps), the charge the source delivers over each edge (from 0.25 ns
#   before the ramp to 1.83 ns after it, or for a cell with a grid in liberty/grid.tcl to
#   its t_intrinsic after it where that is longer) divided by vdd is rise and fall; capacitance is
#   their mean. Side inputs are held at their levels, outputs unloaded. Without -side
#   the levels are default_side's, and the run must show the output switch rail to rail.
#   Fails when a second span right after a window still carries over 0.1% of the edge's
#   charge: a longer window would change the figure by more than that. (Not the last part
#   of the window itself: nand3_1 C, falling with A and B high, leaves the node between
#   its NMOS stack's lower transistors floating, and the node drifts up in subthreshold
#   with a current near 1/t, so each window's last half carries about 0.1% of the edge's
#   charge at any length from 2.6 to 40 ns, while the whole figure moves 0.3% over that
#   range; measured on the extracted cell at tt, 2026-12-20.)
#   Results are kept in the session per kit, corner, models, netlists, cell, pin, side.
#
# spice::output_slew -cell CELL -in PIN -out PIN -slew S -load C ?-side {...}?
#   Returns {rise_slew s fall_slew s rise_delay s fall_delay s deck PATH}. The cell
#   drives a capacitor C from a straight-ramp input of 20-80% slew S (0-100% in S/0.6),
#   rising then falling; delays from the input's 50% to the output's 50%, output slews
#   20-80%. rise and fall name the output's edge.
#
# spice::load_for_slew -cell CELL -in PIN -out PIN -slew S -target T ?-steps N?
#                      ?-high C? ?-side {...}?
#   Returns the load in F at which the slower of the output's 20-80% rise and fall slews
#   reaches T, by bisection in log(load), N steps (default 20). Both bracket ends, 0.5 fF
#   and C (default 2 pF), are simulated first and must straddle T, or it fails.
#
# spice::loads_for_slew -items ITEMS -slew S -target T ?-steps N? ?-high C?
#   The same search for many arcs at once, ITEMS a list of dicts {cell C in PIN out PIN
#   side {PIN level ...}}: every item's run of a step goes into one pool. Returns the
#   loads in the order of ITEMS.
#
# Options
#
#   Switch   Meaning
#   -cell    a cell of the session's netlists, e.g. sky130_fd_sc_hd__nand3_1
#   -pin     an input of the cell (pin_capacitance)
#   -in      an input of the cell; -out an output of the cell
#   -side    every input of the cell other than the pin, each at 0 (0 V) or 1 (vdd);
#            an input left out, a pin that is not a side input, or another level fails
#   -slew    the input's 20-80% slew, s, greater than 0
#   -load    the lumped capacitance on the output, F, 0 or more
#   -target  the output slew sought, s, greater than 0
#   -steps   bisection steps, an integer of 1 or more
#   -high    the bracket's high end, F, above 0.5 fF
#
# Example
#
#   read_kit -pdk sky130A -corner tt
#   spice::pin_capacitance -cell sky130_fd_sc_hd__nand3_1 -pin A
#   spice::load_for_slew -cell sky130_fd_sc_hd__inv_4 -in A -out Y -slew 1.5e-9 -target 1.5e-9
#
# Accuracy
#
#   Both templates set reltol=1e-4, abstol=1e-14 A, vntol=1e-7 V, chgtol=1e-18 C and
#   Gear integration. pin_capacitance takes a time step of at most 1/50 of its ramp.
#   output_slew writes each input ramp as 50 collinear PWL segments (ngspice puts a time
#   point on every corner), and reruns a point, at most 4 runs, until its time step is
#   at most 1/20 of the fastest output 20-80% slew (a rerun uses 1/50) and the output
#   has settled within 0.1% of vdd before the next input edge and at the end.
#
# Limitations
#
#   - Supply ports are recognised by name: VPWR and VPB at vdd, VGND and VNB at 0 V
#     (sky130's cells). A cell with another supply port fails, naming it.
#   - Inputs are the ports that reach transistor gates only; outputs are the ports that
#     reach a drain or a source. A port that reaches no transistor fails.
#   - default_side evaluates static switch levels. A pin whose effect on the outputs
#     needs a clock edge (a flip-flop's D or CLK) has no default; pass -side.
#   - The cells are the kit's layout extracted with its capacitance (read_kit): a pin's
#     capacitance holds its devices' and its wiring's, to ground, the supplies and the
#     other pins.
#   - For a nonlinear pin capacitance, charge over swing does not give the 50% time of
#     the pin charged through a resistor: for nand3_1 A at tt, through 10 kOhm, that
#     time is 0.83 (rise) and 0.75 (fall) of R C ln 2 (tests/spice.test, a listed miss).

namespace eval ::stray_ledger::spice {
    namespace path ::stray_ledger
    # Supply ports by name, and the deck's node for each.
    variable supply_ports {VPWR vpwr VPB vpwr VGND vgnd VNB vgnd}
    # Parsed netlists: path -> {mtime M cells {CELL {ports {...} devices {...}}}}
    variable netlists [dict create]

    # pin_capacitance: the input ramp's 20-80% slew, s.
    variable pin_slew 100e-12
    # output_slew: the ramp is written as this many collinear PWL segments, so that
    # ngspice puts a time point on each corner and resolves the ramp whatever tmax is.
    variable ramp_segments 50
    # output_slew: a run is accepted when tmax is at most 1/20 of the fastest output
    # 20-80% slew; a rerun uses 1/50.
    variable min_points_per_edge 20
    variable rerun_points_per_edge 50
    # output_slew: the output must have settled within this fraction of vdd of its
    # rail when the next input edge starts and at the end.
    variable settle_fraction 1e-3
    # output_slew: runs per point at most (each rerun lengthens the hold or shortens tmax).
    variable attempts 4
    # output_slew: first hold after each input edge: 1 ns + 4 ramps + load x this resistance.
    variable hold_resistance 100e3
    # load_for_slew: the bracket's ends, F.
    variable low_load 0.5e-15
    variable high_load 2e-12
}

# num X: a number as written into decks (9 significant digits). The same text is used
# in the deck and in the arithmetic on its results.
proc ::stray_ledger::spice::num {x} {
    return [format %.9g $x]
}

# positive CMD OPTION VALUE: VALUE is a finite number > 0, or a failure naming it.
proc ::stray_ledger::spice::positive {cmd option value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < 1e300}} ok] || !$ok} {
        fail "$cmd: $option is '$value'; it must be a number greater than 0"
    }
    return [expr {double($value)}]
}

# ---------------------------------------------------------------------------------
# Templates

proc ::stray_ledger::spice::fill {template params} {
    if {[string first \n $template] < 0 && [string match *.sp $template]} {
        set name $template
        set path $template
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $::stray_ledger::root $path]
        }
        if {![file readable $path]} {
            fail "spice::fill: template $name is not a readable file"
        }
        set text [read_text $path]
    } else {
        set name "(text)"
        set text $template
    }
    if {[catch {dict size $params}]} {
        fail "spice::fill: the parameters for template $name are not a dict"
    }
    set used {}
    foreach {- p} [regexp -all -inline {@([A-Za-z_][A-Za-z0-9_]*)@} $text] {
        if {$p ni $used} { lappend used $p }
    }
    set missing {}
    foreach p $used {
        if {![dict exists $params $p]} { lappend missing @$p@ }
    }
    if {[llength $missing]} {
        fail "spice::fill: template $name: no value for [join $missing {, }]"
    }
    set map {}
    dict for {k v} $params {
        if {$k ni $used} {
            fail "spice::fill: template $name does not use parameter '$k'"
        }
        lappend map @$k@ $v
    }
    return [string map $map $text]
}

# ---------------------------------------------------------------------------------
# Kit netlists

proc ::stray_ledger::spice::kit_includes {} {
    set kit [need spice::kit_includes kit]
    set lines {}
    foreach f [list [dict get $kit header] {*}[dict get $kit netlists]] {
        if {![file readable $f]} { fail "spice::kit_includes: $f is not readable" }
        lappend lines ".include \"[file normalize $f]\""
    }
    return [join $lines \n]
}

# netlist_lines TEXT: the SPICE text's lines as lists of words, continuation lines (+)
# joined to the line before them; blank lines and comments (*) left out.
proc ::stray_ledger::spice::netlist_lines {text} {
    set text [string map {"\r" ""} $text]
    regsub -all {\n\+} $text " " text
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        lappend out [regexp -all -inline {\S+} $line]
    }
    return $out
}

# parse_netlist PATH: {CELL {ports {...} devices {{type d g s} ...}} ...}. A device is a
# MOSFET subckt instance (X line) whose model name holds nfet or pfet; a capacitor (a C
# line, as Magic writes the layout's capacitance) is kept as {cap LINE}; other device
# lines are kept as {other LINE}.
proc ::stray_ledger::spice::parse_netlist {path} {
    variable netlists
    set mtime [file mtime $path]
    if {[dict exists $netlists $path] && [dict get $netlists $path mtime] == $mtime} {
        return [dict get $netlists $path cells]
    }
    set cells [dict create]
    set cur ""
    foreach words [netlist_lines [read_text $path]] {
        set line [join $words " "]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set cur [lindex $words 1]
            set ports {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0 || [string tolower $w] eq "params:"} { break }
                lappend ports $w
            }
            set devices {}
        } elseif {$key eq ".ends"} {
            if {$cur ne ""} { dict set cells $cur [dict create ports $ports devices $devices] }
            set cur ""
        } elseif {$cur ne ""} {
            if {[string match x* $key]} {
                set nodes {}
                foreach w [lrange $words 1 end] {
                    if {[string first = $w] >= 0} { break }
                    lappend nodes $w
                }
                set model [lindex $nodes end]
                if {[llength $nodes] == 5 && [regexp -nocase {(n|p)fet} $model -> np]} {
                    lassign $nodes d g s b
                    lappend devices [list [string tolower $np] $d $g $s]
                    continue
                }
            }
            if {[string match c* $key]} {
                lappend devices [list cap $line]
                continue
            }
            lappend devices [list other $line]
        }
    }
    dict set netlists $path [dict create mtime $mtime cells $cells]
    return $cells
}

# subckt CMD CELL: the parsed subckt of CELL from the session's netlists. A cell that no
# netlist holds, or that two hold, fails.
proc ::stray_ledger::spice::subckt {cmd cell} {
    set kit [need $cmd kit]
    set found {}
    foreach f [dict get $kit netlists] {
        if {![file readable $f]} { fail "$cmd: cell netlist $f is not readable" }
        set cells [parse_netlist $f]
        if {[dict exists $cells $cell]} { lappend found $f [dict get $cells $cell] }
    }
    if {![llength $found]} {
        fail "$cmd: cell '$cell' has no .subckt in the session's netlists"
    }
    if {[llength $found] > 2} {
        fail "$cmd: cell '$cell' has a .subckt in more than one netlist:\
              [join [dict keys $found] {, }]"
    }
    return [lindex $found 1]
}

proc ::stray_ledger::spice::cell_ports {cell} {
    return [dict get [subckt spice::cell_ports $cell] ports]
}

# cell_pins CMD CELL: {inputs {...} outputs {...} supplies {PORT node ...}}, in port order.
proc ::stray_ledger::spice::cell_pins {cmd cell} {
    variable supply_ports
    set sc [subckt $cmd $cell]
    set gate [dict create]
    set channel [dict create]
    foreach dev [dict get $sc devices] {
        if {[lindex $dev 0] in {other cap}} { continue }
        lassign $dev - d g s
        dict set gate $g 1
        dict set channel $d 1
        dict set channel $s 1
    }
    set inputs {}
    set outputs {}
    set supplies {}
    foreach p [dict get $sc ports] {
        if {[dict exists $supply_ports $p]} {
            lappend supplies $p [dict get $supply_ports $p]
        } elseif {[dict exists $channel $p]} {
            lappend outputs $p
        } elseif {[dict exists $gate $p]} {
            lappend inputs $p
        } else {
            fail "$cmd: port '$p' of $cell is not a supply port ([join [dict keys $supply_ports] {, }])\
                  and reaches no transistor"
        }
    }
    return [dict create inputs $inputs outputs $outputs supplies $supplies]
}

# pin_name CMD CELL PIN LIST ROLE: PIN as the netlist spells it, when it is in LIST.
proc ::stray_ledger::spice::pin_name {cmd cell pin list role} {
    foreach p $list {
        if {[string equal -nocase $p $pin]} { return $p }
    }
    set article [expr {[string match {[aeiou]*} $role] ? "an" : "a"}]
    fail "$cmd: '$pin' is not $article $role of $cell; its ${role}s are [join $list {, }]"
}

# ---------------------------------------------------------------------------------
# Switch-level evaluation

# switch_eval CMD CELL LEVELS: node -> 0, 1 or X for every node of CELL, with the
# supplies at their levels and the inputs at LEVELS (a dict PORT -> 0|1). A node is 1
# when conducting transistors join it to a 1 and no transistor that conducts or may
# conduct joins it to a 0; 0 likewise; X otherwise. The evaluation is repeated until no
# node changes, at most once per node plus one.
proc ::stray_ledger::spice::switch_eval {cmd cell levels} {
    variable supply_ports
    set sc [subckt $cmd $cell]
    set fixed [dict create]
    foreach {p node} $supply_ports {
        if {$p in [dict get $sc ports]} { dict set fixed $p [expr {$node eq "vpwr" ? 1 : 0}] }
    }
    dict for {p v} $levels { dict set fixed $p $v }
    set devs {}
    set nodes [dict create]
    foreach dev [dict get $sc devices] {
        # A capacitor conducts no DC current: it has no switch level.
        if {[lindex $dev 0] eq "cap"} { continue }
        if {[lindex $dev 0] eq "other"} {
            fail "$cmd: $cell holds a device that is not a MOSFET: [lindex $dev 1]"
        }
        lappend devs $dev
        foreach n [lrange $dev 1 3] { dict set nodes $n 1 }
    }
    set value [dict create]
    foreach n [dict keys $nodes] {
        dict set value $n [expr {[dict exists $fixed $n] ? [dict get $fixed $n] : "X"}]
    }
    set limit [expr {[dict size $nodes] + 1}]
    for {set pass 0} {$pass < $limit} {incr pass} {
        # Components joined by conducting (strong) and by possibly conducting channels.
        foreach kind {strong weak} {
            set parent($kind) [dict create]
            foreach n [dict keys $nodes] { dict set parent($kind) $n $n }
        }
        # Fixed nodes (supplies, inputs) are sources: a path ends at them, never passes
        # through them. A channel with one fixed end marks the other end's component.
        set ends {}
        foreach dev $devs {
            lassign $dev type d g s
            set gv [dict get $value $g]
            set on [expr {($type eq "n" && $gv eq "1") || ($type eq "p" && $gv eq "0")}]
            set maybe [expr {$on || $gv eq "X"}]
            set fd [dict exists $fixed $d]
            set fs [dict exists $fixed $s]
            if {$fd && $fs} { continue }
            if {$fd || $fs} {
                set src [expr {$fd ? $d : $s}]
                set other [expr {$fd ? $s : $d}]
                lappend ends $on $maybe $other [dict get $fixed $src]
                continue
            }
            if {$on} { union parent(strong) $d $s }
            if {$maybe} { union parent(weak) $d $s }
        }
        # Which levels each component reaches.
        set reach(strong) [dict create]
        set reach(weak) [dict create]
        foreach {on maybe n v} $ends {
            if {$on} { dict set reach(strong) [find parent(strong) $n] $v 1 }
            if {$maybe} { dict set reach(weak) [find parent(weak) $n] $v 1 }
        }
        set changed 0
        set next [dict create]
        foreach n [dict keys $nodes] {
            if {[dict exists $fixed $n]} { dict set next $n [dict get $fixed $n]; continue }
            set rs [find parent(strong) $n]
            set rw [find parent(weak) $n]
            set s1 [dict exists $reach(strong) $rs 1]
            set s0 [dict exists $reach(strong) $rs 0]
            set w1 [dict exists $reach(weak) $rw 1]
            set w0 [dict exists $reach(weak) $rw 0]
            if {$s1 && !$w0} {
                set v 1
            } elseif {$s0 && !$w1} {
                set v 0
            } else {
                set v X
            }
            dict set next $n $v
            if {$v ne [dict get $value $n]} { set changed 1 }
        }
        set value $next
        if {!$changed} { return $value }
    }
    fail "$cmd: the switch-level evaluation of $cell did not settle in $limit passes"
}

proc ::stray_ledger::spice::find {var n} {
    upvar 1 $var parent
    while {[dict get $parent $n] ne $n} {
        set n [dict get $parent $n]
    }
    return $n
}

proc ::stray_ledger::spice::union {var a b} {
    upvar 1 $var parent
    set ra [find parent $a]
    set rb [find parent $b]
    if {$ra ne $rb} { dict set parent $ra $rb }
}

proc ::stray_ledger::spice::default_side {args} {
    set o [parse_options spice::default_side $args {-cell required -pin required -out {}}]
    return [find_side spice::default_side [dict get $o cell] [dict get $o pin] [dict get $o out]]
}

# find_side CMD CELL PIN OUT: {side {...} out OUT}; OUT "" means any output.
proc ::stray_ledger::spice::find_side {cmd cell pin out} {
    set pins [cell_pins $cmd $cell]
    set pin [pin_name $cmd $cell $pin [dict get $pins inputs] input]
    set outs [dict get $pins outputs]
    if {$out ne ""} { set outs [list [pin_name $cmd $cell $out $outs output]] }
    set sides [lsearch -all -inline -exact -not [dict get $pins inputs] $pin]
    set k [llength $sides]
    for {set state 0} {$state < (1 << $k)} {incr state} {
        set side [dict create]
        for {set i 0} {$i < $k} {incr i} {
            dict set side [lindex $sides $i] [expr {($state >> ($k - 1 - $i)) & 1}]
        }
        set low [switch_eval $cmd $cell [dict merge $side [dict create $pin 0]]]
        set high [switch_eval $cmd $cell [dict merge $side [dict create $pin 1]]]
        foreach o $outs {
            set a [dict get $low $o]
            set b [dict get $high $o]
            if {$a ne "X" && $b ne "X" && $a ne $b} {
                return [dict create side $side out $o]
            }
        }
    }
    set which [expr {$out eq "" ? "an output" : "output $out"}]
    set listed [expr {[llength $sides] ? [join $sides {, }] : "none"}]
    fail "$cmd: at no level of the side inputs ($listed) does $which of $cell switch\
          when $pin toggles (switch-level evaluation of its netlist); give -side"
}

# resolve_side CMD CELL PIN OUT SIDE: the side levels as a dict, checked; the default
# when SIDE is empty. Returns {side {...} out OUT default 0|1}.
proc ::stray_ledger::spice::resolve_side {cmd cell pin out side} {
    set pins [cell_pins $cmd $cell]
    set pin [pin_name $cmd $cell $pin [dict get $pins inputs] input]
    if {$out ne ""} { set out [pin_name $cmd $cell $out [dict get $pins outputs] output] }
    set sides [lsearch -all -inline -exact -not [dict get $pins inputs] $pin]
    if {$side eq "" && [llength $sides]} {
        set r [find_side $cmd $cell $pin $out]
        dict set r default 1
        return $r
    }
    if {[catch {dict size $side}]} { fail "$cmd: -side '$side' is not a list of pin and level pairs" }
    set levels [dict create]
    dict for {p v} $side {
        set name [pin_name $cmd $cell $p $sides "side input"]
        if {$v ni {0 1}} { fail "$cmd: -side level of $name is '$v'; it must be 0 or 1" }
        dict set levels $name $v
    }
    foreach p $sides {
        if {![dict exists $levels $p]} { fail "$cmd: -side gives no level for input $p of $cell" }
    }
    set ordered [dict create]
    foreach p $sides { dict set ordered $p [dict get $levels $p] }
    if {$out eq ""} { set out [lindex [dict get $pins outputs] 0] }
    return [dict create side $ordered out $out default 0]
}

# instance CMD CELL NODEMAP: the instance line 'xdut NODES CELL', each port on its node
# from NODEMAP (port -> node), supplies on vpwr or vgnd, any other port on its own
# unloaded node 'open_PORT'.
proc ::stray_ledger::spice::instance {cmd cell nodemap} {
    variable supply_ports
    set nodes {}
    foreach p [cell_ports $cell] {
        if {[dict exists $nodemap $p]} {
            lappend nodes [dict get $nodemap $p]
        } elseif {[dict exists $supply_ports $p]} {
            lappend nodes [dict get $supply_ports $p]
        } else {
            lappend nodes open_[string tolower $p]
        }
    }
    return "xdut [join $nodes { }] $cell"
}

# side_sources SIDE VDD: one DC source per side input, on node side_PORT.
proc ::stray_ledger::spice::side_sources {side vdd} {
    set lines {}
    dict for {p v} $side {
        set n side_[string tolower $p]
        lappend lines "v$n $n 0 [expr {$v ? $vdd : 0}]"
    }
    return [join $lines \n]
}

proc ::stray_ledger::spice::side_suffix {side} {
    set s ""
    dict for {p v} $side { append s .$p$v }
    return $s
}

# ---------------------------------------------------------------------------------
# Pin capacitance

proc ::stray_ledger::spice::pin_capacitance {args} {
    set cmd spice::pin_capacitance
    set o [parse_options $cmd $args {-cell required -pin required -side {}}]
    set kit [need $cmd kit]
    set job [pin_capacitance_job $cmd [dict get $o cell] [dict get $o pin] [dict get $o side]]
    set key [dict get $job key]
    if {[dict exists $::stray_ledger::S pin_capacitance $key]} {
        return [dict get $::stray_ledger::S pin_capacitance $key]
    }
    set dir [out_dir pin_capacitance]
    set name [dict get $job name]
    set r [dict get [pool::run $dir [list [list $name [dict get $job deck]]] \
        -expect [dict get $job expect]] $name]
    set result [pin_capacitance_result $cmd $job $r [file join $dir $name deck.sp]]
    dict set ::stray_ledger::S pin_capacitance $key $result
    return $result
}

# pin_capacitance_job CMD CELL PIN SIDE: the run of pin_capacitance.sp for one pin, as a
# dict {name NAME deck TEXT expect NAMES key KEY cell CELL pin PIN side {...} out OUT
# default 0|1 vdd V}, for a caller that pools it with other runs (characterise).
proc ::stray_ledger::spice::pin_capacitance_job {cmd cell pin side} {
    variable pin_slew
    set kit [need $cmd kit]
    set pins [cell_pins $cmd $cell]
    set pin [pin_name $cmd $cell $pin [dict get $pins inputs] input]
    set rs [resolve_side $cmd $cell $pin "" $side]
    set side [dict get $rs side]
    set out [dict get $rs out]
    set key [list [dict get $kit pdk] [dict get $kit corner] [dict get $kit header] \
                 [dict get $kit netlists] $cell $pin $side]
    set vdd [dict get $kit vdd]
    set ramp [expr {$pin_slew / 0.6}]
    # A settle span after each edge: far longer than an unloaded cell's response: 1 ns and 5
    # ramps, or for a cell with a grid in liberty/grid.tcl, its ramp and t_intrinsic (20 of
    # its output's own time constants at 0.5 fF) where that is longer.
    set span [expr {1e-9 + 5 * $ramp}]
    if {![catch {grid::cell $cell} gc]} {
        set span [expr {max($span, $ramp + [dict get $gc t_intrinsic])}]
    }
    set t(rise_from) 0.25e-9
    set t(t_rise) 0.5e-9
    set t(t_rise_end) [expr {$t(t_rise) + $ramp}]
    set t(rise_to) [expr {$t(t_rise_end) + $span}]
    # A second span after each window, before the next edge: the charge it carries tells
    # whether the window held the edge's charge.
    set t(rise_next) [expr {$t(rise_to) + $span}]
    set t(fall_from) $t(rise_next)
    set t(t_fall) [expr {$t(fall_from) + 0.25e-9}]
    set t(t_fall_end) [expr {$t(t_fall) + $ramp}]
    set t(fall_to) [expr {$t(t_fall_end) + $span}]
    set t(fall_next) [expr {$t(fall_to) + $span}]
    set t(tstop) [expr {$t(fall_next) + 0.1e-9}]
    set t(tmax) [expr {$ramp / 50}]
    set t(tstep) $t(tmax)
    set params [dict create includes [kit_includes] cell $cell pin $pin vdd $vdd \
        slew [num $pin_slew] out_node [expr {$out eq "" ? "pin" : "open_[string tolower $out]"}]]
    foreach k [array names t] { dict set params $k [num $t($k)] }
    set nodemap [dict create $pin pin]
    dict for {p v} $side { dict set nodemap $p side_[string tolower $p] }
    dict set params side_sources [side_sources $side $vdd]
    dict set params cell_line [instance $cmd $cell $nodemap]
    return [dict create name $cell.$pin[side_suffix $side] deck [fill decks/pin_capacitance.sp $params] \
        expect {q_rise q_fall q_rise_tail q_fall_tail out_pin_low out_pin_high} key $key \
        cell $cell pin $pin side $side out $out default [dict get $rs default] vdd $vdd]
}

# pin_capacitance_result CMD JOB R DECKPATH: pin_capacitance's result from the run's
# measurements R; the checks that fail name DECKPATH.
proc ::stray_ledger::spice::pin_capacitance_result {cmd job r deckpath} {
    dict with job {}
    set q_rise [expr {-[dict get $r q_rise]}]
    set q_fall [dict get $r q_fall]
    foreach edge {rise fall} q [list $q_rise $q_fall] {
        if {!($q > 0)} {
            fail "$cmd: $cell pin $pin: the $edge edge delivered [num $q] C, not a positive\
                  charge (deck $deckpath)"
        }
        set tail [expr {abs([dict get $r q_${edge}_tail])}]
        if {$tail > 1e-3 * $q} {
            fail "$cmd: $cell pin $pin: a second span after the $edge window still carries\
                  [num $tail] C of [num $q] C; the window is too short (deck $deckpath)"
        }
    }
    if {$default} {
        # The default side levels must switch the output in the simulation too.
        set lo [dict get $r out_pin_low]
        set hi [dict get $r out_pin_high]
        set tol [expr {0.01 * $vdd}]
        set rail_lo [expr {abs($lo) < $tol ? 0 : (abs($lo - $vdd) < $tol ? 1 : "X")}]
        set rail_hi [expr {abs($hi) < $tol ? 0 : (abs($hi - $vdd) < $tol ? 1 : "X")}]
        if {$rail_lo eq "X" || $rail_hi eq "X" || $rail_lo == $rail_hi} {
            fail "$cmd: $cell pin $pin with side levels {$side}: output $out is [num $lo] V\
                  with the pin low and [num $hi] V with it high; it does not switch (deck $deckpath)"
        }
    }
    set rise [expr {$q_rise / $vdd}]
    set fall [expr {$q_fall / $vdd}]
    return [dict create rise $rise fall $fall capacitance [expr {($rise + $fall) / 2}] \
        side $side deck $deckpath]
}

# ---------------------------------------------------------------------------------
# Output slew and delay

proc ::stray_ledger::spice::output_slew {args} {
    set cmd spice::output_slew
    set o [parse_options $cmd $args {-cell required -in required -out required -slew required
                                     -load required -side {}}]
    set slew [positive $cmd -slew [dict get $o slew]]
    set load [dict get $o load]
    if {![string is double -strict $load] || [catch {expr {$load >= 0 && $load < 1e300}} ok] || !$ok} {
        fail "$cmd: -load is '$load'; it must be a number of 0 or more"
    }
    set point [point $cmd [dict get $o cell] [dict get $o in] [dict get $o out] $slew $load \
        [dict get $o side]]
    return [lindex [slew_points $cmd [list $point]] 0]
}

# point CMD CELL IN OUT SLEW LOAD SIDE: a checked measurement point for slew_points.
proc ::stray_ledger::spice::point {cmd cell in out slew load side} {
    set pins [cell_pins $cmd $cell]
    set in [pin_name $cmd $cell $in [dict get $pins inputs] input]
    set out [pin_name $cmd $cell $out [dict get $pins outputs] output]
    set rs [resolve_side $cmd $cell $in $out $side]
    return [dict create cell $cell in $in out $out slew $slew load $load side [dict get $rs side]]
}

# slew_points CMD POINTS: runs every point in one pool, reruns those whose output had
# not settled or whose time step was too coarse for its fastest edge, at most
# $attempts runs a point. Returns one result dict a point, in order.
proc ::stray_ledger::spice::slew_points {cmd points} {
    variable ramp_segments
    variable min_points_per_edge
    variable rerun_points_per_edge
    variable settle_fraction
    variable attempts
    variable hold_resistance
    set kit [need $cmd kit]
    set vdd [dict get $kit vdd]
    set includes [kit_includes]
    set dir [out_dir driver_slew]
    set expect {e1_level e1_t20 e1_t50 e1_t80 e1_slew e1_delay
                e2_level e2_t20 e2_t50 e2_t80 e2_slew e2_delay end_level}

    set n [llength $points]
    set pending {}
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $points $i]
        set ramp [expr {[dict get $p slew] / 0.6}]
        set hold [expr {1e-9 + 4 * $ramp + $hold_resistance * [dict get $p load]}]
        set st($i) [dict create ramp $ramp hold $hold tmax [expr {$hold / 3000}] why {}]
        lappend pending $i
    }
    # One run folder a point, named by its figures.
    set names {}
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $points $i]
        set name [dict get $p cell].[dict get $p in].[dict get $p out].s[num [dict get $p slew]]
        append name .c[num [dict get $p load]][side_suffix [dict get $p side]]
        if {$name in $names} { append name .$i }
        lappend names $name
        dict set st($i) name $name
    }
    for {set attempt 1} {$attempt <= $attempts && [llength $pending]} {incr attempt} {
        set jobs {}
        foreach i $pending {
            set d [slew_deck $cmd [lindex $points $i] $st($i) $includes $vdd]
            dict set st($i) times [dict get $d times]
            lappend jobs [list [dict get $st($i) name] [dict get $d deck]]
        }
        set res [pool::run $dir $jobs -expect $expect]
        set still {}
        foreach i $pending {
            set name [dict get $st($i) name]
            set deck [file join $dir $name deck.sp]
            set r [evaluate $cmd [lindex $points $i] $st($i) [dict get $res $name] $vdd $deck]
            if {[dict get $r ok]} {
                set result($i) [dict merge [dict get $r figures] [dict create deck $deck]]
                continue
            }
            set s $st($i)
            dict set s why [dict get $r why]
            if {![dict get $r settled]} {
                dict set s hold [expr {max(2 * [dict get $s hold], [dict get $r need_hold])}]
            }
            set fastest [dict get $r fastest]
            if {[dict get $s tmax] > $fastest / $min_points_per_edge} {
                dict set s tmax [expr {$fastest / $rerun_points_per_edge}]
            }
            set st($i) $s
            lappend still $i
        }
        set pending $still
    }
    foreach i $pending {
        set p [lindex $points $i]
        fail "$cmd: [dict get $p cell] [dict get $p in] to [dict get $p out], slew\
              [num [dict get $p slew]] s, load [num [dict get $p load]] F: after $attempts runs,\
              [dict get $st($i) why] (deck [file join $dir [dict get $st($i) name] deck.sp])"
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $result($i) }
    return $out
}

# slew_deck CMD POINT STATE INCLUDES VDD: {deck TEXT times {t_edge1 .. t_edge1_end ..
# t_edge2 .. t_edge2_end ..}}, the filled driver_slew.sp and its input's corners as written.
proc ::stray_ledger::spice::slew_deck {cmd p s includes vdd} {
    variable ramp_segments
    set ramp [dict get $s ramp]
    set hold [dict get $s hold]
    set t(t_edge1) 0.1e-9
    set e1_end [expr {$t(t_edge1) + $ramp}]
    set t(t_edge2) [expr {$e1_end + $hold}]
    set e2_end [expr {$t(t_edge2) + $ramp}]
    set t(t_end) [expr {$e2_end + $hold}]
    set t(tmax) [dict get $s tmax]
    set t(tstop) [expr {$t(t_end) + 10 * $t(tmax)}]
    set t(tstep) $t(tmax)
    set params [dict create includes $includes cell [dict get $p cell] in [dict get $p in] \
        out [dict get $p out] vdd $vdd slew [num [dict get $p slew]] load [num [dict get $p load]] \
        v20 [num [expr {0.2 * $vdd}]] v50 [num [expr {0.5 * $vdd}]] v80 [num [expr {0.8 * $vdd}]]]
    foreach k [array names t] { dict set params $k [num $t($k)] }
    # The input's ramps as collinear segments: a PWL corner every ramp/ramp_segments.
    set pwl [list 0 0]
    foreach {a b v0 v1} [list $t(t_edge1) $e1_end 0 $vdd $t(t_edge2) $e2_end $vdd 0] {
        for {set k 0} {$k <= $ramp_segments} {incr k} {
            set f [expr {double($k) / $ramp_segments}]
            lappend pwl [num [expr {$a + $f * ($b - $a)}]] [num [expr {$v0 + $f * ($v1 - $v0)}]]
        }
    }
    dict set params input_pwl [join $pwl { }]
    dict set params side_sources [side_sources [dict get $p side] $vdd]
    set nodemap [dict create [dict get $p in] in [dict get $p out] out]
    dict for {q v} [dict get $p side] { dict set nodemap $q side_[string tolower $q] }
    dict set params cell_line [instance $cmd [dict get $p cell] $nodemap]
    set times [dict create t_edge1 [num $t(t_edge1)] t_edge1_end [num $e1_end] \
        t_edge2 [num $t(t_edge2)] t_edge2_end [num $e2_end]]
    return [dict create deck [fill decks/driver_slew.sp $params] times $times]
}

# evaluate CMD POINT STATE MEAS VDD DECK: {ok 0|1 figures {...} settled 0|1 need_hold s
# fastest s why TEXT}. Fails on an output that does not switch or crosses out of order.
proc ::stray_ledger::spice::evaluate {cmd p s m vdd deck} {
    variable settle_fraction
    variable min_points_per_edge
    set times [dict get $s times]
    set tol [expr {$settle_fraction * $vdd}]
    set what "[dict get $p cell] [dict get $p in] to [dict get $p out]"
    set l1 [dict get $m e1_level]
    set l2 [dict get $m e2_level]
    set le [dict get $m end_level]
    if {abs($l1) < 0.5 * $vdd} { set r1 0 } else { set r1 1 }
    if {abs($l1 - $r1 * $vdd) > 0.1 * $vdd} {
        fail "$cmd: $what: the output starts at [num $l1] V, not at a rail (deck $deck)"
    }
    set settled 1
    set why {}
    foreach lv [list $l2 $le] rail [list [expr {1 - $r1}] $r1] at {"the second input edge" "the end"} {
        if {abs($lv - $rail * $vdd) > $tol} {
            set settled 0
            lappend why "the output was [num $lv] V at $at, not within [num $tol] V of [expr {$rail * $vdd}] V"
        }
    }
    set figures [dict create]
    set fastest 1e300
    set need_hold 0
    foreach e {1 2} {
        set t_edge [dict get $times t_edge$e]
        set t20 [dict get $m e${e}_t20]
        set t50 [dict get $m e${e}_t50]
        set t80 [dict get $m e${e}_t80]
        # Output rises at edge 1 when it starts low.
        set rising [expr {($e == 1) == ($r1 == 0)}]
        set ok [expr {$rising ? ($t20 <= $t50 && $t50 <= $t80) : ($t80 <= $t50 && $t50 <= $t20)}]
        if {!$ok} {
            fail "$cmd: $what: at input edge $e the output crosses 20%, 50%, 80% at\
                  [num $t20], [num $t50], [num $t80] s, out of order (deck $deck)"
        }
        set sl [dict get $m e${e}_slew]
        if {($sl > 0) != $rising} {
            fail "$cmd: $what: at input edge $e the output's 20-80% difference is [num $sl] s,\
                  against the direction of its crossings (deck $deck)"
        }
        set sl [expr {abs($sl)}]
        set dl [dict get $m e${e}_delay]
        set dir [expr {$rising ? "rise" : "fall"}]
        dict set figures ${dir}_slew $sl
        dict set figures ${dir}_delay $dl
        set fastest [expr {min($fastest, $sl)}]
        set last [expr {max($t20, $t80) - $t_edge}]
        set need_hold [expr {max($need_hold, $last + 8 * $sl)}]
    }
    if {$fastest <= 0} {
        fail "$cmd: $what: an output edge has a 20-80% slew of [num $fastest] s (deck $deck)"
    }
    set step_ok [expr {[dict get $s tmax] <= $fastest / $min_points_per_edge}]
    if {!$step_ok} {
        lappend why "tmax [num [dict get $s tmax]] s is more than 1/$min_points_per_edge of the fastest\
                     output edge, [num $fastest] s"
    }
    set ordered [dict create]
    foreach k {rise_slew fall_slew rise_delay fall_delay} { dict set ordered $k [dict get $figures $k] }
    return [dict create ok [expr {$settled && $step_ok}] figures $ordered settled $settled \
        need_hold $need_hold fastest $fastest why [join $why {; }]]
}

# ---------------------------------------------------------------------------------
# Load for a target slew

proc ::stray_ledger::spice::load_for_slew {args} {
    set cmd spice::load_for_slew
    set o [parse_options $cmd $args {-cell required -in required -out required -slew required
                                     -target required -steps 20 -high {} -side {}}]
    lassign [search_options $cmd $o] slew target steps hi
    set item [dict create cell [dict get $o cell] in [dict get $o in] out [dict get $o out] side [dict get $o side]]
    return [lindex [bisect_loads $cmd [list $item] $slew $target $steps $hi] 0]
}

# search_options CMD O: the checked -slew, -target, -steps and -high of a load search, as
# {slew target steps high}; -high defaults to high_load and must be above low_load.
proc ::stray_ledger::spice::search_options {cmd o} {
    variable low_load
    variable high_load
    set slew [positive $cmd -slew [dict get $o slew]]
    set target [positive $cmd -target [dict get $o target]]
    set steps [dict get $o steps]
    if {![string is integer -strict $steps] || $steps < 1} {
        fail "$cmd: -steps is '$steps'; it must be an integer of 1 or more"
    }
    set hi [expr {[dict get $o high] eq "" ? $high_load : [positive $cmd -high [dict get $o high]]}]
    if {!($hi > $low_load)} {
        fail "$cmd: -high is [num $hi] F; it must be above the low end, [num $low_load] F"
    }
    return [list $slew $target $steps $hi]
}

# worst R: the slower of the output's rise and fall 20-80% slews.
# spice::loads_for_slew -items ITEMS -slew S -target T ?-steps N? ?-high C?
#   load_for_slew for many arcs at once: ITEMS is a list of dicts {cell C in PIN out PIN
#   side {PIN level ...}}; each is bisected in log(load) between 0.5 fF and -high, N steps,
#   all items' runs of a step in one pool (slew_points). Returns the loads, in the order of
#   ITEMS. An item whose two ends do not straddle T fails, naming it.
proc ::stray_ledger::spice::loads_for_slew {args} {
    set cmd spice::loads_for_slew
    set o [parse_options $cmd $args {-items required -slew required -target required -steps 20 -high {}}]
    lassign [search_options $cmd $o] slew target steps hi
    set items [dict get $o items]
    if {![llength $items]} { fail "$cmd: -items is empty" }
    return [bisect_loads $cmd $items $slew $target $steps $hi]
}

# bisect_loads CMD ITEMS SLEW TARGET STEPS HIGH: the search of load_for_slew and
# loads_for_slew: each item {cell in out side} is bisected in log(load) between low_load
# and HIGH, STEPS steps, every item's run of a step in one slew_points call. Both ends are
# simulated first and must straddle TARGET, or the call fails naming the item.
proc ::stray_ledger::spice::bisect_loads {cmd items slew target steps hi0} {
    variable low_load
    set pts {}
    foreach it $items {
        foreach c [list $low_load $hi0] {
            lappend pts [point $cmd [dict get $it cell] [dict get $it in] [dict get $it out] $slew $c \
                [dict get $it side]]
        }
    }
    set ends [slew_points $cmd $pts]
    set lo {}
    set hi {}
    set k 0
    foreach it $items {
        set s_lo [worst [lindex $ends $k]]
        set s_hi [worst [lindex $ends [expr {$k + 1}]]]
        incr k 2
        if {!($s_lo < $target && $s_hi >= $target)} {
            set with [expr {[dict size [dict get $it side]] ? " with {[dict get $it side]}" : ""}]
            fail "$cmd: [dict get $it cell] [dict get $it in] to [dict get $it out]$with at input slew\
                  [num $slew] s: the slower output slew is [num $s_lo] s at [num $low_load] F and\
                  [num $s_hi] s at [num $hi0] F; they do not straddle the target [num $target] s"
        }
        lappend lo $low_load
        lappend hi $hi0
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set pts {}
        foreach it $items l $lo h $hi {
            lappend pts [point $cmd [dict get $it cell] [dict get $it in] [dict get $it out] $slew \
                [expr {sqrt($l * $h)}] [dict get $it side]]
        }
        set rs [slew_points $cmd $pts]
        set nlo {}
        set nhi {}
        set mids {}
        foreach r $rs l $lo h $hi {
            set mid [expr {sqrt($l * $h)}]
            lappend mids $mid
            if {[worst $r] < $target} { lappend nlo $mid; lappend nhi $h } else { lappend nlo $l; lappend nhi $mid }
        }
        set lo $nlo
        set hi $nhi
        if {[llength $items] == 1} {
            puts stderr [format "%s: step %d of %d: %.6g fF, slower slew %.6g ps" $cmd $step $steps \
                [expr {[lindex $mids 0] * 1e15}] [expr {[worst [lindex $rs 0]] * 1e12}]]
        } else {
            puts stderr "$cmd: step $step of $steps, [llength $items] arcs"
        }
    }
    return [lmap l $lo h $hi { expr {sqrt($l * $h)} }]
}

proc ::stray_ledger::spice::worst {r} {
    return [expr {max([dict get $r rise_slew], [dict get $r fall_slew])}]
}

# cell_outputs CELL: the output ports of a kit cell (ports on a transistor channel), from
# the session's netlists.
proc ::stray_ledger::spice::cell_outputs {cell} {
    return [dict get [cell_pins spice::cell_outputs $cell] outputs]
}
