# fem.tcl -- cross sections solved in 2D by the finite-element method, with gmsh and
# getdp (namespace ::stray_ledger::fem). check_capacitance -solver fem calls these procs.
#
# A cross section lies in the x-z plane; its wires run along y, infinitely long, and its
# results are per unit length, in F/m. The ground plane is z = 0.
#
# Commands
#
#   fem::solve -rects RECTS -stack STACK -targets NETS -boundary B -dir DIR
#              [-refinements N] [-node_cap N] [-tol T]
#   fem::settle_boundary -stack STACK -dir DIR [-tol T] [-node_cap N]
#              [-conductor LAYER] [-width W]
#   fem::check_parallel -boxes BOXES -net NET -along x|y -from A -to B
#   fem::peak_memory -dir DIR [-node_cap N]
#   fem::proof4 -dir DIR [-node_cap N]
#
# Units
#
#   Coordinates in um. Capacitances per unit length in F/m; the caller converts:
#   1 fF/um = 1e-15 F / 1e-6 m = 1e-9 F/m, so a value in F/m times 1e9 is in fF/um.
#
# ---------------------------------------------------------------------------------------
# fem::solve
#
# One row of the Maxwell capacitance matrix per target net: the target at 1 V, every
# other conductor, the ground plane z = 0 and the outer boundary at 0 V.
#
#   Switch        Description
#   -rects        The section's conductors, a list of
#                   {net LAYER x0 x1}          a conductor (or via) layer of the stack,
#                                              which gives the z extent
#                   {net box x0 z0 x1 z1}      a rectangle by its corners
#                   {net circle xc zc r}       a round wire (proof 4), which must lie
#                                              inside one dielectric
#                 in um. Rectangles of one net may touch or overlap (their union is the
#                 conductor); conductors of different nets must not touch. No conductor
#                 may touch the ground plane. Required.
#   -stack        The stack, as read_stack returns it (keys dielectrics, conformal,
#                 conductors, vias). The dielectrics are planar, bottom to top, the first
#                 from z = 0, each from the top of the one below. Above the last is vacuum,
#                 or the relative permittivity in the stack's key background_er when it
#                 has one. Required.
#   -targets      Nets whose rows are solved. Required.
#   -boundary     Distance in um from the conductors' bounding box to the outer boundary
#                 (fem::settle_boundary's result for the stack). Required: a boundary is
#                 a property of the stack, settled once, never a default.
#   -refinements  Refinements of the mesh near the conductors, each halving the near
#                 size. Integer, at least 1. Default 4.
#   -node_cap     Mesh nodes allowed in one solve. Integer, at least 1. Default 200000.
#   -tol          Relative change of the total between two refinements under which a row
#                 has converged. Greater than 0. Default 0.002.
#   -dir          Folder of the runs; each gmsh and getdp run gets its own folder in it.
#                 Required.
#
# Returns a dict: net -> {total F/m ground F/m couplings {other F/m ...} nodes N
# refinements K converged 1}. couplings holds every other net, each positive; ground
# is the charge on the ground plane and the outer boundary; total = ground + the sum of
# the couplings (held to 1e-6 relative, else the run fails as garbled). nodes is the
# node count of the mesh of refinement K, the first at which the total moved by under
# -tol since refinement K-1.
#
# Method. The section is cut into rectangular cells on every x and z where a
# conductor, a conformal shell, a planar dielectric or the outer boundary begins or ends
# (fem/section.geo); every cell that is not a conductor is meshed, conductors are holes.
# A cell's permittivity is its conformal shell's, else its planar dielectric's.
# Conformal dielectric k of a rectangle whose z extent is a conductor layer's is the
# rectangle grown by the sum of the first k sw_t on both sides and of the first k tw_t
# on top, bottom unchanged (Field Solver (fsv), section Conformal dielectrics); shells of
# different conformal dielectrics must not overlap. getdp (fem/section.pro) solves
# Laplace's equation with second-order elements and returns each conductor's charge as a
# global quantity: the potentials are imposed on groups of nodes, the charges come out
# of the solve, so no flux is integrated by hand.
#
# Mesh size is NEAR_SIZE on the conductors and grows by 0.3 um per um of distance from
# them. The first near size is half the smallest row or column of cells that touches
# the conductors (their widths, thicknesses, gaps, shells and nearby dielectric layers);
# refinement K uses that size / 2^K. Each refinement is meshed once for all targets;
# a mesh with more nodes than -node_cap fails before getdp runs. A target that has not
# converged after -refinements fails, naming the net and its last two totals.
#
# Outer boundary: Dirichlet 0 V, its charge counted with the ground: in the open domain
# over an infinite grounded plane, the flux that reaches the boundary would end on the
# plane, whose charge balances the conductors' charges. Beside the grounded plane
# the far field is a dipole's; a grounded boundary at distance B raises the total, by an
# amount that falls as B grows. Measured on the sky130-like stack of tests/fem.test (met5
# reference wire, B from 14 to 112 um): the total falls by 1.5%, 0.35% and 0.091% at
# each doubling of B, about a factor 4 a step, as (height / B)^2 would. fem::settle_boundary
# measures it per stack. A Neumann boundary was not tried.
#
# Runs. getdp runs at once are at most min(SL_JOBS or nproc, floor(4 GB / P)), where P
# is the peak resident memory of one getdp run at the node cap, measured by
# fem::peak_memory (/usr/bin/time -v) the first time a cap is used in the session. A gmsh
# or getdp run that exits non-zero, prints an error line, or leaves a charge unset or not
# a number fails the call, naming its folder; the runs still under way are killed by
# their process group and reaped. No value is ever defaulted. The runs go through
# pool::batch (pool.tcl), the runner that pool::run's ngspice runs use as well.
#
# Example
#
#   set B [dict get [fem::settle_boundary -stack $stack -dir out/fem/boundary] boundary]
#   set r [fem::solve -rects {{a met1 0 0.14} {b met1 0.28 0.42}} -stack $stack \
#              -targets a -boundary $B -dir out/fem/pair]
#   dict get $r a couplings b      ;# F/m
#
# ---------------------------------------------------------------------------------------
# fem::settle_boundary
#
# The outer boundary's distance for a stack, settled once per stack and corner. Two
# reference sections, each one wire alone over the stack: one on the stack's lowest
# conductor (or -conductor), as wide as it is thick (or -width); one on its top conductor,
# as wide as it is thick. The top wire's field reaches furthest, the lower one is the
# section most nets resemble; neither is shielded by the other. Each keeps its near mesh
# at the size of refinement 2 of fem::solve while the boundary moves out through 2, 4,
# 8, 16 and 32 times the stack's height (the top of its highest dielectric or
# conductor). The boundary has settled when both wires' totals move by under -tol
# (default 0.001) from one step to the next; the larger of the two distances is
# returned. Not settling within the five steps fails, naming the totals.
#
# Returns {boundary B steps K totals {LAYER {T1 ... TK} ...}}: B in um, K the steps
# run, totals in F/m per reference wire's layer.
#
# fem::check_parallel
#
# BOXES are a structure's boxes {net layer x0 y0 x1 y1} in plan view (um). The run of
# NET is along -along, over [A, B]. Every conductor (net and layer) that has a box
# reaching into (A, B) must have the same cross section over the whole of [A, B]: at every
# position along the run, the union of its boxes across the run is the same set of
# intervals (design review L2). Otherwise the call fails, naming NET and the offending
# conductor. Returns the section's RECTS for fem::solve: {net layer c0 c1} for every
# interval, c across the run (y when the run is along x, x when it is along y).
#
# fem::peak_memory
#
# Meshes a reference section (one 1 um square wire 1 um over the plane, uniform
# permittivity, boundary 50 um) with between 90% and 100% of -node_cap nodes (at most
# 10 meshes), runs getdp on it under /usr/bin/time -v and returns {kb K nodes N folder F
# seconds S}: K the maximum resident set size in kB, S the run's wall-clock time. The
# result is kept for the session and used for every cap at or under the one measured.
# At the default cap (measured on this machine): 190143 nodes, 2030576 kB, getdp 50 s,
# the whole measurement 78 s; so one getdp run at a time at that cap.
#
# fem::proof4 -dir DIR [-node_cap N]
#
# Proof 4's figures; see the proc below for what it solves and returns.
#
# Limitations
#
#   - Cross sections only: wires infinitely long, no line ends, no crossings.
#   - Conductors are rectangles (and circles for proof 4); conformal shells have no
#     bottom growth (BW_T is not read).
#   - No conductor of zero thickness is meshed: proof 4's coplanar strips are solved at
#     three thicknesses and taken to T = 0 by a fit whose form is assumed (fem::proof4).
#   - The outer boundary is grounded at a finite distance; its effect is measured by
#     fem::settle_boundary, not removed.
#   - The reference wires of fem::settle_boundary are as wide as they are thick unless
#     -width is given: the stack carries no minimum widths.
#   - The node cap is checked on gmsh's mesh before getdp runs; gmsh itself is not capped.
#   - A run is not limited in time; a run that never ends holds its slot. If the calling
#     Tcl process is killed, the runs under way go on in their own sessions.

namespace eval ::stray_ledger::fem {
    namespace path ::stray_ledger
    # Vacuum permittivity, F/m (CODATA 2018); the same value stands in fem/section.pro.
    variable eps0 8.8541878128e-12
    # Mesh size growth with distance from the conductors, um per um.
    variable growth 0.3
    # Memory budget of the getdp runs under way at once: 4 GB = 4e9 bytes, in kB of 1024.
    variable budget_kb 3906250
    # Peak memory measurements of this session: node cap -> {kb nodes folder seconds}.
    variable peaks [dict create]
    # Statistics of the last fem::solve or fem::settle_boundary: a list of run dicts.
    variable last {}
    variable root [file normalize [file join [file dirname [info script]] .. .. fem]]
}

