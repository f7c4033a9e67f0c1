source [file join [file dirname [info script]] common.tcl]

# Tests of tcl/stray_ledger/fem.tcl (namespace ::stray_ledger::fem): proof 4 (the field
# solution against exact forms), the limits (node cap, refinement count, boundary steps,
# memory), the failures (missing tools, garbled runs, non-parallel conductors, bad
# sections), and the section checks. Stacks are written here by hand; their z values are
# the heights in the kit's Magic technology file ($PDK_ROOT/sky130A/libs.tech/magic/
# sky130A.tech, 'height' lines); their permittivities and conformal shells are made up for
# the test. Every expected figure is stated with where it comes from.
#
# Most calls pass -node_cap 20000: the sections here mesh with at most a few thousand
# nodes, and the peak memory is then measured at a 20000-node mesh (a few seconds)
# instead of at the default cap. At most 2 runs at once on the shared machine.

set ::env(SL_JOBS) 2
set tmp [file join $::sl_root build tests fem]
file delete -force $tmp
file mkdir $tmp

namespace eval ::femt {
    # Uniform er = 3.9 above the ground plane, everywhere (the dielectric and the background).
    variable uniform {dielectrics {{name uniform zbot 0 ztop 0.25 er 3.9}} background_er 3.9
                      conductors {} conformal {} vias {}}
    # Two planar dielectrics, met1 and met2 (heights from the kit's Magic technology file).
    variable two {
        dielectrics {{name lower zbot 0 ztop 1.7361 er 4.0} {name upper zbot 1.7361 ztop 3.0 er 3.0}}
        conformal {}
        conductors {met1 {zbot 1.3761 ztop 1.7361 thickness 0.36 rpsq 0.125 etch 0}
                    met2 {zbot 2.0061 ztop 2.3661 thickness 0.36 rpsq 0.125 etch 0}}
        vias {}
    }
    # A sky130-like stack: z from the kit's Magic technology file, permittivities and
    # conformal shells written by hand for the test.
    variable sky {
        dielectrics {
            {name fox zbot 0 ztop 0.9361 er 3.9}
            {name lint zbot 0.9361 ztop 1.0111 er 7.0}
            {name nild2 zbot 1.0111 ztop 1.3761 er 4.05}
            {name nild3 zbot 1.3761 ztop 2.0061 er 4.5}
            {name nild4 zbot 2.0061 ztop 2.7861 er 4.2}
            {name nild5 zbot 2.7861 ztop 4.0211 er 4.1}
            {name nild6 zbot 4.0211 ztop 5.3711 er 4.0}
            {name topox zbot 5.3711 ztop 7.0 er 3.9}
        }
        conformal {
            {name nild3_c conductor met1 er 4.5 sw_t 0.02 tw_t 0.02}
            {name nild4_c conductor met2 er 4.2 sw_t 0.02 tw_t 0.02}
        }
        conductors {
            li1 {zbot 0.9361 ztop 1.0361 thickness 0.1 rpsq 12.8 etch 0}
            met1 {zbot 1.3761 ztop 1.7361 thickness 0.36 rpsq 0.125 etch 0}
            met2 {zbot 2.0061 ztop 2.3661 thickness 0.36 rpsq 0.125 etch 0}
            met3 {zbot 2.7861 ztop 3.6311 thickness 0.845 rpsq 0.047 etch 0}
            met4 {zbot 4.0211 ztop 4.8661 thickness 0.845 rpsq 0.047 etch 0}
            met5 {zbot 5.3711 ztop 6.6311 thickness 1.26 rpsq 0.029 etch 0}
        }
        vias {}
    }
}

