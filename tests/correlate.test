# ==========================================================================================
# correlate.test  tests of the proofs and bench gates
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

read_kit -pdk sky130A -corner tt

# ------------------------------------------------------------------------------------------
# Errors, hand checks, unseen points and settling
# ------------------------------------------------------------------------------------------

test correlate-1 {point error: against max(ngspice, 40 ps): 10 ps off 100 ps is 10%} -body {
    format %.6f [::stray_ledger::point_error 110e-12 100e-12]
} -result 10.000000

test correlate-2 {point error below 40 ps: 2 ps off 20 ps is 5% of 40 ps, the specification's 2 ps} -body {
    format %.6f [::stray_ledger::point_error 22e-12 20e-12]
} -result 5.000000

test correlate-3 {point error: the sign does not matter} -body {
    format %.6f [::stray_ledger::point_error 90e-12 100e-12]
} -result 10.000000

test correlate-4 {the greatest error is picked right, unequal values in one order} -body {
    ::stray_ledger::greatest {{p1 0.5} {p2 4.9} {p3 1.2}}
} -result {p2 4.9}

test correlate-5 {the greatest error is picked right, the other order} -body {
    ::stray_ledger::greatest {{p3 1.2} {p2 4.9} {p1 0.5}}
} -result {p2 4.9}

test correlate-6 {the least ratio is picked right in both orders} -body {
    list [::stray_ledger::least {{l1 1.32} {l2 1.05} {l3 1.20}}] [::stray_ledger::least {{l3 1.20} {l2 1.05} {l1 1.32}}]
} -result {{l2 1.05} {l2 1.05}}

test correlate-7 {a greatest of nothing fails} -body {
    ::stray_ledger::greatest {}
} -returnCodes error -result {greatest: no values to pick from}

test correlate-8 {the playback deck's delay and slew, by hand: a linear 1 kohm driver into 100 fF} -body {
    # The inverting driver is a behavioural source vdd - v(in) behind 1 kohm; its input is
    # the deck's ramp of 10 ps 20-80% slew (T = 16.67 ps, 0-100%). For a ramp of duration T
    # into RC, after the ramp: u(t) = 1 - (RC/T)(exp(T/RC) - 1) exp(-t/RC), so
    #   t_x = RC ln(RC (exp(T/RC) - 1) / ((1 - x) T)), delay = t_50 - T/2, slew = RC ln 4.
    set vdd 1.8
    set slew 10e-12
    set T [expr {$slew / 0.6}]
    set R 1000.0
    set C 100e-15
    set RC [expr {$R * $C}]
    set t1 100e-12
    set t2 [expr {$t1 + $T + 2e-9}]
    set tstop [expr {$t2 + $T + 2e-9}]
    set deck [::stray_ledger::spice::fill [file join $::sl_root decks pi_playback.sp] [dict create \
        title "linear driver, hand check" load_measures "" includes [::stray_ledger::spice::kit_includes] vdd $vdd \
        driver_line "bdrv inx 0 V=$vdd-v(in)\nrdrv inx root $R" net_model "cload root 0 $C" \
        input_pwl [::stray_ledger::playback_pwl [dict create t_edge1 $t1 t_edge1_end [expr {$t1 + $T}] \
                       t_edge2 $t2 t_edge2_end [expr {$t2 + $T}] fine 0.1e-12 span 0.0] $vdd] \
        t_edge1 $t1 t_edge2 $t2 \
        v20 [expr {0.2*$vdd}] v50 [expr {0.5*$vdd}] v80 [expr {0.8*$vdd}] tstop $tstop \
        t_end [expr {$tstop - 1e-12}] tmax 0.1e-12]]
    set r [dict get [::stray_ledger::pool::run [file join $::env(SL_OUT) hand_playback] [list [list lin $deck]] \
        -expect {e1_t20 e1_t50 e1_t80}] lin]
    lassign [::stray_ledger::edge_figures $r e1 [expr {$t1 + $T / 2}]] delay slew
    set t50 [expr {$RC * log($RC * (exp($T / $RC) - 1) / (0.5 * $T))}]
    set hand_delay [expr {$t50 - $T / 2}]
    set hand_slew [expr {$RC * log(4)}]
    set ed [expr {abs($delay / $hand_delay - 1)}]
    set es [expr {abs($slew / $hand_slew - 1)}]
    if {$ed > 0.005 || $es > 0.005} {
        error "delay [expr {$delay*1e12}] ps (hand [expr {$hand_delay*1e12}]), slew [expr {$slew*1e12}] ps (hand [expr {$hand_slew*1e12}])"
    }
    list [expr {$ed < 0.005}] [expr {$es < 0.005}]
} -result {1 1}

test correlate-9 {the Elmore step proof, by hand: one resistor and one capacitor, ratio 1/ln 2} -body {
    set g [::stray_ledger::rc::uniform_ladder v 1000.0 200e-15 1]
    set r [::stray_ledger::proof_elmore v $g [dict create kind tree] [dict get $::stray_ledger::S kit]]
    set ratio [dict get $r ratio_min]
    set hand [expr {1 / log(2)}]
    if {abs($ratio / $hand - 1) > 0.005} { error "ratio $ratio, by hand $hand" }
    list [dict get $r worst] [expr {abs($ratio / $hand - 1) < 0.005}]
} -result {v.l1 1}