# ---- small helpers ----------------------------------------------------------------------

# num TEXT: TEXT is a finite decimal number.
proc ::stray_ledger::fem::num {text} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $text]
}

# need_num CMD WHAT VALUE ?min? ?strict?: VALUE as a double, or a failure naming it.
proc ::stray_ledger::fem::need_num {cmd what value {cond ""}} {
    if {![num $value]} { fail "$cmd: $what '$value' is not a number" }
    set v [expr {double($value)}]
    switch -- $cond {
        ""    {}
        ">0"  { if {!($v > 0)} { fail "$cmd: $what '$value' must be greater than 0" } }
        ">=0" { if {!($v >= 0)} { fail "$cmd: $what '$value' must be at least 0" } }
    }
    return $v
}

proc ::stray_ledger::fem::need_int {cmd what value min} {
    if {![string is integer -strict $value] || $value < $min} {
        fail "$cmd: $what '$value' must be an integer of at least $min"
    }
    return [expr {int($value)}]
}

# g NUMBER: a number as written into a template.
proc ::stray_ledger::fem::g {x} { return [format %.12g $x] }


# tools CMD: {gmsh PATH getdp PATH}; a missing one fails, naming it. /usr/bin/time (Debian
# package time), /usr/bin/setsid and /bin/sh are used by absolute path.
proc ::stray_ledger::fem::tools {cmd} {
    set out [dict create]
    foreach t {gmsh getdp} {
        set p [which $t]
        if {$p eq ""} { fail "$cmd: $t is not on PATH (Debian package $t)" }
        dict set out $t $p
    }
    foreach {p pkg} {/usr/bin/time time /usr/bin/setsid util-linux /bin/sh dash} {
        if {![file executable $p]} { fail "$cmd: $p is missing (Debian package $pkg)" }
    }
    return $out
}

# fill TEMPLATE PARAMS: the template's text with every @NAME@ replaced. A parameter the
# template lacks, or an @NAME@ left unfilled, fails.
proc ::stray_ledger::fem::fill {name params} {
    variable root
    set path [file join $root $name]
    if {![file readable $path]} { fail "fem: template $path is missing" }
    set text [read_text $path]
    set map {}
    dict for {k v} $params {
        if {[string first "@$k@" $text] < 0} { fail "fem: template $path has no parameter @$k@" }
        lappend map "@$k@" $v
    }
    set out [string map $map $text]
    if {[regexp {@[A-Z_]+@} $out m]} { fail "fem: template $path: parameter $m was not filled" }
    return $out
}

# ---- the stack ----------------------------------------------------------------------------

# stack_dielectrics CMD STACK: the planar dielectrics, checked, as a list of {name zbot ztop er}.
proc ::stray_ledger::fem::stack_dielectrics {cmd stack} {
    if {[catch {dict size $stack}]} { fail "$cmd: the stack is not a dict" }
    foreach k {dielectrics conductors} {
        if {![dict exists $stack $k]} { fail "$cmd: the stack has no $k" }
    }
    set out {}
    set z 0.0
    foreach d [dict get $stack dielectrics] {
        foreach k {name zbot ztop er} {
            if {[catch {dict exists $d $k} e] || !$e} { fail "$cmd: a dielectric of the stack has no $k: '$d'" }
        }
        set name [dict get $d name]
        set zb [need_num $cmd "dielectric $name zbot" [dict get $d zbot]]
        set zt [need_num $cmd "dielectric $name ztop" [dict get $d ztop]]
        set er [need_num $cmd "dielectric $name er" [dict get $d er] >0]
        if {abs($zb - $z) > 1e-9} {
            fail "$cmd: dielectric $name starts at z = $zb um, not at $z um where the one below it ends"
        }
        if {!($zt > $zb)} { fail "$cmd: dielectric $name has ztop $zt um not above zbot $zb um" }
        lappend out [list $name $zb $zt $er]
        set z $zt
    }
    if {![llength $out]} { fail "$cmd: the stack has no dielectrics" }
    return $out
}

# background_er STACK: the permittivity above the last dielectric (vacuum unless the
# stack says otherwise in background_er).
proc ::stray_ledger::fem::background_er {cmd stack} {
    if {[dict exists $stack background_er]} {
        return [need_num $cmd "background_er" [dict get $stack background_er] >0]
    }
    return 1.0
}

# layer_z CMD STACK LAYER: {zbot ztop} of a conductor or via layer.
proc ::stray_ledger::fem::layer_z {cmd stack layer} {
    foreach kind {conductors vias} {
        if {[dict exists $stack $kind] && [dict exists [dict get $stack $kind] $layer]} {
            set l [dict get $stack $kind $layer]
            foreach k {zbot ztop} {
                if {![dict exists $l $k]} { fail "$cmd: layer $layer of the stack has no $k" }
            }
            set zb [need_num $cmd "layer $layer zbot" [dict get $l zbot]]
            set zt [need_num $cmd "layer $layer ztop" [dict get $l ztop]]
            if {!($zt > $zb)} { fail "$cmd: layer $layer has ztop $zt um not above zbot $zb um" }
            return [list $zb $zt]
        }
    }
    fail "$cmd: layer '$layer' is not a conductor or via of the stack"
}

# conformal_of CMD STACK: dict conductor layer -> list of {name er sw_t tw_t}, in the
# stack's order (innermost first).
proc ::stray_ledger::fem::conformal_of {cmd stack} {
    set out [dict create]
    if {![dict exists $stack conformal]} { return $out }
    foreach c [dict get $stack conformal] {
        foreach k {name conductor er sw_t tw_t} {
            if {[catch {dict exists $c $k} e] || !$e} { fail "$cmd: a conformal dielectric of the stack has no $k: '$c'" }
        }
        set name [dict get $c name]
        set layer [dict get $c conductor]
        if {![dict exists [dict get $stack conductors] $layer]} {
            fail "$cmd: conformal dielectric $name wraps '$layer', which is not a conductor of the stack"
        }
        set er [need_num $cmd "conformal $name er" [dict get $c er] >0]
        set sw [need_num $cmd "conformal $name sw_t" [dict get $c sw_t] >=0]
        set tw [need_num $cmd "conformal $name tw_t" [dict get $c tw_t] >=0]
        dict lappend out $layer [list $name $er $sw $tw]
    }
    return $out
}

# ---- the section ----------------------------------------------------------------------------

# conductors CMD RECTS STACK: the rectangles and circles, resolved and checked.
# A list of dicts: {net kind rect x0 z0 x1 z1 layer L} or {net kind circle xc zc r}.
proc ::stray_ledger::fem::conductors {cmd rects stack} {
    if {[catch {llength $rects} n] || !$n} { fail "$cmd: -rects is empty or not a list" }
    set out {}
    foreach r $rects {
        if {[catch {llength $r} n]} { fail "$cmd: rect '$r' is not a list" }
        set net [lindex $r 0]
        if {$net eq ""} { fail "$cmd: rect '$r' has no net" }
        set kind [lindex $r 1]
        if {$kind eq "box" && $n == 6} {
            lassign [lrange $r 2 end] x0 z0 x1 z1
            foreach v [list $x0 $z0 $x1 $z1] { need_num $cmd "a coordinate of rect {$r}" $v }
            set layer ""
            # A box whose z extent equals a conductor layer's is that layer's (its shells).
            dict for {name l} [dict get $stack conductors] {
                if {[dict exists $l zbot] && [dict exists $l ztop]
                    && abs([dict get $l zbot] - $z0) < 1e-9 && abs([dict get $l ztop] - $z1) < 1e-9} {
                    set layer $name
                }
            }
        } elseif {$kind eq "circle" && $n == 5} {
            lassign [lrange $r 2 end] xc zc rad
            foreach v [list $xc $zc] { need_num $cmd "a coordinate of circle {$r}" $v }
            need_num $cmd "the radius of circle {$r}" $rad >0
            if {!($zc - $rad > 0)} { fail "$cmd: circle {$r} of net $net reaches the ground plane z = 0" }
            lappend out [dict create net $net kind circle xc [expr {double($xc)}] zc [expr {double($zc)}] r [expr {double($rad)}]]
            continue
        } elseif {$n == 4} {
            set layer $kind
            lassign [lrange $r 2 end] x0 x1
            foreach v [list $x0 $x1] { need_num $cmd "a coordinate of rect {$r}" $v }
            lassign [layer_z $cmd $stack $layer] z0 z1
        } else {
            fail "$cmd: rect '$r' is not {net LAYER x0 x1}, {net box x0 z0 x1 z1} or {net circle xc zc r}"
        }
        set x0 [expr {double($x0)}]; set x1 [expr {double($x1)}]
        set z0 [expr {double($z0)}]; set z1 [expr {double($z1)}]
        if {!($x1 > $x0) || !($z1 > $z0)} { fail "$cmd: rect {$r} of net $net is empty or inverted" }
        if {!($z0 > 0)} { fail "$cmd: rect {$r} of net $net touches the ground plane z = 0, which would ground its net" }
        lappend out [dict create net $net kind rect x0 $x0 z0 $z0 x1 $x1 z1 $z1 layer $layer]
    }
    # Conductors of different nets must not overlap or touch.
    set n [llength $out]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $out $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $out $j]
            if {[dict get $a net] eq [dict get $b net]} continue
            if {[touch $a $b]} {
                fail "$cmd: conductors of nets [dict get $a net] and [dict get $b net] overlap or touch"
            }
        }
    }
    return $out
}