# err SCRIPT: the error message of SCRIPT, or "no error".
proc ::femt::err {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# within GOT WANT REL: "ok" when |GOT - WANT| <= REL |WANT|, else the values and their ratio.
proc ::femt::within {got want rel} {
    if {abs($got - $want) <= $rel * abs($want)} { return ok }
    return "got $got, want $want, relative error [expr {($got - $want) / double($want)}]"
}

# solve ARGS: fem::solve with -node_cap 20000 unless given.
proc ::femt::solve {args} {
    ::stray_ledger::fem::solve -node_cap 20000 {*}$args
}

# ---- 1. Proof 4 ----------------------------------------------------------------------------

# Exact forms (fem::exact_pair, fem::exact_plane), er = 3.9, eps0 = 8.8541878128e-12 F/m:
#   pair:  pi eps / acosh(d / 2a),  a = 0.5 um, d = 2 um:  acosh(2) = 1.3169579
#          = pi * 3.4531333e-11 / 1.3169579 = 8.23742e-11 F/m
#   plane: 2 pi eps / acosh(h / a), a = 0.5 um, h = 2 um:  acosh(4) = 2.0634371
#          = 2 pi * 3.4531333e-11 / 2.0634371 = 1.051482e-10 F/m
test fem-1.1 {exact forms recomputed: pair 8.23742e-11 F/m, plane 1.051482e-10 F/m} -body {
    list [::femt::within [::stray_ledger::fem::exact_pair 3.9 0.5 2.0] 8.23742e-11 1e-5] \
        [::femt::within [::stray_ledger::fem::exact_plane 3.9 0.5 2.0] 1.051482e-10 1e-5]
} -result {ok ok}

set ::proof4 [::stray_ledger::fem::proof4 -dir [file join $tmp proof4] -node_cap 20000]

test fem-1.2 {proof 4: two round wires, FEM within 0.5% of pi eps / acosh(d/2a)} -body {
    ::femt::within [dict get $::proof4 pair fem] [dict get $::proof4 pair exact] 0.005
} -result ok

test fem-1.3 {proof 4: one round wire over the plane, FEM within 0.5% of 2 pi eps / acosh(h/a)} -body {
    ::femt::within [dict get $::proof4 plane fem] [dict get $::proof4 plane exact] 0.005
} -result ok

# The two-wire closed form (Sakurai and Tamaru, 1983, section B. Two or Three Lines on
# Ground Plane) is recomputed and reported beside the field solution, but its stated
# accuracy and range of validity were not found in the search corpus; proof 4 says so
# in its result instead of comparing.
test fem-1.4 {proof 4: the closed form is reported, not compared, and says why} -body {
    set t [dict get $::proof4 two_wire]
    list [dict get $t compared] [dict get $t why] \
        [::femt::within [dict get $t formula_ground] [expr {3.9 * 8.8541878128e-12 * (1.15 + 2.80)}] 1e-12] \
        [::femt::within [dict get $t formula_coupling] [expr {3.9 * 8.8541878128e-12 * (0.03 + 0.83 - 0.07)}] 1e-12]
} -result {0 {the formula's stated accuracy and range of validity were not found in the search corpus} ok ok}

# Two coplanar strips of zero thickness (fem::exact_strips, the conformal-mapping result):
# C' = eps K(k') / K(k), k = S / (S + 2W), K by the arithmetic-geometric mean. Hand values:
# K(0) = pi / 2; K(1/sqrt 2) = 1.8540746773013719, the lemniscate constant over sqrt 2.
test fem-1.5 {K by the AGM: K(0) = pi/2, K(1/sqrt 2) = 1.8540746773013719} -body {
    list [::femt::within [::stray_ledger::fem::ellip_k 0] [expr {acos(-1) / 2}] 1e-15] \
        [::femt::within [::stray_ledger::fem::ellip_k [expr {1 / sqrt(2)}]] 1.8540746773013719 1e-15]
} -result {ok ok}

test fem-1.6 {the strip form at W = S = 1 um: 1.5634 eps} -body {
    ::femt::within [expr {[::stray_ledger::fem::exact_strips 1.0 1.0 1.0] / 8.8541878128e-12}] 1.5634 1e-4
} -result ok

# The FEM steps are the strips drawn T = W/20, W/40, W/80 thick; the limit T -> 0 is the
# three-term fit C0 + a T + b T ln T (fem::limit_t0), compared with fem::agrees.
test fem-1.7 {proof 4: coplanar strips, the FEM limit T -> 0 within 0.5% of eps K(k')/K(k)} -body {
    set s [dict get $::proof4 strips]
    list [dict get $s thicknesses] [::stray_ledger::fem::agrees [dict get $s limit] [dict get $s exact]]
} -result {{0.05 0.025 0.0125} 1}

# The fit is exact on C0 + a T + b T ln T: C0 = 2, a = 3, b = 5 at the three thicknesses.
test fem-1.8 {limit T -> 0: the three-term fit returns C0 of an exact C0 + a T + b T ln T} -body {
    set ts {0.05 0.025 0.0125}
    ::femt::within [::stray_ledger::fem::limit_t0 $ts [lmap t $ts {expr {2 + 3 * $t + 5 * $t * log($t)}}]] 2.0 1e-12
} -result ok

test fem-1.9 {the comparison: 0.49% off passes, 0.51% off fails, on both sides} -body {
    set ex 1.0e-10
    lmap f {1.0049 0.9951 1.0051 0.9949} { ::stray_ledger::fem::agrees [expr {$f * $ex}] $ex }
} -result {1 1 0 0}

test fem-1.10 {garbled input to K, the strip form and the fit fails, naming the value} -body {
    list [::femt::err {::stray_ledger::fem::ellip_k 1}] [::femt::err {::stray_ledger::fem::ellip_k -0.1}] \
        [::femt::err {::stray_ledger::fem::exact_strips 3.9 0 1}] [::femt::err {::stray_ledger::fem::exact_strips 3.9 1 -1}] \
        [::femt::err {::stray_ledger::fem::limit_t0 {0.05 0.05 0.0125} {1 2 3}}]
} -result {{fem::ellip_k: k '1' must be at least 0 and below 1} {fem::ellip_k: k '-0.1' must be at least 0 and below 1} {fem::exact_strips: W '0' must be greater than 0} {fem::exact_strips: S '-1' must be greater than 0} {fem::limit_t0: the thicknesses '0.05 0.05 0.0125' are not distinct}}

# ---- 2. Rows of the Maxwell matrix -------------------------------------------------------

# Three met1 wires at minimum width 0.14 um and space 0.14 um in the sky130-like stack,
# with conformal shells: the victim's row and an aggressor's. Reciprocity: C(v,a) from
# v's row equals C(a,v) from a's row; symmetry: v couples equally to a and b; every row's
# total is its ground plus its couplings.
set ::sky_b [dict get [::stray_ledger::fem::settle_boundary -stack $::femt::sky -conductor met1 -width 0.14 \
    -node_cap 20000 -dir [file join $tmp sky_boundary]] boundary]
set ::pair [::femt::solve -rects {{a met1 0 0.14} {v met1 0.28 0.42} {b met1 0.56 0.70}} \
    -stack $::femt::sky -targets {v a} -boundary $::sky_b -dir [file join $tmp pair]]

test fem-2.1 {met1 triple: reciprocity, symmetry, total = ground + couplings} -body {
    set v [dict get $::pair v]; set a [dict get $::pair a]
    list [::femt::within [dict get $v couplings a] [dict get $a couplings v] 1e-4] \
        [::femt::within [dict get $v couplings a] [dict get $v couplings b] 1e-4] \
        [::femt::within [dict get $v total] [expr {[dict get $v ground] + [dict get $v couplings a] + [dict get $v couplings b]}] 1e-6] \
        [::femt::within [dict get $a total] [expr {[dict get $a ground] + [dict get $a couplings v] + [dict get $a couplings b]}] 1e-6] \
        [dict get $v converged] [dict keys $::pair]
} -result {ok ok ok ok 1 {v a}}

test fem-2.2 {a row holds exactly the keys total ground couplings nodes refinements converged} -body {
    lsort [dict keys [dict get $::pair v]]
} -result {converged couplings ground nodes refinements total}

# ---- 3. The boundary ----------------------------------------------------------------------

# The sky130-like stack is 7.0 um high (topox ztop); the steps are 14, 28, 56, 112 and
# 224 um. Two reference wires, met1 (0.14 um wide) and met5 (the top conductor, 1.26 um
# wide): both totals fall as the grounded boundary moves out, and the last step moves
# each by under -tol 0.001.
test fem-3.1 {settle_boundary on the sky130-like stack: a multiple of the height, totals falling} -body {
    set sb [::stray_ledger::fem::settle_boundary -stack $::femt::sky -conductor met1 -width 0.14 \
        -node_cap 20000 -dir [file join $::tmp sky_boundary2]]
    set out [list [expr {[dict get $sb boundary] / 7.0}] [dict get $sb steps] [dict keys [dict get $sb totals]]]
    dict for {layer t} [dict get $sb totals] {
        set falling 1
        for {set i 1} {$i < [llength $t]} {incr i} { if {[lindex $t $i] >= [lindex $t $i-1]} { set falling 0 } }
        lappend out [llength $t] $falling [expr {abs([lindex $t end] - [lindex $t end-1]) < 0.001 * [lindex $t end]}]
    }
    set out
} -result {16.0 4 {met1 met5} 4 1 1 4 1 1}

test fem-3.2 {settle_boundary: not settling within the five steps fails, naming the totals} -body {
    ::femt::err {::stray_ledger::fem::settle_boundary -stack $::femt::two -tol 1e-9 -node_cap 20000 \
        -dir [file join $::tmp two_boundary]}
} -match regexp -result {^fem::settle_boundary: the boundary did not settle within 5 steps \(2 to 32 times the stack height 3 um\): totals met1 ([0-9.e-]+, ){4}[0-9.e-]+; met2 ([0-9.e-]+, ){4}[0-9.e-]+ F/m, -tol 1e-09$}

# The reference wires are on the lowest conductor by zbot and the top one by ztop,
# whatever the dict's order; -conductor replaces the lowest.
test fem-3.3 {the reference sections pick the lowest and the top conductor in both orders} -body {
    set c1 [dict get $::femt::two conductors]
    set c2 [dict create met2 [dict get $c1 met2] met1 [dict get $c1 met1]]
    list [dict get [::stray_ledger::fem::reference_section t $::femt::two "" ""] sections] \
        [dict get [::stray_ledger::fem::reference_section t [dict replace $::femt::two conductors $c2] "" ""] sections] \
        [dict get [::stray_ledger::fem::reference_section t $::femt::sky met1 0.14] sections]
} -result [list [list met1 [list [list ref met1 0 [expr {1.7361 - 1.3761}]]] met2 [list [list ref met2 0 [expr {2.3661 - 2.0061}]]]] \
               [list met1 [list [list ref met1 0 [expr {1.7361 - 1.3761}]]] met2 [list [list ref met2 0 [expr {2.3661 - 2.0061}]]]] \
               [list met1 {{ref met1 0 0.14}} met5 [list [list ref met5 0 [expr {6.6311 - 5.3711}]]]]]

# ---- 4. Limits ----------------------------------------------------------------------------

# One round wire (a = 0.5 um, centre 2 um high, boundary 100 um). Its meshes have 367,
# 477 and 654 nodes at refinements 0, 1, 2, and it converges at refinement 2 under the
# default -tol 0.002 (the totals move by 0.36%, then 0.12%). With a cap of 654 it
# passes; with 653 the mesh of refinement 2 is just past the cap.
set ::wire {{w circle 0 2 0.5}}
test fem-4.1 {node cap: a cap equal to the last mesh's nodes passes} -body {
    set r [::femt::solve -rects $::wire -stack $::femt::uniform -targets w -boundary 100 -node_cap 654 \
        -dir [file join $::tmp cap_at]]
    list [dict get $r w nodes] [dict get $r w refinements]
} -result {654 2}

test fem-4.2 {node cap: a mesh one node past the cap fails before getdp runs} -body {
    ::femt::err {::femt::solve -rects $::wire -stack $::femt::uniform -targets w -boundary 100 -node_cap 653 \
        -dir [file join $::tmp cap_past]}
} -result "fem::solve: the mesh in [file join $tmp cap_past L2_mesh] has 654 nodes, past the cap of 653 (near size 0.0625 um)"

test fem-4.3 {refinement count 1 with a tight tol: fails, naming the net and its last two totals} -body {
    ::femt::err {::femt::solve -rects $::wire -stack $::femt::uniform -targets w -boundary 100 -refinements 1 \
        -tol 1e-6 -dir [file join $::tmp noconv]}
} -match regexp -result {^fem::solve: net w did not converge within 1 refinements: its last two totals are 1\.04[0-9]+e-10 and 1\.04[0-9]+e-10 F/m \(0\.3[0-9]*% apart, -tol 1e-06\)$}

test fem-4.4 {runs at once: min(jobs, floor(4 GB / peak)), in both orders; a peak past 4 GB fails} -body {
    list [::stray_ledger::fem::width_for 8 1000000] [::stray_ledger::fem::width_for 2 100000] \
        [::stray_ledger::fem::width_for 8 3906250] \
        [::femt::err {::stray_ledger::fem::width_for 8 3906251}]
} -result {3 2 1 {fem: one getdp run at the node cap needs 3906251 kB, past the 4 GB budget (3906250 kB); lower -node_cap}}

test fem-4.5 {peak memory: measured at 90% to 100% of the cap, kept for the session} -body {
    set m [::stray_ledger::fem::peak_memory -node_cap 20000 -dir [file join $::tmp peak]]
    set again [::stray_ledger::fem::peak_memory -node_cap 15000 -dir [file join $::tmp peak_again]]
    list [expr {[dict get $m nodes] >= 18000 && [dict get $m nodes] <= 20000}] \
        [expr {[dict get $m kb] > 0}] [expr {$again eq $m}] [file exists [file join $::tmp peak_again]]
} -result {1 1 1 0}

test fem-4.6 {peak memory: the least measured cap at or above the one asked, in both orders} -body {
    list [::stray_ledger::fem::covering_peak {30000 big 20000 small} 15000] \
        [::stray_ledger::fem::covering_peak {20000 small 30000 big} 15000] \
        [::stray_ledger::fem::covering_peak {20000 small 30000 big} 25000] \
        [::stray_ledger::fem::covering_peak {20000 small 30000 big} 30001]
} -result {small small big {}}

# ---- 5. Tools and runs ---------------------------------------------------------------------

# path_with TOOLS...: a folder holding links to the named tools only.
proc ::femt::path_with {name args} {
    set bin [file join $::tmp $name]
    file delete -force $bin
    file mkdir $bin
    foreach t $args { file link -symbolic [file join $bin $t] [auto_execok $t] }
    return $bin
}
# with_path PATH SCRIPT: SCRIPT's error message under PATH.
proc ::femt::with_path {path script} {
    set save $::env(PATH)
    set ::env(PATH) $path
    try { return [uplevel 1 [list ::femt::err $script]] } finally { set ::env(PATH) $save }
}

test fem-5.1 {PATH emptied: fails, naming gmsh} -body {
    ::femt::with_path "" {::femt::solve -rects $::wire -stack $::femt::uniform -targets w -boundary 100 \
        -dir [file join $::tmp nopath]}
} -result {fem::solve: gmsh is not on PATH (Debian package gmsh)}

test fem-5.2 {gmsh on PATH but no getdp: fails, naming getdp} -body {
    ::femt::with_path [::femt::path_with onlygmsh gmsh] {::femt::solve -rects $::wire -stack $::femt::uniform \
        -targets w -boundary 100 -dir [file join $::tmp nogetdp]}
} -result {fem::solve: getdp is not on PATH (Debian package getdp)}

# fake_getdp NAME BODY: a stand-in getdp, written by the test, in front of the real one.
proc ::femt::fake_getdp {name body} {
    set bin [file join $::tmp $name]
    file delete -force $bin
    file mkdir $bin
    set f [open [file join $bin getdp] w]
    puts $f "#!/bin/sh\n# A stand-in getdp written by tests/fem.test: $name.\n$body"
    close $f
    file attributes [file join $bin getdp] -permissions 0755
    return "$bin:$::env(PATH)"
}

test fem-5.3 {a garbled getdp result fails, naming the run folder} -body {
    ::femt::with_path [::femt::fake_getdp garbled "[auto_execok getdp] \"\$@\"; s=\$?\nfor f in q_*.txt; do echo '0 1.0e-10x' > \$f; done\nexit \$s"] \
        {::femt::solve -rects $::wire -stack $::femt::uniform -targets w -boundary 100 -dir [file join $::tmp garbled]}
} -result "fem::solve: run [file join $tmp garbled L0_t1_w] failed: getdp left a garbled charge in q_201.txt: '0 1.0e-10x'"

test fem-5.4 {a charge left unset fails, naming the run folder} -body {
    ::femt::with_path [::femt::fake_getdp unset "[auto_execok getdp] \"\$@\"; s=\$?\nrm -f q_200.txt\nexit \$s"] \
        {::femt::solve -rects $::wire -stack $::femt::uniform -targets w -boundary 100 -dir [file join $::tmp unset]}
} -result "fem::solve: run [file join $tmp unset L0_t1_w] failed: getdp left no q_200.txt"

test fem-5.5 {a getdp run that exits non-zero fails, naming the run folder} -body {
    ::femt::with_path [::femt::fake_getdp status3 "exit 3"] \
        {::femt::solve -rects $::wire -stack $::femt::uniform -targets w -boundary 100 -dir [file join $::tmp status3]}
} -result "fem::solve: run [file join $tmp status3 L0_t1_w] failed: getdp exited with status 3"

test fem-5.6 {a getdp run that prints an error line fails, naming the run folder} -body {
    ::femt::with_path [::femt::fake_getdp errline "[auto_execok getdp] \"\$@\"; s=\$?\necho 'Error   : written by the stand-in'\nexit \$s"] \
        {::femt::solve -rects $::wire -stack $::femt::uniform -targets w -boundary 100 -dir [file join $::tmp errline]}
} -result "fem::solve: run [file join $tmp errline L0_t1_w] failed: getdp.log has error lines: Error   : written by the stand-in"

test fem-5.7 {charges that do not sum to zero fail, naming the run folder} -body {
    ::femt::with_path [::femt::fake_getdp unbalanced "[auto_execok getdp] \"\$@\"; s=\$?\necho '0 -1e-12' > q_200.txt\nexit \$s"] \
        {::femt::solve -rects $::wire -stack $::femt::uniform -targets w -boundary 100 -dir [file join $::tmp unbalanced]}
} -match glob -result "fem::solve: run [file join $tmp unbalanced L0_t1_w] failed: the charges do not sum to zero (target *"

# Two targets run at once (SL_JOBS 2). The stand-in getdp records its process id, fails
# at once in the first target's folder and sleeps in the second's: the call must fail
# on the first and end the second (its process gone, or a zombie awaiting its reaper),
# without waiting out the sleep.
test fem-5.8 {a failing run ends the runs still under way} -body {
    set path [::femt::fake_getdp killer "echo \$\$ > pid.txt\ncase \"\$PWD\" in *_t1_*) sleep 1; exit 3;; esac\nsleep 60\nexec [auto_execok getdp] \"\$@\""]
    set t0 [clock seconds]
    set msg [::femt::with_path $path {::femt::solve -rects {{a circle -1 2 0.5} {b circle 1 2 0.5}} \
        -stack $::femt::uniform -targets {a b} -boundary 20 -dir [file join $::tmp killer]}]
    set took [expr {[clock seconds] - $t0}]
    set pidfile [file join $::tmp killer L0_t2_b pid.txt]
    # SIGKILL is delivered asynchronously: on a loaded machine the process may still be
    # listed for a moment after the call returns, so its state is read up to 100 times,
    # 10 ms apart, until it is gone or a zombie.
    set gone 1
    if {[file exists $pidfile]} {
        set p [string trim [::stray_ledger::read_text $pidfile]]
        set st [file join /proc $p status]
        for {set i 0} {$i < 100} {incr i} {
            if {[catch {::stray_ledger::read_text $st} text] || [regexp -line {^State:\s+Z} $text]} { set gone 1; break }
            set gone 0
            after 10
        }
    }
    list $msg [expr {$took < 30}] $gone
} -result [list "fem::solve: run [file join $tmp killer L0_t1_a] failed: getdp exited with status 3" 1 1]

test fem-5.9 {a gmsh run that fails names its folder} -body {
    set bin [file join $::tmp fakegmsh]
    file delete -force $bin
    file mkdir $bin
    set f [open [file join $bin gmsh] w]
    puts $f "#!/bin/sh\n# A stand-in gmsh written by tests/fem.test.\necho 'Error   : written by the stand-in'\nexit 1"
    close $f
    file attributes [file join $bin gmsh] -permissions 0755
    ::femt::with_path "$bin:$::env(PATH)" {::femt::solve -rects $::wire -stack $::femt::uniform -targets w \
        -boundary 100 -dir [file join $::tmp fakegmsh_run]}
} -result "fem::solve: run [file join $tmp fakegmsh_run L0_mesh] failed: gmsh exited with status 1; gmsh.log has error lines: Error   : written by the stand-in"

# ---- 6. Parallel conductors (design review L2) --------------------------------------------

# pair_m1-like: victim between two aggressors on met1, 0.14 um wide and apart, 200 um
# along x; the victim drawn as two boxes that abut at x = 100.
set ::m1 {{agg1 met1 0 0 200 0.14} {victim met1 0 0.28 100 0.42} {victim met1 100 0.28 200 0.42}
          {agg2 met1 0 0.56 200 0.70}}

test fem-6.1 {check_parallel: a parallel triple gives the cross section, abutting boxes merged} -body {
    ::stray_ledger::fem::check_parallel -boxes $::m1 -net victim -along x -from 0 -to 200
} -result {{agg1 met1 0.0 0.14} {victim met1 0.28 0.42} {agg2 met1 0.56 0.7}}

test fem-6.2 {check_parallel: a met2 box crossing the compared length fails, naming net and conductor} -body {
    ::femt::err {::stray_ledger::fem::check_parallel -boxes [linsert $::m1 end {cross met2 49.93 -3 50.07 3.42}] \
        -net victim -along x -from 0 -to 200}
} -result {fem::check_parallel: net victim is not a cross section over x from 0.0 to 200.0 um: conductor cross on met2 is absent before x = 49.93 um and spans -3..3.42 um across the run after it (design review L2)}

test fem-6.3 {check_parallel: a neighbour that stops halfway fails; one outside the length does not} -body {
    list [::femt::err {::stray_ledger::fem::check_parallel -boxes [lreplace $::m1 3 3 {agg2 met1 0 0.56 120 0.70}] \
            -net victim -along x -from 0 -to 200}] \
        [::stray_ledger::fem::check_parallel -boxes [linsert $::m1 end {far met2 200 -3 210 3}] \
            -net victim -along x -from 0 -to 200]
} -result {{fem::check_parallel: net victim is not a cross section over x from 0.0 to 200.0 um: conductor agg2 on met1 spans 0.56..0.7 um across the run before x = 120 um and is absent after it (design review L2)} {{agg1 met1 0.0 0.14} {victim met1 0.28 0.42} {agg2 met1 0.56 0.7}}}

test fem-6.4 {check_parallel: runs along y; the net's own jog fails} -body {
    set ybox {{a met1 0 0 0.14 50} {b met1 0.28 0 0.42 50}}
    list [::stray_ledger::fem::check_parallel -boxes $ybox -net a -along y -from 0 -to 50] \
        [::femt::err {::stray_ledger::fem::check_parallel -boxes {{a met1 0 0 0.14 25} {a met1 0.1 25 0.24 50}} \
            -net a -along y -from 0 -to 50}]
} -result {{{a met1 0.0 0.14} {b met1 0.28 0.42}} {fem::check_parallel: net a is not a cross section over y from 0.0 to 50.0 um: its own boxes on met1 span 0..0.14 um across the run before y = 25 um and span 0.1..0.24 um across the run after it (design review L2)}}

test fem-6.5 {check_parallel: bad options and a net with no box fail} -body {
    list [::femt::err {::stray_ledger::fem::check_parallel -boxes $::m1 -net victim -along z -from 0 -to 200}] \
        [::femt::err {::stray_ledger::fem::check_parallel -boxes $::m1 -net victim -along x -from 200 -to 0}] \
        [::femt::err {::stray_ledger::fem::check_parallel -boxes $::m1 -net nosuch -along x -from 0 -to 200}] \
        [::femt::err {::stray_ledger::fem::check_parallel -boxes {{a met1 0 0 1}} -net a -along x -from 0 -to 1}]
} -result {{fem::check_parallel: -along 'z' must be x or y} {fem::check_parallel: -to 0.0 um is not beyond -from 200.0 um} {fem::check_parallel: net nosuch has no box in x from 0.0 to 200.0 um} {fem::check_parallel: box 'a met1 0 0 1' is not {net layer x0 y0 x1 y1}}}

# ---- 7. Sections and options ---------------------------------------------------------------

proc ::femt::bad {rects {stack ""} args} {
    if {$stack eq ""} { set stack $::femt::two }
    ::femt::err [list ::femt::solve -rects $rects -stack $stack -targets [lindex $rects 0 0] -boundary 10 \
        -dir [file join $::tmp bad] {*}$args]
}

test fem-7.1 {sections that cannot be solved fail, naming what is wrong} -body {
    list [::femt::bad {{a met1 0 0.14} {b met1 0.14 0.28}}] \
        [::femt::bad {{a met1 0 0.2} {b met1 0.1 0.3}}] \
        [::femt::bad {{a box 0 0 0.14 0.5}}] \
        [::femt::bad {{a met9 0 0.14}}] \
        [::femt::bad {{a met1 0.14 0}}] \
        [::femt::bad {{a met1 0 0.14 extra}}] \
        [::femt::bad {{a circle 0 0.4 0.5}}]
} -result {{fem::solve: conductors of nets a and b overlap or touch} {fem::solve: conductors of nets a and b overlap or touch} {fem::solve: rect {a box 0 0 0.14 0.5} of net a touches the ground plane z = 0, which would ground its net} {fem::solve: layer 'met9' is not a conductor or via of the stack} {fem::solve: rect {a met1 0.14 0} of net a is empty or inverted} {fem::solve: rect 'a met1 0 0.14 extra' is not {net LAYER x0 x1}, {net box x0 z0 x1 z1} or {net circle xc zc r}} {fem::solve: circle {a circle 0 0.4 0.5} of net a reaches the ground plane z = 0}}

# met1's shell grows 0.3 um on top, to 2.0361 um, into met2's shell (which starts at
# met2's bottom, 2.0061 um, and grows 0.05 um to the sides): with met2 offset by 0.1 um,
# the two conformal dielectrics meet in the dielectric at x 0.05 .. 0.1 um.
test fem-7.2 {conformal shells of different dielectrics that overlap fail} -body {
    set st [dict replace $::femt::two conformal {
        {name c1 conductor met1 er 7 sw_t 0 tw_t 0.3}
        {name c2 conductor met2 er 5 sw_t 0.05 tw_t 0.05}}]
    ::femt::bad {{a met1 0 0.14} {b met2 0.1 0.24}} $st
} -match glob -result {fem::solve: conformal dielectrics c1 and c2 overlap at x = * um, z = * um (net, layer, shell: *)}

test fem-7.3 {bad stacks fail, naming the bad value} -body {
    list [::femt::bad {{a met1 0 0.14}} [dict replace $::femt::two dielectrics {{name l zbot 0.1 ztop 3 er 4}}]] \
        [::femt::bad {{a met1 0 0.14}} [dict replace $::femt::two dielectrics {{name l zbot 0 ztop 3 er -4}}]] \
        [::femt::bad {{a met1 0 0.14}} [dict replace $::femt::two dielectrics {{name l zbot 0 ztop 3}}]] \
        [::femt::bad {{a met1 0 0.14}} [dict replace $::femt::two conformal {{name c conductor met7 er 7 sw_t 0 tw_t 0.1}}]] \
        [::femt::bad {{a met1 0 0.14}} [dict replace $::femt::two background_er 0]]
} -result {{fem::solve: dielectric l starts at z = 0.1 um, not at 0.0 um where the one below it ends} {fem::solve: dielectric l er '-4' must be greater than 0} {fem::solve: a dielectric of the stack has no er: 'name l zbot 0 ztop 3'} {fem::solve: conformal dielectric c wraps 'met7', which is not a conductor of the stack} {fem::solve: background_er '0' must be greater than 0}}

test fem-7.4 {bad options fail, naming the bad value} -body {
    set r {{a met1 0 0.14}}
    list [::femt::bad $r "" -tol 0] [::femt::bad $r "" -tol x] [::femt::bad $r "" -refinements 0] \
        [::femt::bad $r "" -refinements 1.5] [::femt::bad $r "" -node_cap -1] \
        [::femt::err {::femt::solve -rects $r -stack $::femt::two -targets z -boundary 10 -dir [file join $::tmp bad]}] \
        [::femt::err {::femt::solve -rects $r -stack $::femt::two -targets a -dir [file join $::tmp bad]}] \
        [::femt::err {::femt::solve -rects $r -stack $::femt::two -targets a -boundary 0 -dir [file join $::tmp bad]}]
} -result {{fem::solve: -tol '0' must be greater than 0} {fem::solve: -tol 'x' is not a number} {fem::solve: -refinements '0' must be an integer of at least 1} {fem::solve: -refinements '1.5' must be an integer of at least 1} {fem::solve: -node_cap '-1' must be an integer of at least 1} {fem::solve: target 'z' is not a net of -rects (a)} {fem::solve: option -boundary is required} {fem::solve: -boundary '0' must be greater than 0}}

# The first near size is half the smallest row or column of cells near the conductors
# (fem::section's feature): here the 0.14 um gap between the wires, against their 0.2 um
# width and 0.36 um thickness, in both orders of the rects.
test fem-7.5 {the smallest feature near the conductors, in both orders} -body {
    set r1 {{a met1 0 0.2} {b met1 0.34 0.54}}
    set r2 [lreverse $r1]
    list [::femt::within [dict get [::stray_ledger::fem::geometry t $r1 $::femt::two 10] feature] 0.14 1e-9] \
        [::femt::within [dict get [::stray_ledger::fem::geometry t $r2 $::femt::two 10] feature] 0.14 1e-9]
} -result {ok ok}

test fem-7.6 {templates: a parameter left unfilled fails} -body {
    ::femt::err {::stray_ledger::fem::fill section.geo {POINTS {} CURVES {}}}
} -match glob -result "fem: template * parameter @*@ was not filled"

cleanupTests
