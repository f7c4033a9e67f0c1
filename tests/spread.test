# spread.test -- extract_rc's spread of capacitance over a net's nodes, against a hand model
# of each drawn net (review R1; architecture.md, Extraction).
#
# The hand model is written here from the drawing (structures/draw.py's dimensions), not
# from the extraction's nodes: each straight segment a uniform RC line with its layer's
# sheet resistance and its share of Magic's plain ground capacitance by drawn length and
# layer (Magic's area and perimeter rules of the layer at 0.14 um weigh met1 against met2);
# each via cut its resistance (mcon, via1); each coupling to another net of the structure
# along the stretch where the two run side by side, or at the crossing; each coupling to a
# placed cell's own net at that cell's terminal; a receiver pin of 2 fF at every load, the
# same in both models. The uniform lines are cut into sections of at most 0.5 um, each a
# pi of half its capacitance at each end. Magic's plain figures are read from the
# extraction's own plain netlists (class_caps, plain_less_cells), never from the network.
#
# Each load's Elmore delay and the net's y2 from the kept network must lie within 2% of the
# hand model's.

source [file join [file dirname [info script]] common.tcl]

set ::tol 0.02           ;# the plan's 2%
set ::cpin 2e-15         ;# the receivers' pin capacitance in both models, F
set ::w 0.14             ;# every wire is 0.14 um wide (structures/draw.py)

# Sheet and cut resistances (ohm) and the layers' ground rules (aF/um at 0.14 um), read from
# the kit's Magic technology file.
set ::rs [dict create met1 [expr {[tech_resist {^\s*resist \(allm1\)/metal1} 2] / 1000.0}] \
                       met2 [expr {[tech_resist {^\s*resist \(allm2\)/metal2} 2] / 1000.0}]]
set ::rcut [dict create mcon [expr {[tech_resist {^\s*contact mcon} 2] / 1000.0}] \
                         via1 [expr {[tech_resist {^\s*contact m2c} 2] / 1000.0}]]
set ::rule [dict create]
foreach {l t} {met1 allm1 met2 allm2} {
    set ca [tech_figure "^\\s*defaultareacap\\s+$t " 3]
    set cp [tech_figure "^\\s*defaultperimeter\\s+$t " 3]
    dict set ::rule $l [expr {$ca * $::w + 2 * $cp}]
}

# ---------------------------------------------------------------------------------------
# The hand model: a net is a list of edges {PARENT CHILD wire LAYER LENGTH ?COUPLE?} or
# {PARENT CHILD via KIND}, from the root (the driver's pin) out; COUPLE names the nets a
# wire runs beside over its whole length. lump NODE NET places a net's coupling at a node.

# hand_tree EDGES G COUPLE LUMPS NODECAPS: the lumped tree {cap {node F} kids {node {{child R} ...}}}.
# G, the net's ground capacitance, is shared over the wires by length and layer rule;
# COUPLE {net F} over the wires that name the net by length, or at the node LUMPS gives.
proc hand_tree {edges G couple lumps nodecaps} {
    set wsum 0.0
    set run [dict create]
    foreach e $edges {
        lassign $e p c kind layer len names
        if {$kind ne "wire"} continue
        set wsum [expr {$wsum + [dict get $::rule $layer] * $len}]
        foreach n $names { dict set run $n [expr {[::stray_ledger::dget $run $n 0.0] + $len}] }
    }
    dict for {n v} $couple {
        if {![dict exists $run $n] && ![dict exists $lumps $n]} { error "the hand model places no coupling to net $n" }
    }
    set cap [dict create]
    set kids [dict create]
    dict for {n c} $nodecaps { dict set cap $n [expr {[::stray_ledger::dget $cap $n 0.0] + $c}] }
    dict for {n node} $lumps { dict set cap $node [expr {[::stray_ledger::dget $cap $node 0.0] + [dict get $couple $n]}] }
    foreach e $edges {
        lassign $e p c kind layer len names
        if {$kind eq "via"} {
            dict lappend kids $p [list $c [dict get $::rcut $layer]]
            continue
        }
        set k [expr {max(1, int(ceil($len / 0.5)))}]
        set dl [expr {double($len) / $k}]
        set dc [expr {$G * [dict get $::rule $layer] * $dl / $wsum}]
        foreach n $names { set dc [expr {$dc + [dict get $couple $n] * $dl / [dict get $run $n]}] }
        set dr [expr {[dict get $::rs $layer] * $dl / $::w}]
        set prev $p
        for {set i 1} {$i <= $k} {incr i} {
            set node [expr {$i == $k ? $c : "$c/$i"}]
            dict lappend kids $prev [list $node $dr]
            dict set cap $prev [expr {[::stray_ledger::dget $cap $prev 0.0] + $dc / 2}]
            dict set cap $node [expr {[::stray_ledger::dget $cap $node 0.0] + $dc / 2}]
            set prev $node
        }
    }
    return [dict create cap $cap kids $kids]
}