# touch A B: the two conductors overlap or touch.
proc ::stray_ledger::fem::touch {a b} {
    set ka [dict get $a kind]; set kb [dict get $b kind]
    if {$ka eq "rect" && $kb eq "rect"} {
        return [expr {[dict get $a x0] <= [dict get $b x1] + 1e-9 && [dict get $b x0] <= [dict get $a x1] + 1e-9
                      && [dict get $a z0] <= [dict get $b z1] + 1e-9 && [dict get $b z0] <= [dict get $a z1] + 1e-9}]
    }
    if {$ka eq "circle" && $kb eq "circle"} {
        return [expr {hypot([dict get $a xc] - [dict get $b xc], [dict get $a zc] - [dict get $b zc])
                      <= [dict get $a r] + [dict get $b r] + 1e-9}]
    }
    if {$ka eq "circle"} { lassign [list $b $a] a b }
    # a is a rect, b a circle: the nearest point of the rect to the centre.
    set px [expr {min(max([dict get $b xc], [dict get $a x0]), [dict get $a x1])}]
    set pz [expr {min(max([dict get $b zc], [dict get $a z0]), [dict get $a z1])}]
    return [expr {hypot($px - [dict get $b xc], $pz - [dict get $b zc]) <= [dict get $b r] + 1e-9}]
}

# shells CMD CONDS STACK: the conformal shells of the rectangles, a list of dicts
# {net layer k name er x0 z0 x1 z1}, k from 1 (innermost).
proc ::stray_ledger::fem::shells {cmd conds stack} {
    set conf [conformal_of $cmd $stack]
    set out {}
    foreach c $conds {
        if {[dict get $c kind] ne "rect"} continue
        set layer [dict get $c layer]
        if {$layer eq "" || ![dict exists $conf $layer]} continue
        set sw 0.0; set tw 0.0; set k 0
        foreach s [dict get $conf $layer] {
            lassign $s name er dsw dtw
            set sw [expr {$sw + $dsw}]; set tw [expr {$tw + $dtw}]
            incr k
            if {$sw == 0 && $tw == 0} continue
            lappend out [dict create net [dict get $c net] layer $layer k $k name $name er $er \
                x0 [expr {[dict get $c x0] - $sw}] z0 [dict get $c z0] \
                x1 [expr {[dict get $c x1] + $sw}] z1 [expr {[dict get $c z1] + $tw}]]
        }
    }
    return $out
}

# breaks VALUES: sorted, with values closer than 1e-7 um merged.
proc ::stray_ledger::fem::breaks {values} {
    set out {}
    foreach v [lsort -real $values] {
        if {![llength $out] || $v - [lindex $out end] > 1e-7} { lappend out $v }
    }
    return $out
}

# section CMD CONDS SHELLS STACK X0 X1 ZTOP: the section cut into cells, as the parts of
# fem/section.geo and the regions of fem/section.pro. Returns a dict:
#   geo       {POINTS .. CURVES .. SURFACES .. PHYSICALS .. SKIN_CURVES ..}
#   materials list of {tag name er}
#   skins     dict net -> tag (the ground is tag 200)
#   feature   the smallest row or column of cells near the conductors, um
#   skin_len  the longest conductor curve, um
proc ::stray_ledger::fem::section {cmd conds shells stack X0 X1 Ztop} {
    set diels [stack_dielectrics $cmd $stack]
    set bg [background_er $cmd $stack]
    set xs [list $X0 $X1]
    set zs [list 0.0 $Ztop]
    foreach c $conds {
        if {[dict get $c kind] ne "rect"} continue
        lappend xs [dict get $c x0] [dict get $c x1]
        lappend zs [dict get $c z0] [dict get $c z1]
    }
    foreach s $shells {
        lappend xs [expr {max($X0, min($X1, [dict get $s x0]))}] [expr {max($X0, min($X1, [dict get $s x1]))}]
        lappend zs [expr {min($Ztop, [dict get $s z1])}]
    }
    foreach d $diels {
        foreach z [lrange $d 1 2] {
            if {$z > 0 && $z < $Ztop} { lappend zs $z }
        }
    }
    set xs [breaks $xs]
    set zs [breaks $zs]
    set nx [expr {[llength $xs] - 1}]
    set nz [expr {[llength $zs] - 1}]

    # Materials: planar dielectrics, conformal dielectrics, the background.
    set mats [dict create]   ;# key -> {tag name er}
    set tag 100
    # cell(i,j): "" outside, {C net} conductor, {D key} dielectric.
    array set cell {}
    for {set j 0} {$j < $nz} {incr j} {
        set zm [expr {([lindex $zs $j] + [lindex $zs $j+1]) / 2.0}]
        for {set i 0} {$i < $nx} {incr i} {
            set xm [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set state ""
            foreach c $conds {
                if {[dict get $c kind] eq "rect"
                    && $xm > [dict get $c x0] && $xm < [dict get $c x1]
                    && $zm > [dict get $c z0] && $zm < [dict get $c z1]} {
                    set state [list C [dict get $c net]]
                    break
                }
            }
            if {$state eq ""} {
                # Conformal shells: innermost per conductor (net and layer); different
                # conformal dielectrics must not meet.
                set best [dict create]
                foreach s $shells {
                    if {$xm > [dict get $s x0] && $xm < [dict get $s x1]
                        && $zm > [dict get $s z0] && $zm < [dict get $s z1]} {
                        set key [list [dict get $s net] [dict get $s layer]]
                        if {![dict exists $best $key] || [dict get $s k] < [dict get $best $key k]} {
                            dict set best $key $s
                        }
                    }
                }
                set names [lsort -unique [lmap s [dict values $best] {dict get $s name}]]
                if {[llength $names] > 1} {
                    set who [lmap {k s} $best {list [lindex $k 0] [lindex $k 1] [dict get $s name]}]
                    fail "$cmd: conformal dielectrics [join $names { and }] overlap at x = [g $xm] um, z = [g $zm] um (net, layer, shell: [join $who {; }])"
                }
                if {[llength $names]} {
                    set s [lindex [dict values $best] 0]
                    set key [list conformal [dict get $s name]]
                    set er [dict get $s er]
                    set mname [dict get $s name]
                } else {
                    set key [list background]
                    set er $bg
                    set mname background
                    foreach d $diels {
                        if {$zm > [lindex $d 1] && $zm < [lindex $d 2]} {
                            set key [list planar [lindex $d 0]]
                            set er [lindex $d 3]
                            set mname [lindex $d 0]
                            break
                        }
                    }
                }
                if {![dict exists $mats $key]} {
                    dict set mats $key [list [incr tag] $mname $er]
                }
                set state [list D $key]
            }
            set cell($i,$j) $state
        }
    }

    # Nets in order of appearance; skin tags from 201, the ground 200.
    set skins [dict create]
    set stag 200
    foreach c $conds {
        if {![dict exists $skins [dict get $c net]]} { dict set skins [dict get $c net] [incr stag] }
    }
    set skinCurves [dict create]   ;# tag -> curves
    set groundCurves {}
    set points {}
    set curves {}
    set usedPts [dict create]
    set curveTag 0
    array set hline {}
    array set vline {}
    set skinLen 0.0
    # pt I J: the tag of grid point (i, j).
    set pt [list apply {{i j nx} { expr {$j * ($nx + 1) + $i + 1} }}]
    # Lines: a line is drawn when it borders a dielectric cell.
    foreach dir {h v} {
        if {$dir eq "h"} {
            set irange $nx; set jrange [expr {$nz + 1}]
        } else {
            set irange [expr {$nx + 1}]; set jrange $nz
        }
        for {set j 0} {$j < $jrange} {incr j} {
            for {set i 0} {$i < $irange} {incr i} {
                if {$dir eq "h"} {
                    set a [expr {$j > 0 ? $cell($i,[expr {$j - 1}]) : ""}]
                    set b [expr {$j < $nz ? $cell($i,$j) : ""}]
                    set p1 [{*}$pt $i $j $nx]; set p2 [{*}$pt [expr {$i + 1}] $j $nx]
                    set len [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
                } else {
                    set a [expr {$i > 0 ? $cell([expr {$i - 1}],$j) : ""}]
                    set b [expr {$i < $nx ? $cell($i,$j) : ""}]
                    set p1 [{*}$pt $i $j $nx]; set p2 [{*}$pt $i [expr {$j + 1}] $nx]
                    set len [expr {[lindex $zs $j+1] - [lindex $zs $j]}]
                }
                set da [expr {[lindex $a 0] eq "D"}]
                set db [expr {[lindex $b 0] eq "D"}]
                if {!$da && !$db} {
                    if {[lindex $a 0] eq "C" && [lindex $b 0] eq "C" && [lindex $a 1] ne [lindex $b 1]} {
                        fail "$cmd: conductors of nets [lindex $a 1] and [lindex $b 1] touch"
                    }
                    continue
                }
                set t [incr curveTag]
                lappend curves "Line($t) = {$p1, $p2};"
                dict set usedPts $p1 1
                dict set usedPts $p2 1
                if {$dir eq "h"} { set hline($i,$j) $t } else { set vline($i,$j) $t }
                if {$da && $db} continue
                set other [expr {$da ? $b : $a}]
                if {$other eq ""} {
                    lappend groundCurves $t
                } else {
                    dict lappend skinCurves [dict get $skins [lindex $other 1]] $t
                    set skinLen [expr {max($skinLen, $len)}]
                }
            }
        }
    }
    foreach p [lsort -integer [dict keys $usedPts]] {
        set i [expr {($p - 1) % ($nx + 1)}]
        set j [expr {($p - 1) / ($nx + 1)}]
        lappend points "Point($p) = {[g [lindex $xs $i]], [g [lindex $zs $j]], 0};"
    }

    # Round wires: a circle of four arcs inside one dielectric cell.
    set holes [dict create]   ;# cell i,j -> loop tags
    set ptag [expr {($nx + 1) * ($nz + 1)}]
    set loopTag 0
    set loops {}
    set circs [lmap c $conds {expr {[dict get $c kind] eq "circle" ? $c : [continue]}}]
    foreach c $circs {
        set xc [dict get $c xc]; set zc [dict get $c zc]; set r [dict get $c r]
        set ci -1; set cj -1
        for {set i 0} {$i < $nx} {incr i} {
            if {$xc > [lindex $xs $i] && $xc < [lindex $xs $i+1]} { set ci $i }
        }
        for {set j 0} {$j < $nz} {incr j} {
            if {$zc > [lindex $zs $j] && $zc < [lindex $zs $j+1]} { set cj $j }
        }
        if {$ci < 0 || $cj < 0
            || !($xc - $r > [lindex $xs $ci] && $xc + $r < [lindex $xs $ci+1]
                 && $zc - $r > [lindex $zs $cj] && $zc + $r < [lindex $zs $cj+1])
            || [lindex $cell($ci,$cj) 0] ne "D"} {
            fail "$cmd: round wire of net [dict get $c net] at x = [g $xc] um, z = [g $zc] um does not lie inside one dielectric"
        }
        set c0 [incr ptag]
        lappend points "Point($c0) = {[g $xc], [g $zc], 0};"
        set ps {}
        foreach {dx dz} {1 0 0 1 -1 0 0 -1} {
            set p [incr ptag]
            lappend ps $p
            lappend points "Point($p) = {[g [expr {$xc + $dx * $r}]], [g [expr {$zc + $dz * $r}]], 0};"
        }
        set arcs {}
        for {set k 0} {$k < 4} {incr k} {
            set t [incr curveTag]
            lappend curves "Circle($t) = {[lindex $ps $k], $c0, [lindex $ps [expr {($k + 1) % 4}]]};"
            lappend arcs $t
            dict lappend skinCurves [dict get $skins [dict get $c net]] $t
        }
        set skinLen [expr {max($skinLen, acos(-1) * $r / 2.0)}]
        set lt [incr loopTag]
        lappend loops "Curve Loop($lt) = {[join $arcs {, }]};"
        dict lappend holes $ci,$cj $lt
    }

    # Surfaces: one per dielectric cell.
    set surfaces $loops
    set byMat [dict create]
    set stag2 0
    for {set j 0} {$j < $nz} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            if {[lindex $cell($i,$j) 0] ne "D"} continue
            set lt [incr loopTag]
            set loop [list $hline($i,$j) $vline([expr {$i + 1}],$j) -$hline($i,[expr {$j + 1}]) -$vline($i,$j)]
            lappend surfaces "Curve Loop($lt) = {[join $loop {, }]};"
            set st [incr stag2]
            set all [list $lt]
            if {[dict exists $holes $i,$j]} { lappend all {*}[dict get $holes $i,$j] }
            lappend surfaces "Plane Surface($st) = {[join $all {, }]};"
            dict lappend byMat [lindex $cell($i,$j) 1] $st
        }
    }
    set phys {}
    set materials {}
    dict for {key m} $mats {
        lassign $m mtag mname er
        if {![dict exists $byMat $key]} continue
        lappend phys "Physical Surface($mtag) = {[join [dict get $byMat $key] {, }]};"
        lappend materials [list $mtag $mname $er]
    }
    if {![llength $groundCurves]} { fail "$cmd: the section has no ground boundary" }
    lappend phys "Physical Curve(200) = {[join $groundCurves {, }]};"
    set allSkin {}
    dict for {net t} $skins {
        if {![dict exists $skinCurves $t]} { fail "$cmd: net $net has no surface facing a dielectric" }
        lappend phys "Physical Curve($t) = {[join [dict get $skinCurves $t] {, }]};"
        lappend allSkin {*}[dict get $skinCurves $t]
    }

    # The smallest row or column near the conductors: within their bounding box grown by
    # the shells.
    set bx0 Inf; set bx1 -Inf; set bz0 Inf; set bz1 -Inf
    set feature Inf
    foreach c $conds {
        if {[dict get $c kind] eq "rect"} {
            set bx0 [expr {min($bx0, [dict get $c x0])}]; set bx1 [expr {max($bx1, [dict get $c x1])}]
            set bz0 [expr {min($bz0, [dict get $c z0])}]; set bz1 [expr {max($bz1, [dict get $c z1])}]
        } else {
            set r [dict get $c r]
            set bx0 [expr {min($bx0, [dict get $c xc] - $r)}]; set bx1 [expr {max($bx1, [dict get $c xc] + $r)}]
            set bz0 [expr {min($bz0, [dict get $c zc] - $r)}]; set bz1 [expr {max($bz1, [dict get $c zc] + $r)}]
            set feature [expr {min($feature, $r)}]
        }
    }
    foreach s $shells {
        set bx0 [expr {min($bx0, [dict get $s x0])}]; set bx1 [expr {max($bx1, [dict get $s x1])}]
        set bz1 [expr {max($bz1, [dict get $s z1])}]
    }
    for {set i 0} {$i < $nx} {incr i} {
        set a [lindex $xs $i]; set b [lindex $xs $i+1]
        if {$b > $bx0 + 1e-9 && $a < $bx1 - 1e-9} { set feature [expr {min($feature, $b - $a)}] }
    }
    for {set j 0} {$j < $nz} {incr j} {
        set a [lindex $zs $j]; set b [lindex $zs $j+1]
        if {$b > $bz0 + 1e-9 && $a < $bz1 - 1e-9} { set feature [expr {min($feature, $b - $a)}] }
    }
    return [dict create \
        geo [dict create POINTS [join $points \n] CURVES [join $curves \n] \
                 SURFACES [join $surfaces \n] PHYSICALS [join $phys \n] \
                 SKIN_CURVES [join $allSkin {, }]] \
        materials $materials skins $skins feature $feature skin_len $skinLen \
        bbox [list $bx0 $bz0 $bx1 $bz1]]
}