test correlate-10 {no unseen point of inv_4 is a value of its unseen axes or of its characterisation grid, and each lies inside the grid} -body {
    set hits {}
    foreach ax [list [::stray_ledger::grid::unseen_axes sky130_fd_sc_hd__inv_4] [::stray_ledger::grid::table_axes sky130_fd_sc_hd__inv_4]] {
        foreach p [::stray_ledger::grid::unseen_points sky130_fd_sc_hd__inv_4 86.86e-15] {
            foreach v [dict get $ax slew] { if {abs([dict get $p slew] / $v - 1) < 1e-9} { lappend hits [dict get $p id] } }
            foreach v [dict get $ax load] { if {abs([dict get $p total] / $v - 1) < 1e-9} { lappend hits [dict get $p id] } }
        }
    }
    set tab [::stray_ledger::grid::table_axes sky130_fd_sc_hd__inv_4]
    foreach p [::stray_ledger::grid::unseen_points sky130_fd_sc_hd__inv_4 86.86e-15] {
        if {[dict get $p total] >= [lindex [dict get $tab load] end] || [dict get $p slew] >= [lindex [dict get $tab slew] end]} {
            lappend hits outside:[dict get $p id]
        }
    }
    set hits
} -result {}

test correlate-11 {nine unseen points, the slews inside 10 ps to 1.5 ns, the loads from y1 up} -body {
    set pts [::stray_ledger::grid::unseen_points sky130_fd_sc_hd__inv_4 86.86e-15]
    set ax [::stray_ledger::grid::unseen_axes sky130_fd_sc_hd__inv_4]
    set ok 1
    foreach p $pts {
        if {[dict get $p slew] <= 10e-12 || [dict get $p slew] >= 1.5e-9} { set ok 0 }
        if {[dict get $p total] < 86.86e-15 || [dict get $p total] >= [lindex [dict get $ax load] end]} { set ok 0 }
    }
    list [llength $pts] $ok [format %.2f [expr {[dict get [lindex $pts 0] total]*1e15}]]
} -result {9 1 86.86}