# The lumped tree's nodes from ROOT, parents before children (no recursion: a line of
# 2000 sections is deeper than Tcl's nesting limit), with each node's parent resistance.
proc preorder {t root} {
    set order {}
    set rpar [dict create $root 0.0]
    set stack [list $root]
    while {[llength $stack]} {
        set n [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lappend order $n
        foreach k [::stray_ledger::dget [dict get $t kids] $n {}] {
            lassign $k c r
            dict set rpar $c $r
            dict set parent $c $n
            lappend stack $c
        }
    }
    return [list $order $rpar [expr {[info exists parent] ? $parent : {}}]]
}
# hand_figures T ROOT LOADS: {elmore {node s} y1 F y2 F s}: Elmore at the nodes LOADS and
# the admittance moments y1, y2 at ROOT. A resistor R before a subtree of moments (b1, b2)
# gives (b1, b2 - R b1^2); a node adds its capacitance to y1 and sums its branches.
proc hand_figures {t root loads} {
    lassign [preorder $t $root] order rpar parent
    foreach n $order { set a1($n) [::stray_ledger::dget [dict get $t cap] $n 0.0]; set a2($n) 0.0 }
    foreach n [lreverse $order] {
        if {$n eq $root} continue
        set p [dict get $parent $n]
        set r [dict get $rpar $n]
        set a1($p) [expr {$a1($p) + $a1($n)}]
        set a2($p) [expr {$a2($p) + $a2($n) - $r * $a1($n) * $a1($n)}]
    }
    set el($root) 0.0
    foreach n [lrange $order 1 end] {
        set el($n) [expr {$el([dict get $parent $n]) + [dict get $rpar $n] * $a1($n)}]
    }
    set out [dict create]
    foreach n $loads { dict set out $n $el($n) }
    return [dict create elmore $out y1 $a1($root) y2 $a2($root)]
}

# within A B: ok when |A - B| <= 2% of |B|, else the difference in %.
proc within {a b} {
    set e [expr {abs($a - $b) / abs($b)}]
    expr {$e <= $::tol ? "ok" : [format "%.2f%% off" [expr {100 * $e}]]}
}

# Magic's plain figures of a net less the cells alone: {ground F couple {net F} cells {terminal F}},
# read from the extraction's plain netlists. A coupling to a placed cell's own net goes to
# that cell's terminal (the instance NET_drv or NET_lK before the name's '.', or the
# terminal nearest the position that a name a_X_Y# gives, in units of 0.005 um).
proc magic_plain {ex st net} {
    set dir [dict get $ex dir]
    set view [dict get $ex view]
    set cell [dict get $st cell]
    set full [::stray_ledger::class_caps [file join $dir plain ${view}_plain.spice] [file join $dir plain $view.ext]]
    set cells [::stray_ledger::class_caps [file join $dir cells_plain ${cell}_cells_plain.spice] [file join $dir cells_plain ${cell}_cells.ext]]
    set w [::stray_ledger::plain_less_cells $full $cells $net]
    set netof [dict create]
    foreach n [dict get $st nets] { dict set netof [dict get $full canon $n.drv] $n }
    set couple [dict create]
    set atcell [dict create]
    dict for {o v} [dict get $w coup_w] {
        if {[dict exists $netof $o]} { dict set couple [dict get $netof $o] $v; continue }
        set term ""
        foreach t [dict get $st terminals] {
            set inst "[dict get $t net]_[lindex [split [dict get $t label] .] end]"
            if {[string match $inst.* $o]} { set term [dict get $t label] }
        }
        if {$term eq "" && [regexp {^[a-z]+_(n?)(\d+)_(n?)(\d+)#$} $o - sx x sy y]} {
            set x [expr {($sx eq "n" ? -$x : $x) * 0.005}]
            set y [expr {($sy eq "n" ? -$y : $y) * 0.005}]
            set best {}
            foreach t [dict get $st terminals] {
                set d [expr {hypot([dict get $t x] - $x, [dict get $t y] - $y)}]
                if {$best eq "" || $d < [lindex $best 1]} { set best [list [dict get $t label] $d] }
            }
            set term [lindex $best 0]
        }
        if {$term eq ""} { error "net $net couples to $o, which is no net of the structure or of a placed cell" }
        if {[lindex [split $term .] 0] ne $net} {
            # another net's cell: placed at this net's nearest terminal, its driver
            set term $net.drv
        }
        dict set atcell $term [expr {[::stray_ledger::dget $atcell $term 0.0] + $v}]
    }
    return [dict create ground [dict get $w g_wire] couple $couple cells $atcell]
}

# compare ST EX NET EDGES LUMPS LOADS: each load's Elmore and the net's y2, kept network
# against the hand model. LOADS maps hand nodes to terminal labels. Returns
# {LABEL ok|why ... y2 ok|why}.
proc compare {st ex net edges lumps loads} {
    set m [magic_plain $ex $st $net]
    set nodecaps [dict create]
    dict for {node lab} $loads { dict set nodecaps $node $::cpin }
    dict for {lab c} [dict get $m cells] {
        set node [expr {$lab eq "$net.drv" ? "root" : [lindex [dict keys [dict filter $loads value $lab]] 0]}]
        dict set nodecaps $node [expr {[::stray_ledger::dget $nodecaps $node 0.0] + $c}]
    }
    set t [hand_tree $edges [dict get $m ground] [dict get $m couple] $lumps $nodecaps]
    set hf [hand_figures $t root [dict keys $loads]]
    set he [dict get $hf elmore]
    set hy2 [dict get $hf y2]
    # the kept network with the same pin capacitance
    set g [dict get $ex nets $net]
    set gl [dict get $g loads]
    dict for {n ld} $gl { dict set gl $n cpin $::cpin }
    dict set g loads $gl
    set ke [::stray_ledger::rc::elmore $g]
    lassign [::stray_ledger::rc::admittance_moments $g] - ky2
    set out {}
    dict for {node lab} $loads {
        set kn [lindex [dict keys [dict filter $gl script {n ld} {expr {[dict get $ld label] eq $lab}}]] 0]
        lappend out $lab [within [dict get $ke $kn] [dict get $he $node]]
    }
    lappend out y2 [within $ky2 $hy2]
    return $out
}

# ---------------------------------------------------------------------------------------
# The nets as drawn (structures/draw.py). Terminal points sit 0.07 um inside each wire end;
# the stub beyond a terminal is a short wire to a leaf. A met1 terminal reaches its cell's
# pin through one mcon, a met2 terminal through via1 and mcon.

proc stack {from to layer} {
    if {$layer eq "met1"} { return [list [list $from $to via mcon]] }
    return [list [list $from ${to}_v via mcon] [list ${to}_v $to via via1]]
}

set ::nets [dict create]
# line_m1 w: met1 0 to 1000 um.
dict set ::nets line_m1 w [dict create loads {L1 w.l1} lumps {} edges [concat \
    [stack root D met1] \
    {{D D_stub wire met1 0.07} {D L wire met1 999.86}} {{L L_stub wire met1 0.07}} \
    [stack L L1 met1]]]
# pair_m1 victim: met1 -5 to 205 um, beside agg1 and agg2 from 0 to 200 um.
dict set ::nets pair_m1 victim [dict create loads {L1 victim.l1} lumps {} edges [concat \
    [stack root D met1] \
    {{D D_stub wire met1 0.07} {D A wire met1 4.93} {A B wire met1 200 {agg1 agg2}} {B L wire met1 4.93}
     {L L_stub wire met1 0.07}} [stack L L1 met1]]]
# pair_m1 agg1 and agg2: an escape of 5 um, a jog of 4 um, the run of 200 um beside the
# victim, a jog and an escape; the corners 0.07 um in from each box's end.
foreach agg {agg1 agg2} {
    dict set ::nets pair_m1 $agg [dict create loads [list L1 $agg.l1] lumps {} edges [concat \
        [stack root D met1] \
        {{D D_stub wire met1 0.07} {D J1 wire met1 5.0} {J1 J2 wire met1 4.0} {J2 J3 wire met1 199.86 victim}
         {J3 J4 wire met1 4.0} {J4 L wire met1 5.0} {L L_stub wire met1 0.07}} [stack L L1 met1]]]
}
# cross_m1m2 a: met1 0 to 50 um, b crossing at 25 um.
dict set ::nets cross_m1m2 a [dict create loads {L1 a.l1} lumps {b X} edges [concat \
    [stack root D met1] \
    {{D D_stub wire met1 0.07} {D X wire met1 24.93} {X L wire met1 24.93} {L L_stub wire met1 0.07}} \
    [stack L L1 met1]]]
# cross_m1m2 b: met2, a 5 um stub, 50 um along y crossing a at its middle, a 5 um stub.
dict set ::nets cross_m1m2 b [dict create loads {L1 b.l1} lumps {a X} edges [concat \
    [stack root D met2] \
    {{D D_stub wire met2 0.07} {D C1 wire met2 4.93} {C1 X wire met2 25.0} {X C2 wire met2 25.0}
     {C2 L wire met2 4.93} {L L_stub wire met2 0.07}} [stack L L1 met2]]]
# fanout4 f: met1 trunk to x = 95.07 um; at x = 20, 45, 70, 95 a via1 to a met2 branch of
# 10, 20, 30, 40 um, then a 5 um met2 stub along x to the load.
set e [concat [stack root D met1] {{D D_stub wire met1 0.07} {D T1 wire met1 19.93} {T1 T2 wire met1 25.0}
                                    {T2 T3 wire met1 25.0} {T3 T4 wire met1 25.0} {T4 T4_stub wire met1 0.07}}]
foreach k {1 2 3 4} len {10.0 20.0 30.0 40.0} {
    lappend e [list T$k B$k via via1] [list B$k K$k wire met2 $len] [list K$k L$k wire met2 4.93] \
        [list L$k L${k}_stub wire met2 0.07]
    set e [concat $e [stack L$k LL$k met2]]
}
dict set ::nets fanout4 f [dict create loads {LL1 f.l1 LL2 f.l2 LL3 f.l3 LL4 f.l4} lumps {} edges $e]
# ladder_via v: ten 10 um rungs, met1 first, a via1 at each of the nine junctions.
set e [concat [stack root D met1] {{D D_stub wire met1 0.07} {D R1 wire met1 9.93}}]
for {set i 2} {$i <= 10} {incr i} {
    set layer [expr {$i % 2 ? "met1" : "met2"}]
    lappend e [list R[expr {$i - 1}] V$i via via1] \
        [list V$i R$i wire $layer [expr {$i == 10 ? 9.93 : 10.0}]]
}
lappend e {R10 R10_stub wire met2 0.07}
dict set ::nets ladder_via v [dict create loads {L1 v.l1} lumps {} edges [concat $e [stack R10 L1 met2]]]

read_kit -pdk sky130A -corner tt
set ::results [dict create]
dict for {cell cellnets} $::nets {
    set st [load_structure -gds [file join $::sl_root tests cases $cell.gds] -cell $cell]
    set ex [extract_rc -cell $cell -with magic]
    dict for {net spec} $cellnets {
        dict set ::results $cell/$net [compare $st $ex $net [dict get $spec edges] [dict get $spec lumps] [dict get $spec loads]]
    }
    if {$cell eq "cross_m1m2"} { set ::cross $ex }
}

set n 0
dict for {key res} $::results {
    test spread-1.[incr n] "$key: Elmore at each load and y2 within 2% of the hand model" -body {
        set bad {}
        foreach {what r} [dict get $::results $key] { if {$r ne "ok"} { lappend bad $what $r } }
        set bad
    } -result {}
}

test spread-2.1 {cross_m1m2: each net's coupling to the other sits on its node at the crossing, none along the rest} -body {
    list [dict get $::cross nets a figures coupling_nodes] [dict get $::cross nets b figures coupling_nodes]
} -result {{b {a.x1 1.0}} {a {b.x1 1.0}}}

test spread-2.2 {the comparison: 1.99% passes, 2.01% fails, on either side} -body {
    list [within 101.99 100] [within 98.01 100] [within 102.01 100] [within 97.99 100]
} -result {ok ok {2.01% off} {2.01% off}}

# The planted case of review R1: tests/faults/ground_1p3.patch, applied to a copy of the
# package, multiplies the wire's ground capacitance by 1.3 in extract_rc. line_m1 is
# extracted by the copy in a child tclsh; the hand model, from the same plain netlists,
# must find the load's Elmore and y2 about 30% off.
test spread-3.1 {the planted 1.3x ground error fails the hand model on line_m1} -body {
    set top [file join $::sl_root build tests spread_fault]
    file delete -force $top
    file mkdir $top/copy
    foreach d {tcl liberty magic structures decks signoff} { file copy [file join $::sl_root $d] $top/copy/$d }
    # The extracted cells that read_kit includes (it extracts them in the copy if absent).
    if {[file isdirectory [file join $::sl_root build extracted]]} {
        file mkdir $top/copy/build
        file copy [file join $::sl_root build extracted] $top/copy/build/extracted
    }
    exec patch -p1 -s -d $top/copy -i [file join $::sl_root tests faults ground_1p3.patch]
    set script [file join $top child.tcl]
    set f [open $script w]
    puts $f [list set auto_path [linsert $::auto_path 0 $top/copy/tcl]]
    puts $f "package require stray_ledger\nnamespace import ::stray_ledger::*"
    puts $f [list set ::env(SL_OUT) $top/out]
    puts $f "read_kit -pdk sky130A -corner tt"
    puts $f [list load_structure -gds [file join $::sl_root tests cases line_m1.gds] -cell line_m1]
    puts $f "extract_rc -cell line_m1 -with magic"
    close $f
    exec [info nameofexecutable] $script
    source $top/out/line_m1/tt/rc.tcl
    set st [load_structure -gds [file join $::sl_root tests cases line_m1.gds] -cell line_m1]
    set spec [dict get $::nets line_m1 w]
    set r [compare $st $extract w [dict get $spec edges] [dict get $spec lumps] [dict get $spec loads]]
    list [string match {*% off} [dict get $r w.l1]] [string match {*% off} [dict get $r y2]] \
        [expr {[scan [dict get $r w.l1] %f] > 25}]
} -result {1 1 1}

# ---- the spread's parts, on small cases --------------------------------------------------

set ::rules [::stray_ledger::tech::layer_caps [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] ngspice()]

test spread-4.1 {box_partition: each node takes the stretch to the midpoints, in either order of the nodes} -body {
    set b {met1 0 0 10 0.14}
    list [dict get [::stray_ledger::box_partition {a {0 0.07} b {4 0.07} c {10 0.07}} $b 0.01] cuts] \
         [dict get [::stray_ledger::box_partition {c {10 0.07} b {4 0.07} a {0 0.07}} $b 0.01] cuts]
} -result {{{a 0 2.0} {b 2.0 7.0} {c 7.0 10}} {{a 0 2.0} {b 2.0 7.0} {c 7.0 10}}}

test spread-4.2 {box_partition: a box with no node on it goes whole to the nearest node, in either order} -body {
    set b {met2 5 5 5.27 5.27}
    list [dict get [::stray_ledger::box_partition {far {9 5} near {4 5}} $b 0.01] cuts] \
         [dict get [::stray_ledger::box_partition {near {4 5} far {9 5}} $b 0.01] cuts]
} -result {{{near 5 5.27}} {{near 5 5.27}}}

test spread-4.3 {ground: a met2 um weighs less than a met1 um of the same 0.14 um width (by hand: 77.97 and 84.75 aF/um)} -body {
    set w [::stray_ledger::spread_weights {a {0 0.07} b {20 0.07}} {{met1 0 0 10 0.14} {met2 10 0 20 0.14}} {} {} $::rules]
    set l [dict get $w layers]
    # the ends of each box add perimeter x width: 40.57 x 0.14 and 37.76 x 0.14 aF, twice
    list [format %.3f [expr {([dict get $l met1] - 2 * 40.57 * 0.14) / 10}]] \
         [format %.3f [expr {([dict get $l met2] - 2 * 37.76 * 0.14) / 10}]]
} -result {84.749 77.970}

test spread-4.4 {facing: sidewall / (s + offset) over the facing length; a box between takes its stretch out} -body {
    set b {met1 0 0 10 0.14}
    set c {met1 0 0.28 10 0.42}
    set all [list [list v {*}$b] [list agg {*}$c]]
    set open [::stray_ledger::facing $b $c x 8 $all 44 0.25]
    set cut [::stray_ledger::facing $b $c x 8 [concat $all {{x met1 4 0.16 6 0.20}}] 44 0.25]
    list [lmap iv $open {lmap v $iv {format %.4g $v}}] [lmap iv $cut {lmap v $iv {format %.4g $v}}]
} -result {{{0 10 112.8}} {{0 4 112.8} {6 10 112.8}}}

test spread-4.5 {facing: a gap just inside the sidehalo couples, one just past it does not} -body {
    set b {met1 0 0 10 0.14}
    list [llength [::stray_ledger::facing $b {met1 0 8.13 10 8.27} x 8 {} 44 0.25]] \
         [llength [::stray_ledger::facing $b {met1 0 8.15 10 8.29} x 8 {} 44 0.25]]
} -result {1 0}

test spread-4.6 {the other layer: the stretch within its box widened by the layers' gap (0.27 um) couples} -body {
    set w [::stray_ledger::spread_weights {l {0 0.07} x {25 0.07} r {50 0.07}} {{met1 0 0 50 0.14}} \
        {b {{met2 24.93 -25 25.07 25}}} {} $::rules]
    dict get $w couple b
} -result {x 0.6799999999999997}

test spread-4.7 {a net of Magic's view that is neither the structure's nor a placed cell's fails, naming it} -body {
    ::stray_ledger::cell_of_net stray_net {w_drv {0 0 100 100}} 0.005
} -returnCodes error -result {extract_rc: Magic's net stray_net couples to the structure but is neither a net of the structure nor of a placed cell}

test spread-4.8 {a coordinate name finds the placed cell that holds it; a dotted name its instance} -body {
    list [::stray_ledger::cell_of_net a_50_n20# {p {0 0 10 10} q {0 -100 100 0}} 0.005] \
         [::stray_ledger::cell_of_net q.VGND {p {0 0 10 10} q {0 -100 100 0}} 0.005]
} -result {q q}

test spread-4.9 {the tech reader: a style that the file lacks fails, naming it} -body {
    ::stray_ledger::tech::layer_caps [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] nokit()
} -returnCodes error -result {tech: sky130A.tech has no extract style nokit}

cleanupTests