# bbox CONDS: {x0 z0 x1 z1} of the conductors.
proc ::stray_ledger::fem::bbox {conds} {
    set bx0 Inf; set bx1 -Inf; set bz0 Inf; set bz1 -Inf
    foreach c $conds {
        if {[dict get $c kind] eq "rect"} {
            lassign [list [dict get $c x0] [dict get $c z0] [dict get $c x1] [dict get $c z1]] a b c2 d
        } else {
            set r [dict get $c r]
            lassign [list [expr {[dict get $c xc] - $r}] [expr {[dict get $c zc] - $r}] \
                         [expr {[dict get $c xc] + $r}] [expr {[dict get $c zc] + $r}]] a b c2 d
        }
        set bx0 [expr {min($bx0, $a)}]; set bz0 [expr {min($bz0, $b)}]
        set bx1 [expr {max($bx1, $c2)}]; set bz1 [expr {max($bz1, $d)}]
    }
    return [list $bx0 $bz0 $bx1 $bz1]
}

# geometry CMD RECTS STACK BOUNDARY: everything a level needs but the near size.
proc ::stray_ledger::fem::geometry {cmd rects stack boundary} {
    set conds [conductors $cmd $rects $stack]
    set shells [shells $cmd $conds $stack]
    lassign [bbox $conds] bx0 bz0 bx1 bz1
    set X0 [expr {$bx0 - $boundary}]
    set X1 [expr {$bx1 + $boundary}]
    set Ztop [expr {$bz1 + $boundary}]
    set sec [section $cmd $conds $shells $stack $X0 $X1 $Ztop]
    dict set sec boundary $boundary
    dict set sec nets [dict keys [dict get $sec skins]]
    return $sec
}

# ---- the runs ---------------------------------------------------------------------------

# run_pool CMD DIR RUNS LIMIT: RUNS is a list of dicts {name folder log argv}; at most
# LIMIT at once. Returns a dict name -> {seconds S peak_kb K}. Any failure ends the call
# (the others are killed), naming the run's folder. The runs go through pool::batch: each
# tool under /usr/bin/time -v (one thread), its output in its log, in a session of its own
# (setsid), so that a failure elsewhere ends it and its children by their process group.
proc ::stray_ledger::fem::run_pool {cmd dir runs limit} {
    set runs [lmap run $runs {dict replace $run time 1}]
    return [pool::batch $dir $runs $limit -check [list [namespace current]::check_run $cmd] \
        -label fem -session 1]
}

# check_run CMD RUN END: pool::batch's check of a gmsh or getdp run: {seconds S peak_kb K}
# from /usr/bin/time, or the failure message naming the run's folder: the tool's exit
# status, error lines in its log (or no log), time.txt missing or garbled.
proc ::stray_ledger::fem::check_run {cmd run end} {
    set folder [dict get $run folder]
    if {[dict exists $end start_error]} {
        return [list error "$cmd: run $folder could not start: [dict get $end start_error]"]
    }
    set why {}
    if {[dict get $end status] ne ""} { lappend why [dict get $end status] }
    set log [file join $folder [dict get $run log]]
    if {[file readable $log]} {
        set errs [regexp -all -inline -line {^\s*(?:Error|Critical|Fatal)\y.*$} [read_text $log]]
        if {[llength $errs]} {
            lappend why "[dict get $run log] has error lines: [join [lrange $errs 0 2] { | }]"
        }
    } else {
        lappend why "no [dict get $run log] was written"
    }
    set stats [dict get $end time]
    if {[dict exists $stats error]} { lappend why [dict get $stats error] }
    if {[llength $why]} { return [list error "$cmd: run $folder failed: [join $why {; }]"] }
    return [list ok $stats]
}