test correlate-12 {a net whose y1 leaves one interval above it has no full set of points, and fails} -body {
    set ax [dict get [::stray_ledger::grid::unseen_axes sky130_fd_sc_hd__inv_4] load]
    set m [::stray_ledger::grid::midpoints $ax]
    # just past the last but one midpoint
    ::stray_ledger::grid::unseen_loads sky130_fd_sc_hd__inv_4 [expr {[lindex $m end-1] * 1.0001}]
} -returnCodes error -match glob -result {grid: net y1 * fF leaves 1 interval(s) of sky130_fd_sc_hd__inv_4's load axis above it; 2 are planned}

test correlate-13 {just below that limit, three loads} -body {
    set ax [dict get [::stray_ledger::grid::unseen_axes sky130_fd_sc_hd__inv_4] load]
    set m [::stray_ledger::grid::midpoints $ax]
    llength [::stray_ledger::grid::unseen_loads sky130_fd_sc_hd__inv_4 [expr {[lindex $m end-1] * 0.9999}]]
} -result 3

test correlate-14 {a cell with no unseen points fails, naming it and the drivers} -body {
    ::stray_ledger::grid::unseen_axes sky130_fd_sc_hd__nocell
} -returnCodes error -result {grid: no unseen points for cell sky130_fd_sc_hd__nocell; drivers: sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__clkbuf_8}

test correlate-14b {a cell with no characterisation grid fails, naming it and the cells that have one} -body {
    ::stray_ledger::grid::table_axes sky130_fd_sc_hd__nocell
} -returnCodes error -result {grid: no grid for cell sky130_fd_sc_hd__nocell; cells with a grid: sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__clkbuf_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__mux2i_2, sky130_fd_sc_hd__sdfxtp_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__dfxtp_1}

test correlate-15 {correlate before reduce_net fails, naming the command to run} -body {
    ::stray_ledger::clear reduce
    correlate -net w -points unseen
} -returnCodes error -result {correlate: no reduce in the session; run reduce_net first}

test correlate-16 {a driver pin 0.9% of VDD off its level before an edge counts as settled} -body {
    ::stray_ledger::settled {e1_level 1.7838 end_level 1.8} e1 rise pi p1 1.8
} -result {}

test correlate-17 {a driver pin 1.1% of VDD off its level before an edge fails, naming the point} -body {
    ::stray_ledger::settled {e1_level 1.7802 end_level 1.8} e1 rise pi p1 1.8
} -returnCodes error -result {correlate: point p1 (pi): the driver pin is at 1.780 V before the input rise edge, not settled}

test correlate-18 {a driver pin that does not end at its level fails} -body {
    ::stray_ledger::settled {e2_level 0.0 end_level 1.7} e2 fall full p4 1.8
} -returnCodes error -result {correlate: point p4 (full): the driver pin ends at 1.700 V, not settled}

test correlate-19 {clkbuf_8's nine unseen points lie inside its unseen axes and its characterisation grid, and none is a value of either} -body {
    set pts [::stray_ledger::grid::unseen_points sky130_fd_sc_hd__clkbuf_8 86.86e-15]
    set bad {}
    foreach ax [list [::stray_ledger::grid::unseen_axes sky130_fd_sc_hd__clkbuf_8] [::stray_ledger::grid::table_axes sky130_fd_sc_hd__clkbuf_8]] {
        foreach p $pts {
            foreach v [concat [dict get $ax slew] [dict get $ax load]] {
                if {abs([dict get $p slew] / $v - 1) < 1e-9 || abs([dict get $p total] / $v - 1) < 1e-9} { lappend bad [dict get $p id] }
            }
            if {[dict get $p total] >= [lindex [dict get $ax load] end]} { lappend bad [dict get $p id] }
        }
    }
    list [llength $pts] $bad
} -result {9 {}}

test correlate-20 {a non-inverting driver's pin is low before the input rises and at the end} -body {
    list [::stray_ledger::settled {e1_level 0.0 end_level 0.01} e1 rise pi p1 1.8 0] \
         [catch {::stray_ledger::settled {e1_level 1.8 end_level 0.0} e1 rise pi p1 1.8 0} m] $m
} -result {{} 1 {correlate: point p1 (pi): the driver pin is at 1.800 V before the input rise edge, not settled}}

test correlate-21 {a cell that is not a driver of liberty/grid.tcl fails, naming the drivers} -body {
    ::stray_ledger::grid::driver sky130_fd_sc_hd__nand3_1
} -returnCodes error -result {grid: sky130_fd_sc_hd__nand3_1 is not a driver; drivers: sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__clkbuf_8}

test correlate-22 {the receivers' side levels: the first switching state, and sdfxtp_1's D with the clock low and scan off} -body {
    list [::stray_ledger::receiver_side sky130_fd_sc_hd__nand3_1 A] [::stray_ledger::receiver_side sky130_fd_sc_hd__mux2i_2 A0] \
         [::stray_ledger::receiver_side sky130_fd_sc_hd__sdfxtp_1 D]
} -result {{B 1 C 1} {A1 0 S 0} {CLK 0 SCD 0 SCE 0}}

# ------------------------------------------------------------------------------------------
# Pi playback deck timing (review R4)
# ------------------------------------------------------------------------------------------

test correlate-23 {the playback window by hand: clkbuf_8 at 73.1 ps and 1033 fF, T_net 902.7 ps} -body {
    # liberty/grid.tcl: r_drive 945.822 ohm, r_fast 600.901 ohm, t_intrinsic 416.895 ps.
    #   ramp   = 73.1 ps / 0.6                                   = 121.83 ps
    #   tau    = 945.822 ohm x 1033 fF + 902.7 ps = 977.03 + 902.7 = 1879.73 ps
    #   window = 121.83 + 416.90 + 20 x 1879.73                  = 38133.41 ps
    #   edge   = ln 4 x 600.901 ohm x 1033 fF                    = 860.52 ps
    #   tmax   = edge / 50                                       = 17.21 ps
    # A first run has no span of fine steps (fine = tmax, span 0).
    # Edges: t_edge1 100 ps, t_edge1_end 221.83 ps, t_edge2 = 100 + window = 38233.41 ps,
    # t_edge2_end 38355.24 ps, tstop = 100 + 2 window = 76366.82 ps, t_end = tstop - 2 tmax
    # = 76332.40 ps.
    set t [::stray_ledger::playback_timing sky130_fd_sc_hd__clkbuf_8 73.1e-12 1033e-15 902.7e-12]
    set out {}
    foreach k {ramp tau window edge tmax fine span t_edge1 t_edge1_end t_edge2 t_edge2_end tstop t_end} {
        lappend out $k [format %.2f [expr {[dict get $t $k] * 1e12}]]
    }
    set out
} -result {ramp 121.83 tau 1879.73 window 38133.41 edge 860.52 tmax 17.21 fine 17.21 span 0.00 t_edge1 100.00 t_edge1_end 221.83 t_edge2 38233.41 t_edge2_end 38355.24 tstop 76366.82 t_end 76332.40}

test correlate-23b {a rerun's fine steps: every 1 ps through 300 ps of each edge, the ramp's own corners kept} -body {
    set t [::stray_ledger::playback_timing sky130_fd_sc_hd__clkbuf_8 73.1e-12 1033e-15 902.7e-12 1e-12 300e-12]
    set pwl [::stray_ledger::playback_pwl $t 1.8]
    set times {}
    foreach {tt v} $pwl { lappend times $tt }
    # corners of edge 1 from 100 to 400 ps: the ramp's 51 (100 to 221.83 ps, every
    # 2.4367 ps) and the fine grid's 300 (101 to 400 ps, every 1 ps); none coincide, since
    # the ramp's corners after 100 ps fall on no whole ps and the grid starts at 101 ps.
    set n1 [llength [lmap tt $times {expr {$tt >= 100e-12 && $tt <= 400.0001e-12 ? 1 : [continue]}}]]
    list [format %.2f [expr {[dict get $t fine]*1e12}]] [format %.2f [expr {[dict get $t span]*1e12}]] $n1 \
        [expr {[lsort -real $times] eq $times}] [lrange $pwl 0 3]
} -result {1.00 300.00 351 1 {0 0 1e-10 0}}

test correlate-24 {a point with a total load of 0 fails, naming the value} -body {
    ::stray_ledger::playback_timing sky130_fd_sc_hd__clkbuf_8 73.1e-12 0 902.7e-12
} -returnCodes error -result {correlate: sky130_fd_sc_hd__clkbuf_8: the point's total load is '0' F; it must be a number greater than 0}

test correlate-25 {a point with a negative input slew fails, naming the value} -body {
    ::stray_ledger::playback_timing sky130_fd_sc_hd__inv_4 -15e-12 100e-15 40e-12
} -returnCodes error -result {correlate: sky130_fd_sc_hd__inv_4: the point's input slew is '-15e-12' s; it must be a number greater than 0}

test correlate-26 {the input ramps as 50 collinear segments each: corners, first and last} -body {
    set pwl [::stray_ledger::playback_pwl [dict create t_edge1 100e-12 t_edge1_end 200e-12 t_edge2 1e-9 \
        t_edge2_end 1.1e-9 fine 1e-12 span 0.0] 1.8]
    # 0 0, then 51 corners a ramp: 1 + 2 x 51 = 103 pairs; the 26th corner of the first ramp
    # (pair 26) is half way, 150 ps at 0.9 V; the second ramp starts at pair 52.
    list [expr {[llength $pwl] / 2}] [lrange $pwl 0 3] [lrange $pwl 52 53] [lrange $pwl 104 105] [lrange $pwl end-1 end]
} -result {103 {0 0 1e-10 0} {1.5e-10 0.9} {1e-09 1.8} {1.1e-09 0}}

test correlate-27 {the net's greatest Elmore delay, by hand: a uniform line of R and C has R C / 2 at its far end} -body {
    # 10 segments of R/10, end caps C/20: the resistor k from the root sees (10 - k + 1/2) C/10
    # downstream, so the far end's Elmore is R C / 100 x sum (j + 1/2), j = 0..9, = R C / 2;
    # 1 kohm, 200 fF: 100 ps. The line's pi has R c_far = 0.48 R x 0.833 C = 0.4 R C, less.
    set g [::stray_ledger::rc::uniform_ladder v 1000.0 200e-15 10]
    set pi [::stray_ledger::rc::pi {*}[::stray_ledger::rc::admittance_moments $g]]
    format %.6f [expr {[::stray_ledger::net_elmore_max $g $pi] * 1e12}]
} -result 100.000000

# ------------------------------------------------------------------------------------------
# Step deck time step and two-pole figures (review R2)
# ------------------------------------------------------------------------------------------

test correlate-28 {the step deck's time step is fine: tmax 1.391 fs against a least delay of 0.2782 ps (1/100 is 2.782 fs)} -body {
    ::stray_ledger::step_tmax_next 1.391e-15 {{f.l1 0.2782e-12} {f.l2 0.776e-12}}
} -result {}

test correlate-29 {the step deck's time step is too coarse: 4.03 fs against 0.2782 ps; the next run takes 0.2782 ps / 200, in both orders} -body {
    list [format %.4e [::stray_ledger::step_tmax_next 4.03e-15 {{f.l1 0.2782e-12} {f.l2 0.776e-12}}]] \
         [format %.4e [::stray_ledger::step_tmax_next 4.03e-15 {{f.l2 0.776e-12} {f.l1 0.2782e-12}}]]
} -result {1.3910e-15 1.3910e-15}

test correlate-30 {a step delay of 0 fails, naming its load} -body {
    ::stray_ledger::step_tmax_next 1e-15 {{f.l1 0.2782e-12} {f.l3 0.0}}
} -returnCodes error -result {correlate: the simulated 50% step delay at f.l3 is '0.0' s; a delay must be greater than 0}

# Two nodes: root -R1- a (Ca, load l1) -R2- b (Cb, load l2); R1 = R2 = 100 ohm, Ca = 10 fF,
# Cb = 40 fF. Elmore at a: R1 (Ca + Cb) = 5 ps; at b: 5 + R2 Cb = 9 ps. The first tmax is 5 ps /
# 200 = 25 fs. By hand, the step response at a: den(s) = a s^2 + b s + 1 with a = R1 R2 Ca Cb =
# 4e-24 s^2, b = R1 Ca + R1 Cb + R2 Cb = 9e-12 s; poles p = (-9 -+ sqrt(65)) / 8 x 1e12 1/s;
# H_a(s) = (1 + s R2 Cb) / den(s), so v_a(t) = 1 + sum_i (1 + p_i R2 Cb) exp(p_i t) / (p_i a (p_i - p_j)).
# Its 50% time, by bisection below, is 1.391 ps: 1/100 of it is 13.9 fs, under 25 fs, so the deck
# runs again with tmax = t50 / 200 = 6.96 fs.
proc ::ctest_va {t} {
    set a 4e-24; set R2Cb 4e-12
    set p1 [expr {(-9 + sqrt(65)) / 8 * 1e12}]
    set p2 [expr {(-9 - sqrt(65)) / 8 * 1e12}]
    return [expr {1 + (1 + $p1 * $R2Cb) * exp($p1 * $t) / ($p1 * $a * ($p1 - $p2)) \
                    + (1 + $p2 * $R2Cb) * exp($p2 * $t) / ($p2 * $a * ($p2 - $p1))}]
}
proc ::ctest_two_node {} {
    set caps [dict create v.drv 0.0 v.a 10e-15 v.b 40e-15]
    set res [list {v.drv v.a 100.0} {v.a v.b 100.0}]
    set loads [dict create v.a [dict create cell "" pin "" cpin 0.0 label v.l1] v.b [dict create cell "" pin "" cpin 0.0 label v.l2]]
    return [dict create net v root v.drv caps $caps res $res couplings {} loads $loads]
}

test correlate-31 {the rerun rule in ngspice: the first tmax (25 fs) is too coarse for the 1.391 ps delay at v.l1; the second run meets 1/100} -body {
    set lo 0.0; set hi 10e-12
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {[::ctest_va $m] < 0.5} { set lo $m } else { set hi $m }
    }
    set hand $lo
    set r [::stray_ledger::proof_elmore v [::ctest_two_node] [dict create kind tree] [dict get $::stray_ledger::S kit]]
    set t50 [dict get $r least_t50]
    set err [expr {abs($t50 / $hand - 1)}]
    if {$err > 0.002} { error "simulated [expr {$t50*1e12}] ps, by hand [expr {$hand*1e12}] ps" }
    # The second run's tmax is the first run's measured delay / 200, within 1% of 6.96 fs.
    list [format %.3f [expr {$hand * 1e12}]] [dict get $r runs] [dict get $r least_t50_load] \
        [expr {[dict get $r tmax] <= $t50 / 100}] [expr {abs([dict get $r tmax] / ($hand / 200) - 1) < 0.01}] \
        [expr {[dict get $r t_rise] == [dict get $r tmax]}]
} -result {1.391 2 v.l1 1 1 1}

test correlate-32 {the rerun rule in ngspice: one segment, 1 kohm into 100 fF (Elmore 100 ps, delay 100 ps x ln 2 = 69.3 ps), is fine at the first tmax, 0.5 ps} -body {
    # uniform_ladder puts C/2 at each end: 100 fF at the root (driven) and 100 fF at the load.
    # The first tmax is 100 ps / 200 = 0.5 ps, under 69.3 ps / 100 = 0.693 ps: one run.
    set g [::stray_ledger::rc::uniform_ladder v 1000.0 200e-15 1]
    set r [::stray_ledger::proof_elmore v $g [dict create kind tree] [dict get $::stray_ledger::S kit]]
    list [dict get $r runs] [format %.3f [expr {[dict get $r tmax] * 1e12}]] [expr {[dict get $r tmax] <= [dict get $r least_t50] / 100}]
} -result {1 0.500 1}

test correlate-33 {the two-pole error in % of ngspice, no floor, by hand: 0.291 ps against 0.273 ps is 6.593%} -body {
    # 100 x 0.018 / 0.273 = 6.5934%; the floored figure is 100 x 0.018 / 40 = 0.045%.
    list [format %.4f [::stray_ledger::rel_error 0.291e-12 0.273e-12]] [format %.4f [::stray_ledger::point_error 0.291e-12 0.273e-12]]
} -result {6.5934 0.0450}

test correlate-34 {the greatest two-pole errors, unequal values, in both orders: floored and relative pick different loads} -body {
    # f.l1: 0.291 against 0.273 ps: 6.5934% of ngspice, 0.045% floored.
    # f.l2: 20.5 against 20.0 ps: 2.5% of ngspice, 100 x 0.5 / 40 = 1.25% floored.
    set a [::stray_ledger::twopole_errors {{f.l1 0.291e-12 0.273e-12} {f.l2 20.5e-12 20.0e-12}}]
    set b [::stray_ledger::twopole_errors {{f.l2 20.5e-12 20.0e-12} {f.l1 0.291e-12 0.273e-12}}]
    lmap d [list $a $b] {list [dict get $d rel_worst] [format %.4f [dict get $d rel_err_pct]] \
        [dict get $d worst] [format %.4f [dict get $d err_pct]] [format %.4f [dict get $d rows f.l2 rel_err_pct]]}
} -result {{f.l1 6.5934 f.l2 1.2500 2.5000} {f.l1 6.5934 f.l2 1.2500 2.5000}}

test correlate-35 {a relative error against a delay of 0 fails} -body {
    ::stray_ledger::rel_error 0.291e-12 0.0
} -returnCodes error -result {rel_error: the reference is '0.0' and the model '0.291e-12'; a relative error needs a finite model and a reference that is a finite number other than 0}

# ------------------------------------------------------------------------------------------
# Review R4's failing case, clkbuf_8 on line_m1
# ------------------------------------------------------------------------------------------

test correlate-36 {clkbuf_8 on line_m1 at 73.1 ps and 1033 fF: both edges measured and settled, with the pi and the full net} -body {
    load_structure -gds [file join $::sl_root tests cases line_m1.gds] -cell line_m1
    extract_rc -cell line_m1 -with magic
    set red [reduce_net -net w]
    set r [::stray_ledger::proof_pi w [dict get $red graph] [dict get $::stray_ledger::S kit] sky130_fd_sc_hd__clkbuf_8 \
        [list [dict create id r4 slew 73.1e-12 total 1033e-15]]]
    # Settled: the pin within 1% of vdd (18 mV) of its rail before each edge and at the end;
    # clkbuf_8 does not invert, so low before the rise and at the end, high before the fall.
    set out {}
    foreach row [dict get $r rows] {
        set want [expr {[dict get $row edge] eq "rise" ? 0.0 : 1.8}]
        set ok 1
        foreach m {pi full} {
            if {abs([dict get $row levels $m] - $want) > 0.018 || abs([dict get $row end_levels $m]) > 0.018} { set ok 0 }
            foreach k {delay slew} { if {!([dict get $row ${k}_$m] > 0)} { set ok 0 } }
        }
        lappend out [dict get $row edge] $ok
    }
    set out
} -result {rise 1 fall 1}

test correlate-37 {a given point below the net's own y1 fails, naming the load} -body {
    set red [dict get $::stray_ledger::S reduce w]
    ::stray_ledger::proof_pi w [dict get $red graph] [dict get $::stray_ledger::S kit] sky130_fd_sc_hd__clkbuf_8 \
        [list [dict create id q1 slew 73.1e-12 total 50e-15]]
} -returnCodes error -match glob -result {correlate: point q1: total load 50.0000 fF is below net w's own y1, 8*.* fF}

test correlate-38 {the settle check shared by both decks: 0.99% of vdd off a level passes, 1.01% fails, on either side} -body {
    list [::stray_ledger::at_level 1.78218 1.8 1.8] [::stray_ledger::at_level 1.78182 1.8 1.8] \
         [::stray_ledger::at_level 0.01782 0.0 1.8] [::stray_ledger::at_level 0.01818 0.0 1.8]
} -result {1 0 1 0}

test correlate-39 {a bench gate: the left-out item is named and skipped, the greatest of the others picked in both orders} -body {
    list [::stray_ledger::left_out_gate pi_delay {{line_m1/w/p1 4.2} {cross_m1m2/a/p7 8.3} {line_m1/w/p3 4.7}} 5 {cross_m1m2/a/p7} {line_m1 cross_m1m2}] \
         [::stray_ledger::left_out_gate pi_delay {{line_m1/w/p3 4.7} {cross_m1m2/a/p7 8.3} {line_m1/w/p1 4.2}} 5 {cross_m1m2/a/p7} {line_m1 cross_m1m2}]
} -result {{line_m1/w/p3 4.7} {line_m1/w/p3 4.7}}

test correlate-40 {a bench gate: a left-out item just inside its bound fails; one just past it is left out} -body {
    list [catch {::stray_ledger::left_out_gate pi_delay {{a/x 1.0} {b/y 5.0}} 5 {b/y} {a b}} m] $m \
         [::stray_ledger::left_out_gate pi_delay {{a/x 1.0} {b/y 5.001}} 5 {b/y} {a b}]
} -result {1 {pi_delay b/y is left out (signoff/pending) but meets its bound: 5.000 against 5} {a/x 1.0}}

test correlate-41 {a bench gate: a left-out item that the run lacks fails, unless its structure was not run} -body {
    list [catch {::stray_ledger::left_out_gate pi_delay {{a/x 1.0}} 5 {b/y} {a b}} m] $m \
         [::stray_ledger::left_out_gate pi_delay {{a/x 1.0}} 5 {b/y} {a}]
} -result {1 {pi_delay b/y is left out (signoff/pending) but this run has no such figure} {a/x 1.0}}

# ------------------------------------------------------------------------------------------
# Receivers' load by edge (issue 9)
# ------------------------------------------------------------------------------------------

test correlate-42 {a characterised receiver takes its pin capacitance from the project's Liberty, by edge} -body {
    set rc [::stray_ledger::receiver_capacitance sky130_fd_sc_hd__nand3_1 A]
    set lib [::stray_ledger::liberty::read_file [file join $::sl_root liberty sky130_tt.lib]]
    list [dict get $rc source] \
        [expr {abs([dict get $rc rise] / ([::stray_ledger::liberty::pin_capacitance $lib sky130_fd_sc_hd__nand3_1 A rise] * 1e-12) - 1) < 1e-12}] \
        [expr {abs([dict get $rc fall] / ([::stray_ledger::liberty::pin_capacitance $lib sky130_fd_sc_hd__nand3_1 A fall] * 1e-12) - 1) < 1e-12}]
} -result {liberty 1 1}

test correlate-43 {a receiver with no Liberty keeps its charge over swing, the same on both edges (sdfxtp_1 with its grid taken away for the test)} -setup {
    set ::saved_ff [dict get $::stray_ledger::grid::cells sky130_fd_sc_hd__sdfxtp_1]
    dict unset ::stray_ledger::grid::cells sky130_fd_sc_hd__sdfxtp_1
} -body {
    set rc [::stray_ledger::receiver_capacitance sky130_fd_sc_hd__sdfxtp_1 D]
    list [dict get $rc source] [expr {[dict get $rc rise] == [dict get $rc fall]}] [expr {[dict get $rc rise] > 1e-15}]
} -cleanup {
    dict set ::stray_ledger::grid::cells sky130_fd_sc_hd__sdfxtp_1 $::saved_ff
} -result {ngspice 1 1}

test correlate-44 {a characterised receiver whose Liberty file is missing fails, naming the file} -body {
    ::stray_ledger::project_liberty reduce_net [file join $::sl_root build tests no_such_dir sky130_tt.lib]
} -returnCodes error -match glob -result {reduce_net: the project's Liberty sky130_tt.lib is missing*}

test correlate-45 {each input edge takes the pi of its receivers' edge: cpin_rise 2 fF, cpin_fall 20 fF} -body {
    # inv_4 inverts: its input rising (e1) drives the receivers down, so e1 runs on the pi
    # with 20 fF at the load, e2 on the pi with 2 fF; the two decks differ in c_far.
    set g [::stray_ledger::rc::uniform_ladder q 1000.0 50e-15 4]
    set ld [dict get $g loads q.l1]
    dict set ld cell sky130_fd_sc_hd__nand3_1
    dict set ld pin A
    dict set ld cpin 2e-15
    dict set ld cpin_rise 2e-15
    dict set ld cpin_fall 20e-15
    dict set g loads q.l1 $ld
    set r [::stray_ledger::proof_pi q $g [dict get $::stray_ledger::S kit] sky130_fd_sc_hd__inv_4 \
        [list [dict create id q1 slew 100e-12 total 100e-15]]]
    set dir [::stray_ledger::out_dir decks pi_playback q sky130_fd_sc_hd__inv_4]
    set cf {}
    foreach m {pi pi2} {
        set f [open [file join $dir q1_$m deck.sp]]; set t [read $f]; close $f
        regexp -line {^cfar far 0 (\S+)} $t -> c
        lappend cf $c
    }
    list [lmap row [dict get $r rows] { dict get $row receiver_edge }] [expr {[lindex $cf 0] > [lindex $cf 1]}]
} -result {{fall rise} 1}

test correlate-46 {the full deck measures each load: on a 4-segment line the load's 50% comes after the pin's and its slew is not below the pin's, both edges; with decks {full} no pi deck runs} -body {
    set g [::stray_ledger::rc::uniform_ladder q 1000.0 50e-15 4]
    set ld [dict get $g loads q.l1]
    dict set ld cell sky130_fd_sc_hd__nand3_1
    dict set ld pin A
    dict set ld cpin 2e-15
    dict set ld cpin_rise 2e-15
    dict set ld cpin_fall 2e-15
    dict set g loads q.l1 $ld
    set r [::stray_ledger::proof_pi q $g [dict get $::stray_ledger::S kit] sky130_fd_sc_hd__inv_4 \
        [list [dict create id q2 slew 100e-12 total 100e-15]] {full}]
    set dir [::stray_ledger::out_dir decks pi_playback q sky130_fd_sc_hd__inv_4]
    set out {}
    foreach row [dict get $r rows] {
        set l [dict get $row loads_full q.l1]
        lappend out [dict get $row edge] [expr {[dict get $l delay] > [dict get $row delay_full]}] \
            [expr {[dict get $l slew] >= [dict get $row slew_full]}] [dict exists $row delay_pi]
    }
    lappend out [file exists [file join $dir q2_pi]]
} -result {rise 1 1 0 fall 1 1 0 0}

test correlate-47 {decks without full, or with a name that is not a deck, fail} -body {
    set g [::stray_ledger::rc::uniform_ladder q 1000.0 50e-15 4]
    set ld [dict get $g loads q.l1]
    dict set ld cell sky130_fd_sc_hd__nand3_1
    dict set ld pin A
    dict set ld cpin_rise 2e-15
    dict set ld cpin_fall 2e-15
    dict set g loads q.l1 $ld
    set k [dict get $::stray_ledger::S kit]
    set p [list [dict create id q3 slew 100e-12 total 100e-15]]
    list [catch {::stray_ledger::proof_pi q $g $k sky130_fd_sc_hd__inv_4 $p {pi}} m1] $m1 \
         [catch {::stray_ledger::proof_pi q $g $k sky130_fd_sc_hd__inv_4 $p {full two}} m2] $m2
} -result {1 {correlate: decks 'pi' lacks full, the reference} 1 {correlate: decks 'full two': a deck is pi or full}}

# ------------------------------------------------------------------------------------------
# Gates refuse garbled values (review R8)
# ------------------------------------------------------------------------------------------

test correlate-48 {a gate fails on NaN, naming its row, in both senses, first and not first} -body {
    set out {}
    foreach sense {max min} {
        lappend out [catch {::stray_ledger::left_out_gate drive_slew {{a/x 3.0} {a/y NaN} {a/z 4.0}} 10 {} {a} $sense} m] $m
        lappend out [catch {::stray_ledger::left_out_gate drive_slew {{a/y NaN} {a/x 3.0}} 10 {} {a} $sense} m] $m
    }
    set out
} -result {1 {drive_slew gate: row a/y has the value 'NaN', not a finite number} 1 {drive_slew gate: row a/y has the value 'NaN', not a finite number} 1 {drive_slew gate: row a/y has the value 'NaN', not a finite number} 1 {drive_slew gate: row a/y has the value 'NaN', not a finite number}}

test correlate-49 {a gate fails on an empty value, naming its row, in both senses, first and not first} -body {
    set out {}
    foreach sense {max min} {
        lappend out [catch {::stray_ledger::left_out_gate drive_slew {{a/x 3.0} {a/z {}}} 10 {} {a} $sense} m] $m
        lappend out [catch {::stray_ledger::left_out_gate drive_slew {{a/z {}} {a/x 3.0}} 10 {} {a} $sense} m] $m
    }
    set out
} -result {1 {drive_slew gate: row a/z has the value '', not a finite number} 1 {drive_slew gate: row a/z has the value '', not a finite number} 1 {drive_slew gate: row a/z has the value '', not a finite number} 1 {drive_slew gate: row a/z has the value '', not a finite number}}

test correlate-50 {the review's case: {a/x 3.0} {a/y NaN} {a/z {}} fails in both senses; a left-out row that is garbled fails too} -body {
    list [catch {::stray_ledger::left_out_gate drive_slew {{a/x 3.0} {a/y NaN} {a/z {}}} 10 {} {a}} m1] $m1 \
         [catch {::stray_ledger::left_out_gate drive_slew {{a/x 3.0} {a/y NaN} {a/z {}}} 10 {} {a} min} m2] $m2 \
         [catch {::stray_ledger::left_out_gate drive_slew {{a/x 3.0} {a/y Inf}} 10 {a/y} {a}} m3] $m3
} -result {1 {drive_slew gate: row a/y has the value 'NaN', not a finite number} 1 {drive_slew gate: row a/y has the value 'NaN', not a finite number} 1 {drive_slew gate: row a/y has the value 'Inf', not a finite number}}

test correlate-51 {greatest and least fail on a value that is not a finite number, first and not first} -body {
    set out {}
    foreach pick {greatest least} {
        foreach items {{{p1 1.0} {p2 {}}} {{p2 {}} {p1 1.0}} {{p1 1.0} {p2 NaN}} {{p2 abc} {p1 1.0}}} {
            lappend out [catch {::stray_ledger::$pick $items} m] $m
        }
    }
    set out
} -result {1 {greatest: row p2 has the value '', not a finite number} 1 {greatest: row p2 has the value '', not a finite number} 1 {greatest: row p2 has the value 'NaN', not a finite number} 1 {greatest: row p2 has the value 'abc', not a finite number} 1 {least: row p2 has the value '', not a finite number} 1 {least: row p2 has the value '', not a finite number} 1 {least: row p2 has the value 'NaN', not a finite number} 1 {least: row p2 has the value 'abc', not a finite number}}

test correlate-52 {a gate whose bound is not a number fails} -body {
    ::stray_ledger::left_out_gate drive_slew {{a/x 3.0}} {} {} {a}
} -returnCodes error -result {drive_slew gate: bound '' is not a finite number}

# ------------------------------------------------------------------------------------------
# No defaulted pin capacitance (review R9)
# ------------------------------------------------------------------------------------------

test correlate-53 {a load's pin capacitance by edge; a load with no fall capacitance fails, naming the load and edge} -body {
    set ld [dict create cell sky130_fd_sc_hd__nand3_1 pin A label q.l1 cpin 2e-15 cpin_rise 2e-15]
    list [::stray_ledger::load_cpin q q.4 $ld rise] \
         [catch {::stray_ledger::load_cpin q q.4 $ld fall} m] $m
} -result {2e-15 1 {net q: load q.4 (q.l1) has no cpin_fall: its fall pin capacitance is not in the reduction, and the other edge's is not taken for it}}

test correlate-54 {edge_graph: each load's cpin becomes its edge's capacitance plus the extra load, by hand} -body {
    set g [::stray_ledger::rc::uniform_ladder q 1000.0 50e-15 4]
    dict set g loads q.l1 [dict create cell "" pin "" label q.l1 cpin 2e-15 cpin_rise 2e-15 cpin_fall 3e-15]
    list [dict get [::stray_ledger::edge_graph $g rise] loads q.l1 cpin] \
         [format %.3g [dict get [::stray_ledger::edge_graph $g fall 5e-15] loads q.l1 cpin]]
} -result {2e-15 8e-15}

test correlate-55 {proof 1 on a load with no fall capacitance fails before any deck, naming the load and edge} -body {
    set g [::stray_ledger::rc::uniform_ladder q 1000.0 50e-15 4]
    set ld [dict get $g loads q.l1]
    dict set ld cell sky130_fd_sc_hd__nand3_1
    dict set ld pin A
    dict set ld cpin 2e-15
    dict set ld cpin_rise 2e-15
    dict set g loads q.l1 $ld
    ::stray_ledger::proof_pi q $g [dict get $::stray_ledger::S kit] sky130_fd_sc_hd__inv_4 \
        [list [dict create id q4 slew 100e-12 total 100e-15]]
} -returnCodes error -match glob -result {net q: load q.* has no cpin_fall: *}

# ------------------------------------------------------------------------------------------
# OpenSTA's Elmore gate by case name (review R7)
# ------------------------------------------------------------------------------------------

# One point, both output edges, one load w.l1 (OpenSTA's pin w_l1/A). ELMORE is a dict
# CASE/EDGE -> the Elmore OpenSTA returned there; a value of "missing" leaves it out.
proc ::sta_case {elmore} {
    set ng [dict create rows {}]
    foreach edge {rise fall} {
        dict lappend ng rows [dict create id p1 out_edge $edge delay_pin 50e-12 slew_pin 60e-12 \
            loads [dict create w.l1 [dict create wire 10e-12 delay 60e-12 ramp_delay 20e-12 ramp_delay_pincap 19e-12]]]
    }
    set st [dict create]
    foreach case {reduced_dmp full_dmp full_arnoldi} {
        foreach edge {rise fall} {
            set load [dict create wire 11e-12 arrival 61e-12]
            set el [dict get $elmore $case/$edge]
            if {$el ne "missing"} { dict set load elmore $el }
            dict set st $case p1 w $edge [dict create delay 51e-12 slew 61e-12 loads [dict create w_l1/A $load]]
        }
    }
    return [::stray_ledger::sta_compare w sky130_fd_sc_hd__inv_4 $ng $st [dict create w.l1 w_l1/A]]
}
set ::sta_good [dict create reduced_dmp/rise 25e-12 reduced_dmp/fall 0.0 full_dmp/rise 25e-12 full_dmp/fall 24e-12 \
    full_arnoldi/rise 0.0 full_arnoldi/fall 0.0]

test correlate-56 {proof 3's Elmore gate: the dmp cases' judged loads enter, full_arnoldi and the reduced falling output by name do not} -body {
    set items [dict get [::sta_case $::sta_good] items]
    list [lmap it [dict get $items elmore] { lindex $it 0 }] [format %.4f [lindex [lindex [dict get $items elmore] 0] 1]]
} -result {{reduced_dmp/p1/rise/w.l1 full_dmp/p1/rise/w.l1 full_dmp/p1/fall/w.l1} 1.2500}

test correlate-57 {proof 3's Elmore gate: a planted 0.0 in a dmp case fails, naming the load} -body {
    set out {}
    foreach at {full_dmp/fall reduced_dmp/rise} {
        lappend out [catch {::sta_case [dict replace $::sta_good $at 0.0]} m] $m
    }
    set out
} -result {1 {proof 3: net w, full_dmp p1 output fall, load w.l1: OpenSTA's Elmore is '0.0', not a delay above 0} 1 {proof 3: net w, reduced_dmp p1 output rise, load w.l1: OpenSTA's Elmore is '0.0', not a delay above 0}}

test correlate-58 {proof 3's Elmore gate: a missing or negative Elmore in a dmp case fails too} -body {
    list [catch {::sta_case [dict replace $::sta_good full_dmp/rise missing]} m1] $m1 \
         [catch {::sta_case [dict replace $::sta_good full_dmp/rise -1e-12]} m2] $m2
} -result {1 {proof 3: net w, full_dmp p1 output rise, load w.l1: OpenSTA's Elmore is '', not a delay above 0} 1 {proof 3: net w, full_dmp p1 output rise, load w.l1: OpenSTA's Elmore is '-1e-12', not a delay above 0}}

test correlate-59 {point, slew and relative errors fail on a figure that is not a finite number} -body {
    list [catch {::stray_ledger::point_error NaN 50e-12} m1] $m1 \
         [catch {::stray_ledger::slew_error 50e-12 Inf} m2] $m2 \
         [catch {::stray_ledger::rel_error 1e-12 NaN} m3] $m3
} -result {1 {point_error: 'NaN' is not a finite number (model 'NaN', reference '50e-12')} 1 {slew_error: 'Inf' is not a finite number (model '50e-12', reference 'Inf')} 1 {rel_error: the reference is 'NaN' and the model '1e-12'; a relative error needs a finite model and a reference that is a finite number other than 0}}

test correlate-60 {a gate whose every row is left out fails, naming the figure} -body {
    ::stray_ledger::left_out_gate pi_delay {{a/x 6.0}} 5 {a/x} {a}
} -returnCodes error -result {pi_delay gate: every row is left out (signoff/pending), so nothing is gated}

test correlate-61 {network lines: load capacitance for every load or for none; a load left out fails} -body {
    set g [::ctest_two_node]
    set all [lindex [::stray_ledger::network_lines $g [dict create v.a 1e-15 v.b 2e-15]] 0]
    set none [lindex [::stray_ledger::network_lines $g {}] 0]
    list [lsearch -all -inline $all c*] [lsearch -all -inline $none c*] \
         [catch {::stray_ledger::network_lines $g [dict create v.a 1e-15]} m] $m
} -result {{{c1 n1 0 1.1e-14} {c2 n2 0 4.2e-14}} {{c1 n1 0 1e-14} {c2 n2 0 4e-14}} 1 {network_lines: net v: no load capacitance for v.b}}

test correlate-62 {proof 3's comparison takes every point of ngspice's rows from OpenSTA's merged figures; a point they lack fails, naming it} -body {
    set ng [dict create rows {}]
    set st [dict create]
    foreach id {p1 p2} {
        dict lappend ng rows [dict create id $id out_edge rise delay_pin 50e-12 slew_pin 60e-12 loads {}]
        foreach case {reduced_dmp full_dmp full_arnoldi} { dict set st $case $id w rise [dict create delay 51e-12 slew 61e-12 loads {}] }
    }
    set keys [lmap it [dict get [::stray_ledger::sta_compare w sky130_fd_sc_hd__inv_4 $ng $st {}] items driver_delay] { lindex $it 0 }]
    dict unset st full_dmp p2
    list $keys [catch {::stray_ledger::sta_compare w sky130_fd_sc_hd__inv_4 $ng $st {}} m] $m
} -result {{reduced_dmp/p1/rise full_dmp/p1/rise full_arnoldi/p1/rise reduced_dmp/p2/rise full_dmp/p2/rise full_arnoldi/p2/rise} 1 {proof 3: net w, full_dmp: OpenSTA gave no figures for point p2 output rise}}

cleanupTests