# mesh CMD FOLDER SEC NEAR TOOLS: writes section.geo, runs gmsh; returns {nodes N seconds S
# peak_kb K}.
proc ::stray_ledger::fem::mesh {cmd folder sec near tools} {
    variable growth
    file delete -force $folder
    file mkdir $folder
    set B [dict get $sec boundary]
    set far [expr {max($near, $B / 4.0)}]
    set sampling [expr {max(20, int(ceil([dict get $sec skin_len] / $near)) + 2)}]
    set p [dict merge [dict get $sec geo] [dict create NEAR_SIZE [g $near] FAR_SIZE [g $far] \
        GROWTH [g $growth] SAMPLING $sampling]]
    write_atomic [file join $folder section.geo] [fill section.geo $p]
    set st [run_pool $cmd $folder [list [dict create name gmsh folder $folder log gmsh.log \
        argv [list [dict get $tools gmsh] -2 -nt 1 section.geo -o section.msh]]] 1]
    return [dict merge [dict create nodes [mesh_nodes $cmd $folder]] [dict get $st gmsh]]
}

# mesh_nodes CMD FOLDER: the node count of FOLDER/section.msh (format 2.2).
proc ::stray_ledger::fem::mesh_nodes {cmd folder} {
    set path [file join $folder section.msh]
    if {![file readable $path]} { fail "$cmd: run $folder failed: gmsh wrote no section.msh" }
    set f [open $path r]
    set n ""
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq {$Nodes}} {
            gets $f n
            break
        }
    }
    close $f
    set n [string trim $n]
    if {![string is integer -strict $n] || $n < 1} {
        fail "$cmd: run $folder failed: section.msh has no node count"
    }
    return $n
}

# write_pro FOLDER SEC TARGET: section.pro for the row of TARGET.
proc ::stray_ledger::fem::write_pro {folder sec target} {
    set diel {}; set dlist {}; set epsr {}
    foreach m [dict get $sec materials] {
        lassign $m tag name er
        lappend diel "Diel_$tag = Region\[{$tag}\]; // $name"
        lappend dlist Diel_$tag
        lappend epsr "epsr\[Diel_$tag\] = [g $er];"
    }
    set skins [list "Skin_200 = Region\[{200}\]; // ground: z = 0 and the outer boundary"]
    set slist [list Skin_200]
    set pots [list "{ Region Skin_200; Value 0; }"]
    set prints [list "Print\[ Q, OnRegion Skin_200, File \"q_200.txt\", Format Table \];"]
    dict for {net tag} [dict get $sec skins] {
        lappend skins "Skin_$tag = Region\[{$tag}\]; // net $net"
        lappend slist Skin_$tag
        lappend pots "{ Region Skin_$tag; Value [expr {$net eq $target ? 1 : 0}]; }"
        lappend prints "Print\[ Q, OnRegion Skin_$tag, File \"q_$tag.txt\", Format Table \];"
    }
    set text [fill section.pro [dict create \
        DIELECTRICS [join $diel "\n  "] DIELECTRIC_LIST [join $dlist {, }] \
        SKINS [join $skins "\n  "] SKIN_LIST [join $slist {, }] \
        EPSR [join $epsr "\n  "] POTENTIALS [join $pots "\n      "] \
        PRINTS [join $prints "\n      "]]]
    write_atomic [file join $folder section.pro] $text
}

# read_charge CMD FOLDER TAG: the charge (C/m) getdp printed for skin TAG.
proc ::stray_ledger::fem::read_charge {cmd folder tag} {
    set path [file join $folder q_$tag.txt]
    if {![file readable $path]} { fail "$cmd: run $folder failed: getdp left no q_$tag.txt" }
    set lines [lmap l [split [read_text $path] \n] {expr {[string trim $l] eq "" ? [continue] : [string trim $l]}}]
    if {[llength $lines] != 1 || [llength [lindex $lines 0]] != 2
        || ![num [lindex $lines 0 0]] || ![num [lindex $lines 0 1]]} {
        fail "$cmd: run $folder failed: getdp left a garbled charge in q_$tag.txt: '[string range [join $lines { / }] 0 80]'"
    }
    return [expr {double([lindex $lines 0 1])}]
}

# row CMD FOLDER SEC TARGET: the target's row from the charges of a finished run.
proc ::stray_ledger::fem::row {cmd folder sec target} {
    set skins [dict get $sec skins]
    set qt [read_charge $cmd $folder [dict get $skins $target]]
    set qg [read_charge $cmd $folder 200]
    set couplings [dict create]
    set sum [expr {$qt + $qg}]
    set csum 0.0
    dict for {net tag} $skins {
        if {$net eq $target} continue
        set q [read_charge $cmd $folder $tag]
        set sum [expr {$sum + $q}]
        dict set couplings $net [expr {-$q}]
        set csum [expr {$csum - $q}]
    }
    if {!($qt > 0)} { fail "$cmd: run $folder failed: the charge of net $target at 1 V is $qt C/m, not positive" }
    if {abs($sum) > 1e-6 * $qt} {
        fail "$cmd: run $folder failed: the charges do not sum to zero (target $qt, sum $sum C/m)"
    }
    dict for {net c} $couplings {
        if {!($c > 0)} {
            fail "$cmd: run $folder failed: the coupling of net $target to net $net came out $c F/m, not positive"
        }
    }
    return [dict create total $qt ground [expr {-$qg}] couplings $couplings]
}

# folder_name K NET I: a folder name for a run.
proc ::stray_ledger::fem::folder_name {prefix net i} {
    return "${prefix}_t${i}_[regsub -all {[^A-Za-z0-9_.+-]} $net _]"
}

# solve_level CMD DIR PREFIX SEC NEAR TARGETS CAP LIMIT TOOLS: one mesh, one getdp run per
# target. Returns {nodes N rows {net row ...} runs {stats ...}}.
proc ::stray_ledger::fem::solve_level {cmd dir prefix sec near targets cap limit tools} {
    variable last
    set mfolder [file join $dir ${prefix}_mesh]
    set m [mesh $cmd $mfolder $sec $near $tools]
    set nodes [dict get $m nodes]
    lappend last [dict merge [dict create run $mfolder near_size $near] $m]
    if {$nodes > $cap} {
        fail "$cmd: the mesh in $mfolder has $nodes nodes, past the cap of $cap (near size [g $near] um)"
    }
    set runs {}
    set folders [dict create]
    set i 0
    foreach t $targets {
        set name [folder_name $prefix $t [incr i]]
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        write_pro $folder $sec $t
        dict set folders $t $folder
        lappend runs [dict create name $name folder $folder log getdp.log \
            argv [list [dict get $tools getdp] section.pro -msh [file join $mfolder section.msh] \
                      -solve Electrostatics -pos Charges -v 3]]
    }
    set stats [run_pool $cmd $dir $runs $limit]
    set rows [dict create]
    foreach t $targets {
        set folder [dict get $folders $t]
        dict set rows $t [row $cmd $folder $sec $t]
        lappend last [dict merge [dict create run $folder nodes $nodes net $t \
            total [dict get $rows $t total]] [dict get $stats [file tail $folder]]]
    }
    return [dict create nodes $nodes rows $rows]
}

# ---- memory -----------------------------------------------------------------------------

# width_for JOBS PEAK_KB: runs at once: min(JOBS, floor(budget / PEAK_KB)); a peak past
# the budget fails.
proc ::stray_ledger::fem::width_for {jobs peak_kb} {
    variable budget_kb
    set bymem [expr {$budget_kb / $peak_kb}]
    if {$bymem < 1} {
        fail "fem: one getdp run at the node cap needs $peak_kb kB, past the 4 GB budget ($budget_kb kB); lower -node_cap"
    }
    return [expr {min($jobs, $bymem)}]
}

# covering_peak PEAKS CAP: the measurement of PEAKS (cap -> measurement) at the least cap
# at or above CAP, or "" when there is none.
proc ::stray_ledger::fem::covering_peak {peaks cap} {
    set best ""
    dict for {c m} $peaks {
        if {$c >= $cap && ($best eq "" || $c < [lindex $best 0])} { set best [list $c $m] }
    }
    return [lindex $best 1]
}

proc ::stray_ledger::fem::peak_memory {args} {
    variable peaks
    set o [parse_options fem::peak_memory $args {-dir required -node_cap 200000}]
    set cap [need_int fem::peak_memory -node_cap [dict get $o node_cap] 1]
    set m [covering_peak $peaks $cap]
    if {$m ne ""} { return $m }
    set cmd fem::peak_memory
    set tools [tools $cmd]
    set dir [file normalize [dict get $o dir]]
    file mkdir $dir
    set stack {dielectrics {{name uniform zbot 0 ztop 0.5 er 3.9}} background_er 3.9 conductors {}}
    set sec [geometry $cmd {{ref box 0 1 1 2}} $stack 50.0]
    # Nodes grow about as c0 + c1 / near: each next near size comes from that line
    # through the two tries that bracket the cap (else the last two), moved by at most a
    # factor 8 a step; a fixed count of 10 meshes; it stops between 90% and 100% of the cap.
    set tried {}
    set near 0.25
    set found ""
    set want [expr {0.95 * $cap}]
    for {set step 1} {$step <= 10} {incr step} {
        set folder [file join $dir peak_mesh_$step]
        set n [dict get [mesh $cmd $folder $sec $near $tools] nodes]
        lappend tried [list $near $n]
        if {$n <= $cap && $n >= 0.9 * $cap} { set found [list $folder $n]; break }
        if {$n > $cap && $near >= 16.0} {
            fail "$cmd: the reference section cannot be meshed under $cap nodes (near size $near um gives $n)"
        }
        set lo ""; set hi ""
        foreach t $tried {
            lassign $t h m
            if {$m < $want && ($lo eq "" || $m > [lindex $lo 1])} { set lo $t }
            if {$m > $want && ($hi eq "" || $m < [lindex $hi 1])} { set hi $t }
        }
        set next [expr {$n > $cap ? $near * 4 : $near / 4}]
        if {[llength $tried] >= 2} {
            if {$lo ne "" && $hi ne ""} {
                lassign $lo h1 n1; lassign $hi h2 n2
            } else {
                lassign [lindex $tried end-1] h1 n1; lassign [lindex $tried end] h2 n2
            }
            if {$h1 != $h2 && $n1 != $n2} {
                set c1 [expr {($n1 - $n2) / (1.0 / $h1 - 1.0 / $h2)}]
                set c0 [expr {$n1 - $c1 / $h1}]
                if {$c1 > 0 && $want > $c0} { set next [expr {$c1 / ($want - $c0)}] }
            }
        }
        set next [expr {min(max($next, $near / 8.0), $near * 8.0)}]
        if {$lo ne "" && $hi ne ""} {
            # Inside the bracket: lo has the larger size, hi the smaller.
            set a [lindex $hi 0]; set b [lindex $lo 0]
            if {$next <= $a || $next >= $b} { set next [expr {sqrt($a * $b)}] }
        }
        set near $next
    }
    if {$found eq ""} {
        fail "$cmd: no reference mesh within 90% to 100% of the cap $cap in 10 meshes (tried [join [lmap t $tried {format {%g um: %d nodes} {*}$t}] {, }])"
    }
    lassign $found mfolder nodes
    set folder [file join $dir peak_getdp]
    file delete -force $folder
    file mkdir $folder
    write_pro $folder $sec ref
    set stats [run_pool $cmd $dir [list [dict create name peak_getdp folder $folder log getdp.log \
        argv [list [dict get $tools getdp] section.pro -msh [file join $mfolder section.msh] \
                  -solve Electrostatics -pos Charges -v 3]]] 1]
    row $cmd $folder $sec ref
    set m [dict create kb [dict get $stats peak_getdp peak_kb] nodes $nodes folder $folder \
        seconds [dict get $stats peak_getdp seconds]]
    dict set peaks $cap $m
    write_atomic [file join $dir peak_memory.txt] \
        "cap $cap nodes $nodes peak_kb [dict get $m kb] seconds [dict get $m seconds]\n"
    return $m
}

# ---- fem::solve -------------------------------------------------------------------------

proc ::stray_ledger::fem::solve {args} {
    variable last
    set cmd fem::solve
    set o [parse_options $cmd $args {-rects required -stack required -targets required
        -boundary required -dir required -refinements 4 -node_cap 200000 -tol 0.002}]
    set nref [need_int $cmd -refinements [dict get $o refinements] 1]
    set cap [need_int $cmd -node_cap [dict get $o node_cap] 1]
    set tol [need_num $cmd -tol [dict get $o tol] >0]
    set B [need_num $cmd -boundary [dict get $o boundary] >0]
    set targets [dict get $o targets]
    if {[catch {llength $targets} nt] || !$nt} { fail "$cmd: -targets is empty" }
    if {[llength [lsort -unique $targets]] != $nt} { fail "$cmd: -targets names a net twice: $targets" }
    set tools [tools $cmd]
    set sec [geometry $cmd [dict get $o rects] [dict get $o stack] $B]
    foreach t $targets {
        if {$t ni [dict get $sec nets]} { fail "$cmd: target '$t' is not a net of -rects ([join [dict get $sec nets] {, }])" }
    }
    set dir [file normalize [dict get $o dir]]
    file mkdir $dir
    set limit [width_for [pool::jobs_limit] [dict get [peak_memory -dir [file join $dir peak] -node_cap $cap] kb]]
    set last {}
    set h0 [expr {[dict get $sec feature] / 2.0}]
    set pending $targets
    set prev [dict create]
    set result [dict create]
    for {set k 0} {$k <= $nref && [llength $pending]} {incr k} {
        set near [expr {$h0 / pow(2, $k)}]
        set lv [solve_level $cmd $dir L$k $sec $near $pending $cap $limit $tools]
        set still {}
        foreach t $pending {
            set r [dict get $lv rows $t]
            set tot [dict get $r total]
            if {[dict exists $prev $t] && abs($tot - [dict get $prev $t]) < $tol * abs($tot)} {
                dict set result $t [dict merge $r [dict create nodes [dict get $lv nodes] refinements $k converged 1]]
            } else {
                lappend still $t
            }
            dict set prev2 $t [expr {[dict exists $prev $t] ? [dict get $prev $t] : ""}]
            dict set prev $t $tot
        }
        set pending $still
    }
    write_atomic [file join $dir runs.tcl] [join [lmap r $last {list $r}] \n]\n
    if {[llength $pending]} {
        set t [lindex $pending 0]
        fail [format "%s: net %s did not converge within %d refinements: its last two totals are %.6g and %.6g F/m (%.3g%% apart, -tol %g)" \
            $cmd $t $nref [dict get $prev2 $t] [dict get $prev $t] \
            [expr {100.0 * abs([dict get $prev $t] - [dict get $prev2 $t]) / abs([dict get $prev $t])}] $tol]
    }
    set out [dict create]
    foreach t $targets { dict set out $t [dict get $result $t] }
    return $out
}

# ---- fem::settle_boundary -----------------------------------------------------------------

# reference_section CMD STACK CONDUCTOR WIDTH: {sections {LAYER rects ...} height H}:
# one section with a wire on the lowest conductor (by zbot) or CONDUCTOR, as wide as it
# is thick or WIDTH, and one with a wire on the top conductor (by ztop), as wide as it is
# thick, each alone; one section when the two layers are the same. H is the top of the
# stack's highest conductor or dielectric.
proc ::stray_ledger::fem::reference_section {cmd stack conductor width} {
    set diels [stack_dielectrics $cmd $stack]
    set conds [dict get $stack conductors]
    if {![dict size $conds]} { fail "$cmd: the stack has no conductors" }
    set low ""; set lowz Inf; set top ""; set topz -Inf
    dict for {name l} $conds {
        lassign [layer_z $cmd $stack $name] zb zt
        if {$zb < $lowz} { set low $name; set lowz $zb }
        if {$zt > $topz} { set top $name; set topz $zt }
    }
    if {$conductor ne ""} {
        if {![dict exists $conds $conductor]} { fail "$cmd: -conductor '$conductor' is not a conductor of the stack" }
        set low $conductor
    }
    lassign [layer_z $cmd $stack $low] zb zt
    set w [expr {$width eq "" ? $zt - $zb : [need_num $cmd -width $width >0]}]
    set sections [dict create $low [list [list ref $low 0 $w]]]
    if {$top ne $low} {
        lassign [layer_z $cmd $stack $top] zb zt
        dict set sections $top [list [list ref $top 0 [expr {$zt - $zb}]]]
    }
    set height [expr {max($topz, [lindex $diels end 2])}]
    return [dict create sections $sections height $height]
}

proc ::stray_ledger::fem::settle_boundary {args} {
    variable last
    set cmd fem::settle_boundary
    set o [parse_options $cmd $args {-stack required -dir required -tol 0.001 -node_cap 200000
        -conductor "" -width ""}]
    set tol [need_num $cmd -tol [dict get $o tol] >0]
    set cap [need_int $cmd -node_cap [dict get $o node_cap] 1]
    set stack [dict get $o stack]
    set ref [reference_section $cmd $stack [dict get $o conductor] [dict get $o width]]
    set tools [tools $cmd]
    set dir [file normalize [dict get $o dir]]
    file mkdir $dir
    set last {}
    set H [dict get $ref height]
    set totals [dict create]
    set near [dict create]
    set k 0
    foreach f {2 4 8 16 32} {
        incr k
        set B [expr {$f * $H}]
        set settled 1
        set i 0
        dict for {layer rects} [dict get $ref sections] {
            incr i
            set sec [geometry $cmd $rects $stack $B]
            # The near mesh: refinement 2 of fem::solve, the same at every step.
            if {![dict exists $near $layer]} { dict set near $layer [expr {[dict get $sec feature] / 8.0}] }
            set lv [solve_level $cmd $dir B${k}_$i $sec [dict get $near $layer] {ref} $cap 1 $tools]
            dict lappend totals $layer [dict get $lv rows ref total]
            set t [dict get $totals $layer]
            if {$k == 1 || abs([lindex $t end] - [lindex $t end-1]) >= $tol * abs([lindex $t end])} {
                set settled 0
            }
        }
        if {$settled} {
            write_atomic [file join $dir runs.tcl] [join [lmap r $last {list $r}] \n]\n
            return [dict create boundary $B steps $k totals $totals]
        }
    }
    write_atomic [file join $dir runs.tcl] [join [lmap r $last {list $r}] \n]\n
    fail [format "%s: the boundary did not settle within 5 steps (2 to 32 times the stack height %g um): totals %s F/m, -tol %g" \
        $cmd $H [join [lmap {l t} $totals {format "%s %s" $l [join [lmap x $t {format %.6g $x}] {, }]}] {; }] $tol]
}

# ---- fem::check_parallel ------------------------------------------------------------------

proc ::stray_ledger::fem::check_parallel {args} {
    set cmd fem::check_parallel
    set o [parse_options $cmd $args {-boxes required -net required -along required -from required -to required}]
    set net [dict get $o net]
    set along [dict get $o along]
    if {$along ni {x y}} { fail "$cmd: -along '$along' must be x or y" }
    set A [need_num $cmd -from [dict get $o from]]
    set B [need_num $cmd -to [dict get $o to]]
    if {!($B > $A)} { fail "$cmd: -to $B um is not beyond -from $A um" }
    # Boxes reaching into (A, B), grouped by conductor (net and layer): the run axis
    # interval and the cross interval of each.
    set groups [dict create]
    foreach b [dict get $o boxes] {
        if {[catch {llength $b} n] || $n != 6} { fail "$cmd: box '$b' is not {net layer x0 y0 x1 y1}" }
        lassign $b bn layer x0 y0 x1 y1
        foreach v [list $x0 $y0 $x1 $y1] { need_num $cmd "a coordinate of box {$b}" $v }
        if {!($x1 > $x0) || !($y1 > $y0)} { fail "$cmd: box {$b} is empty or inverted" }
        if {$along eq "x"} {
            set r0 $x0; set r1 $x1; set c0 $y0; set c1 $y1
        } else {
            set r0 $y0; set r1 $y1; set c0 $x0; set c1 $x1
        }
        if {$r1 <= $A + 1e-9 || $r0 >= $B - 1e-9} continue
        dict lappend groups [list $bn $layer] [list [expr {double($r0)}] [expr {double($r1)}] [expr {double($c0)}] [expr {double($c1)}]]
    }
    if {![llength [lmap k [dict keys $groups] {expr {[lindex $k 0] eq $net ? 1 : [continue]}}]]} {
        fail "$cmd: net $net has no box in $along from $A to $B um"
    }
    set rects {}
    dict for {key bs} $groups {
        lassign $key bn layer
        # Breakpoints along the run inside (A, B); the cross section of each piece.
        set cuts [list $A $B]
        foreach b $bs {
            foreach r [lrange $b 0 1] { if {$r > $A && $r < $B} { lappend cuts $r } }
        }
        set cuts [breaks $cuts]
        set first ""
        for {set i 0} {$i < [llength $cuts] - 1} {incr i} {
            set m [expr {([lindex $cuts $i] + [lindex $cuts $i+1]) / 2.0}]
            set ivs {}
            foreach b $bs {
                if {[lindex $b 0] < $m && [lindex $b 1] > $m} { lappend ivs [lrange $b 2 3] }
            }
            set u [merge_intervals $ivs]
            if {$i == 0} {
                set first $u
            } elseif {![same_intervals $u $first]} {
                set own [expr {$bn eq $net}]
                set who [expr {$own ? "its own boxes on $layer" : "conductor $bn on $layer"}]
                fail "$cmd: net $net is not a cross section over $along from $A to $B um: $who [describe $first $own] before $along = [g [lindex $cuts $i]] um and [describe $u $own] after it (design review L2)"
            }
        }
        if {![llength $first]} {
            set own [expr {$bn eq $net}]
            set who [expr {$own ? "its own boxes on $layer" : "conductor $bn on $layer"}]
            fail "$cmd: net $net is not a cross section over $along from $A to $B um: $who [describe {} $own] where it starts (design review L2)"
        }
        foreach iv $first { lappend rects [list $bn $layer {*}$iv] }
    }
    return $rects
}

proc ::stray_ledger::fem::describe {ivs plural} {
    if {![llength $ivs]} { return [expr {$plural ? "are absent" : "is absent"}] }
    return "[expr {$plural ? "span" : "spans"}] [join [lmap iv $ivs {format {%s..%s} [g [lindex $iv 0]] [g [lindex $iv 1]]}] {, }] um across the run"
}

# merge_intervals IVS: the union of {a b} intervals, sorted, touching ones merged.
proc ::stray_ledger::fem::merge_intervals {ivs} {
    set out {}
    foreach iv [lsort -real -index 0 $ivs] {
        lassign $iv a b
        if {[llength $out] && $a <= [lindex $out end 1] + 1e-9} {
            lset out end 1 [expr {max([lindex $out end 1], $b)}]
        } else {
            lappend out [list $a $b]
        }
    }
    return $out
}

proc ::stray_ledger::fem::same_intervals {u v} {
    if {[llength $u] != [llength $v]} { return 0 }
    foreach a $u b $v {
        if {abs([lindex $a 0] - [lindex $b 0]) > 1e-9 || abs([lindex $a 1] - [lindex $b 1]) > 1e-9} { return 0 }
    }
    return 1
}

# ---- proof 4 -----------------------------------------------------------------------------

# Exact forms, per unit length, with eps = er eps0 (F/m):
#   two round wires of radius a, centre distance d, in a uniform dielectric, far from
#   any other conductor:  C' = pi eps / acosh(d / (2 a))     (between the two wires)
#   one round wire of radius a, centre at height h above a grounded plane:
#                         C' = 2 pi eps / acosh(h / a)
# Both follow from the field of two line charges of opposite sign (the method of
# images): the equipotentials are circles, and the plane is the symmetry plane of the pair.
# acosh X = ln(X + sqrt(X^2 - 1)), X >= 1 (Tcl 8.6 has no acosh).
proc ::stray_ledger::fem::acosh {x} {
    if {!($x >= 1.0)} { fail "fem: acosh of $x, which is below 1" }
    return [expr {log($x + sqrt($x * $x - 1.0))}]
}

proc ::stray_ledger::fem::exact_pair {er a d} {
    variable eps0
    return [expr {acos(-1) * $er * $eps0 / [acosh [expr {$d / (2.0 * $a)}]]}]
}

proc ::stray_ledger::fem::exact_plane {er a h} {
    variable eps0
    return [expr {2.0 * acos(-1) * $er * $eps0 / [acosh [expr {$h / $a}]]}]
}

# Two coplanar strips of zero thickness, each of width W, with a gap S between them, in a
# uniform dielectric, far from any other conductor: the conformal-mapping result for
# coplanar strips,
#                         C' = eps K(k') / K(k),   k = S / (S + 2 W),   k' = sqrt(1 - k^2)
# (between the two strips). K is the complete elliptic integral of the first kind,
#   K(k) = pi / (2 AGM(1, k')),
# AGM the arithmetic-geometric mean: a, b -> (a + b) / 2, sqrt(a b), until the two
# agree to 1e-15 relative, within a fixed count of 60 steps (measured: 3 steps at
# k = 1/3, 4 at 1/sqrt 2, 6 at 0.999999). K(0) = pi / 2; K(1/sqrt 2) =
# 1.8540746773013719, the lemniscate constant over sqrt 2, and this code gives
# 1.8540746773013717. At W = S = 1 um, k = 1/3 and C' / eps = 1.5634019 (a midpoint
# sum of K's integral over 200000 intervals gives the same to 1e-14).
# A k below 0 or not below 1, an er, a W or an S not above 0, fails, naming the value.
proc ::stray_ledger::fem::agm {a b} {
    for {set i 0} {$i < 60} {incr i} {
        if {abs($a - $b) <= 1e-15 * $a} { return $a }
        lassign [list [expr {($a + $b) / 2.0}] [expr {sqrt($a * $b)}]] a b
    }
    fail "fem: the arithmetic-geometric mean did not converge in 60 steps ($a, $b)"
}

proc ::stray_ledger::fem::ellip_k {k} {
    set v [need_num fem::ellip_k k $k]
    if {!($v >= 0.0 && $v < 1.0)} { fail "fem::ellip_k: k '$k' must be at least 0 and below 1" }
    return [expr {acos(-1) / (2.0 * [agm 1.0 [expr {sqrt(1.0 - $v * $v)}]])}]
}

proc ::stray_ledger::fem::exact_strips {er W S} {
    variable eps0
    set er [need_num fem::exact_strips er $er >0]
    set W [need_num fem::exact_strips W $W >0]
    set S [need_num fem::exact_strips S $S >0]
    set k [expr {$S / ($S + 2.0 * $W)}]
    set kp [expr {sqrt(1.0 - $k * $k)}]
    return [expr {$er * $eps0 * [ellip_k $kp] / [ellip_k $k]}]
}

# agrees FEM EXACT ?TOL?: 1 when |FEM - EXACT| <= TOL |EXACT|, else 0. TOL is the
# solver's own, 0.005 (0.5%), unless given. tests/fem.test judges proof 4's strips with
# it. A value that is not a number fails, naming it.
proc ::stray_ledger::fem::agrees {fem exact {tol 0.005}} {
    foreach {what v} [list FEM $fem exact $exact tolerance $tol] { need_num fem::agrees $what $v }
    return [expr {abs($fem - $exact) <= $tol * abs($exact)}]
}

# limit_t0 TS CS: the value at T = 0 of C(T) = C0 + a T + b T ln T through the three
# points (TS, CS), TS three distinct thicknesses above 0 in um (solved by Cramer's rule).
# For thicknesses that halve, T, T/2, T/4, it is C0 = C(T) - 4 C(T/2) + 4 C(T/4).
proc ::stray_ledger::fem::limit_t0 {ts cs} {
    if {[llength $ts] != 3 || [llength $cs] != 3} {
        fail "fem::limit_t0: three thicknesses and three values are needed, not '$ts' and '$cs'"
    }
    foreach t $ts { need_num fem::limit_t0 thickness $t >0 }
    foreach c $cs { need_num fem::limit_t0 value $c }
    if {[llength [lsort -unique -real $ts]] != 3} { fail "fem::limit_t0: the thicknesses '$ts' are not distinct" }
    set det [list apply {{m} {
        lassign $m r0 r1 r2
        expr {[lindex $r0 0] * ([lindex $r1 1] * [lindex $r2 2] - [lindex $r1 2] * [lindex $r2 1])
            - [lindex $r0 1] * ([lindex $r1 0] * [lindex $r2 2] - [lindex $r1 2] * [lindex $r2 0])
            + [lindex $r0 2] * ([lindex $r1 0] * [lindex $r2 1] - [lindex $r1 1] * [lindex $r2 0])}
    }}]
    set a {}; set a0 {}
    foreach t $ts c $cs {
        lappend a [list 1.0 $t [expr {$t * log($t)}]]
        lappend a0 [list $c $t [expr {$t * log($t)}]]
    }
    return [expr {[{*}$det $a0] / [{*}$det $a]}]
}

# sakurai_tamaru ER W T H S: the two-line closed form of T. Sakurai and K. Tamaru,
# "Simple formulas for two- and three-dimensional capacitances", IEEE Transactions on
# Electron Devices, vol. 30, no. 2, 1983, pp. 183-185, section "B. Two or Three Lines on
# Ground Plane": per unit length, eps = er eps0,
#   ground   C_g / eps = 1.15 (W/H) + 2.80 (T/H)^0.222
#   coupling C_c / eps = [0.03 (W/H) + 0.83 (T/H) - 0.07 (T/H)^0.222] (S/H)^-1.34
# The paper's own text was not in the search corpus on this machine: the formula is as
# quoted by secondary sources, and its stated accuracy and range of validity were not
# found, so proof 4 reports these values beside the field solution and does not compare
# them (see fem::proof4).
proc ::stray_ledger::fem::sakurai_tamaru {er W T H S} {
    variable eps0
    set e [expr {$er * $eps0}]
    set g [expr {$e * (1.15 * $W / $H + 2.80 * pow($T / $H, 0.222))}]
    set c [expr {$e * (0.03 * $W / $H + 0.83 * $T / $H - 0.07 * pow($T / $H, 0.222)) * pow($S / $H, -1.34)}]
    return [dict create ground $g coupling $c]
}

# fem::proof4 -dir DIR [-node_cap N]: the figures of proof 4, in a uniform dielectric
# er = 3.9 that fills everything above the ground plane. Returns a dict:
#   pair      two round wires, a = 0.5 um, d = 2 um, centres 40 um above the plane,
#             boundary 40 um: {a d height boundary fem exact error}; fem is the
#             capacitance between the wires, (total + coupling) / 2 of wire p's row
#             (p at +1/2 V, n at -1/2 V, everything else at 0 V).
#   plane     one round wire, a = 0.5 um, centre at h = 2 um, boundary 100 um:
#             {a h boundary fem exact error}.
#   strips    two coplanar strips, W = 1 um wide, S = 1 um apart, centred 40 um above
#             the plane, boundary 40 um: {W S height boundary thicknesses {T ...}
#             fem_steps {C ...} nodes {N ...} limit exact error}; each step is the
#             capacitance between the strips drawn T thick, found as for the pair;
#             limit is its value at T = 0, exact is fem::exact_strips.
#   two_wire  two rectangular wires W = T = H = S = 1 um, boundary from
#             fem::settle_boundary on the uniform dielectric written 10 um thick: {W T H S boundary fem_ground fem_coupling
#             formula_ground formula_coupling diff_ground diff_coupling compared 0 why ...}.
# Errors and differences are relative, (fem - reference) / reference. Values in F/m.
#
# The strips. The 2D solver meshes no zero thickness, so the strips are rectangles of
# thickness T = W/20, W/40 and W/80 (0.05, 0.025 and 0.0125 um), a fixed list, each
# solved by fem::solve (its first near size is T/2, so the thinnest mesh is the largest:
# 7834 nodes at refinement 1). The limit T -> 0 is C0 of C(T) = C0 + a T + b T ln T
# through the three steps (fem::limit_t0), that is C(W/20) - 4 C(W/40) + 4 C(W/80). The
# form is assumed, not derived here: a thickness adds a plate pair T high across the gap
# (a term in T), and at each edge, where the zero-thickness field grows as r^(-1/2), it
# widens the strip by an amount of order T ln(1/T).
#
# Measured at -node_cap 20000: C / eps = 1.654689, 1.613933 and 1.591391 at the three
# steps (+5.84%, +3.23% and +1.79% off the exact 1.563402). The change from W/40 to W/80
# is 1/1.808 of the one from W/20 to W/40 (1/1.815 from W/80 to W/160, below), where a
# term in T alone would give 1/2. A straight line through the last two steps gives
# 1.568849 (+0.35%); the three-term form gives 1.564521 (+0.072%). One step thinner,
# T = W/160 (14493 nodes, solved with -tol 0.0003 and -node_cap 200000, which left the
# W/40 and W/80 steps unchanged to 7 digits), gives 1.578971: the straight line through
# the last two steps then gives +0.20%, the three-term form over W/40 to W/160 +0.054%.
#
# Ground: the strips are centred 40 um above the plane and the boundary is 40 um out, as
# for the pair. Moving both to 80 um lowered every step by 0.032% to 0.034% and the limit
# by 0.031%, to 1.564029 (+0.040%); moving the boundary alone to 80 um lowered every
# step by 0.026% to 0.028%. The plane and the boundary hold the limit high by an amount
# of that order, more than ten times under the 0.5% tolerance.
proc ::stray_ledger::fem::proof4 {args} {
    set o [parse_options fem::proof4 $args {-dir required -node_cap 200000}]
    set dir [file normalize [dict get $o dir]]
    set cap [dict get $o node_cap]
    set er 3.9
    set stack [dict create dielectrics [list [dict create name uniform zbot 0 ztop 0.25 er $er]] \
        background_er $er conductors [dict create] conformal {} vias [dict create]]
    set out [dict create]

    set a 0.5; set d 2.0; set hc 40.0; set B 40.0
    set r [solve -rects [list [list p circle [expr {-$d / 2}] $hc $a] [list n circle [expr {$d / 2}] $hc $a]] \
        -stack $stack -targets p -boundary $B -node_cap $cap -dir [file join $dir pair]]
    set fem [expr {([dict get $r p total] + [dict get $r p couplings n]) / 2.0}]
    set ex [exact_pair $er $a $d]
    dict set out pair [dict create a $a d $d height $hc boundary $B fem $fem exact $ex \
        error [expr {($fem - $ex) / $ex}] nodes [dict get $r p nodes]]

    set h 2.0; set B 100.0
    set r [solve -rects [list [list w circle 0 $h $a]] -stack $stack -targets w -boundary $B \
        -node_cap $cap -dir [file join $dir plane]]
    set fem [dict get $r w total]
    set ex [exact_plane $er $a $h]
    dict set out plane [dict create a $a h $h boundary $B fem $fem exact $ex \
        error [expr {($fem - $ex) / $ex}] nodes [dict get $r w nodes]]

    # Coplanar strips: p at x from -(S/2 + W) to -S/2, n mirrored, each T thick about
    # z = 40 um; T from the fixed list, the limit T -> 0 by fem::limit_t0.
    set W 1.0; set S 1.0; set hc 40.0; set B 40.0
    set ts [list [expr {$W / 20}] [expr {$W / 40}] [expr {$W / 80}]]
    set steps {}; set nodes {}
    foreach T $ts {
        set z0 [expr {$hc - $T / 2}]; set z1 [expr {$hc + $T / 2}]
        set r [solve -rects [list [list p box [expr {-$S / 2 - $W}] $z0 [expr {-$S / 2}] $z1] \
                                  [list n box [expr {$S / 2}] $z0 [expr {$S / 2 + $W}] $z1]] \
            -stack $stack -targets p -boundary $B -node_cap $cap -dir [file join $dir strips_[g $T]]]
        lappend steps [expr {([dict get $r p total] + [dict get $r p couplings n]) / 2.0}]
        lappend nodes [dict get $r p nodes]
    }
    set lim [limit_t0 $ts $steps]
    set ex [exact_strips $er $W $S]
    dict set out strips [dict create W $W S $S height $hc boundary $B thicknesses $ts \
        fem_steps $steps nodes $nodes limit $lim exact $ex error [expr {($lim - $ex) / $ex}]]

    # The uniform dielectric is written as one layer 10 um thick, so that the boundary
    # steps of fem::settle_boundary run from 20 to 320 um (5 to 80 times the pair's width).
    set W 1.0; set T 1.0; set H 1.0; set S 1.0
    set st2 [dict create dielectrics [list [dict create name uniform zbot 0 ztop 10.0 er $er]] \
        background_er $er conformal {} vias [dict create] \
        conductors [dict create m [dict create zbot $H ztop [expr {$H + $T}] thickness $T]]]
    set sb [settle_boundary -stack $st2 -dir [file join $dir two_wire_boundary] -node_cap $cap]
    set B [dict get $sb boundary]
    set r [solve -rects [list [list a m 0 $W] [list b m [expr {$W + $S}] [expr {2 * $W + $S}]]] \
        -stack $st2 -targets a -boundary $B -node_cap $cap -dir [file join $dir two_wire]]
    set f [sakurai_tamaru $er $W $T $H $S]
    set fg [dict get $r a ground]; set fc [dict get $r a couplings b]
    dict set out two_wire [dict create W $W T $T H $H S $S boundary $B \
        fem_ground $fg fem_coupling $fc \
        formula_ground [dict get $f ground] formula_coupling [dict get $f coupling] \
        diff_ground [expr {($fg - [dict get $f ground]) / [dict get $f ground]}] \
        diff_coupling [expr {($fc - [dict get $f coupling]) / [dict get $f coupling]}] \
        compared 0 \
        why "the formula's stated accuracy and range of validity were not found in the search corpus"]
    return $out
}
