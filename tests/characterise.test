# ==========================================================================================
# characterise.test  characterise's logic, figures, writer and sample
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval ::stray_ledger::char {}
set ::char_dir [file join $::env(SL_OUT) characterise_test]
file mkdir $::char_dir

# truth_of INPUTS OUTPUT EXPR: a truth dict as char::truth returns it, the output's
# values over char::states INPUTS from the Tcl expression EXPR of the input names.
proc truth_of {inputs output body} {
    set vals {}
    foreach st [::stray_ledger::char::states $inputs] {
        set v [apply [list $inputs "expr {($body) ? 1 : 0}"] {*}[dict values $st]]
        lappend vals $v
    }
    return [dict create inputs $inputs outputs [list $output] values [dict create $output $vals]]
}

# probe_list D: five probes, every one {rise D fall D}.
proc probe_list {rise fall} {
    set out {}
    for {set k 0} {$k < 5} {incr k} { lappend out [dict create rise $rise fall $fall] }
    return $out
}

# ---------------------------------------------------------------------------------------
# char::function

test characterise-1.1 {function: an inverter, values {1 0} over A, is !A} -body {
    ::stray_ledger::char::function characterise sky130_fd_sc_hd__inv_4 {A} {1 0}
} -result {!A}

test characterise-1.2 {function: a buffer, values {0 1} over A, is A} -body {
    ::stray_ledger::char::function characterise sky130_fd_sc_hd__buf_1 {A} {0 1}
} -result {A}

test characterise-1.3 {function: nand3, 0 only at A=B=C=1, is !A | !B | !C (3 literals against !(A&B&C)'s 3: the 1s on a tie)} -body {
    ::stray_ledger::char::function characterise sky130_fd_sc_hd__nand3_1 {A B C} {1 1 1 1 1 1 1 0}
} -result {!A | !B | !C}

test characterise-1.4 {function: a221oi, Y = !((A1&A2)|(B1&B2)|C1), is the complement of its 0s' sum of products} -body {
    set t [truth_of {A1 A2 B1 B2 C1} Y {!(($A1 && $A2) || ($B1 && $B2) || $C1)}]
    ::stray_ledger::char::function characterise sky130_fd_sc_hd__a221oi_1 {A1 A2 B1 B2 C1} [dict get $t values Y]
} -result {!((A1&A2) | (B1&B2) | C1)}

test characterise-1.5 {function: an output at 1 in every state fails, naming the cell} -body {
    ::stray_ledger::char::function characterise sky130_fd_sc_hd__conb_1 {A B} {1 1 1 1}
} -returnCodes error -result {characterise: sky130_fd_sc_hd__conb_1 has a constant output; it has no function to characterise}

# ---------------------------------------------------------------------------------------
# char::arcs

test characterise-2.1 {arcs: nand3 has three negative_unate arcs, each with one side state, A's {B 1 C 1}} -body {
    set t [dict create inputs {A B C} outputs Y values {Y {1 1 1 1 1 1 1 0}}]
    ::stray_ledger::char::arcs characterise sky130_fd_sc_hd__nand3_1 $t
} -result {{pin A out Y sense negative_unate states {{B 1 C 1}}} {pin B out Y sense negative_unate states {{A 1 C 1}}} {pin C out Y sense negative_unate states {{A 1 B 1}}}}

test characterise-2.2 {arcs: a buffer's one arc is positive_unate with an empty side state} -body {
    set t [dict create inputs {A} outputs X values {X {0 1}}]
    ::stray_ledger::char::arcs characterise sky130_fd_sc_hd__buf_1 $t
} -result {{pin A out X sense positive_unate states {{}}}}

test characterise-2.3 {arcs: a non-unate input (an XOR's A) gives two arcs, positive_unate where B is 0 and negative_unate where B is 1} -body {
    set t [dict create inputs {A B} outputs X values {X {0 1 1 0}}]
    ::stray_ledger::char::arcs characterise sky130_fd_sc_hd__xor2_1 $t
} -result {{pin A out X sense positive_unate states {{B 0}}} {pin A out X sense negative_unate states {{B 1}}} {pin B out X sense positive_unate states {{A 0}}} {pin B out X sense negative_unate states {{A 1}}}}

test characterise-2.5 {arcs: mux2i's S (Y = !(S ? A1 : A0)) has both output edges for each of its edges: rising Y where A0 & !A1, falling Y where !A0 & A1} -body {
    # states in char::states order over {A0 A1 S}, A0 the most significant bit
    set vals {}
    foreach st [::stray_ledger::char::states {A0 A1 S}] {
        dict with st {}
        lappend vals [expr {!($S ? $A1 : $A0)}]
    }
    set out {}
    foreach a [::stray_ledger::char::arcs characterise mux2i [dict create inputs {A0 A1 S} outputs Y values [list Y $vals]]] {
        if {[dict get $a pin] eq "S"} {
            lappend out [dict get $a sense] [lmap st [dict get $a states] { ::stray_ledger::char::when $st }]
        }
    }
    set out
} -result {positive_unate A0&!A1 negative_unate !A0&A1}

test characterise-2.6 {when_states: a Liberty when holds the states it allows, in char::states order} -body {
    lmap st [::stray_ledger::char::when_states {(A2&!B1&!B2&!C1) | (A2&B1&!B2&!C1)} {A2 B1 B2 C1}] { ::stray_ledger::char::when $st }
} -result {A2&!B1&!B2&!C1 A2&B1&!B2&!C1}

test characterise-2.7 {when_states: a name that is not a side pin, an unclosed parenthesis and a stray character fail} -body {
    list [catch {::stray_ledger::char::when_states {A&Q} {A B}} m1] $m1 \
         [catch {::stray_ledger::char::when_states {(A&B} {A B}} m2] $m2 \
         [catch {::stray_ledger::char::when_states {A+B} {A B}} m3] $m3
} -result {1 {characterise: when "A&Q" names Q, which is not one of A, B} 1 {characterise: when "(A&B" has an unclosed parenthesis} 1 {characterise: when "A+B" holds '+', which Liberty's boolean here does not read}}

test characterise-2.8 {check_when: an arc whose when matches its simulated states passes; a when that allows a state never simulated fails, naming it} -body {
    set ok {pin A1 out Y when {A2&!B1&!B2&!C1} states {{A2 1 B1 0 B2 0 C1 0}}}
    set bad {pin A1 out Y when {A2&!B1&!C1} states {{A2 1 B1 0 B2 0 C1 0}}}
    list [::stray_ledger::char::check_when a221oi $ok] [catch {::stray_ledger::char::check_when a221oi $bad} m] $m
} -result {{} 1 {characterise: a221oi A1 to Y: when "A2&!B1&!C1" allows A2&!B1&B2&!C1, a side state that was not simulated for this arc}}

test characterise-2.9 {check_when: a state simulated for an arc that its when does not allow fails, naming it} -body {
    ::stray_ledger::char::check_when a221oi {pin A1 out Y when {A2&!B1&!B2&!C1} states {{A2 1 B1 0 B2 0 C1 0} {A2 1 B1 1 B2 0 C1 0}}}
} -returnCodes error -result {characterise: a221oi A1 to Y: side state A2&B1&!B2&!C1 was simulated for this arc, but its when "A2&!B1&!B2&!C1" does not allow it}

test characterise-2.4 {arcs: a221oi's A1 arc has the 3 side states with A2=1, B1&B2=0 and C1=0, in char::states order} -body {
    # B1 B2 in {00 01 10}: 3 states; 11 would hold Y at 0.
    set t [truth_of {A1 A2 B1 B2 C1} Y {!(($A1 && $A2) || ($B1 && $B2) || $C1)}]
    set a [lindex [::stray_ledger::char::arcs characterise sky130_fd_sc_hd__a221oi_1 $t] 0]
    list [dict get $a pin] [dict get $a sense] [dict get $a states]
} -result {A1 negative_unate {{A2 1 B1 0 B2 0 C1 0} {A2 1 B1 0 B2 1 C1 0} {A2 1 B1 1 B2 0 C1 0}}}

# ---------------------------------------------------------------------------------------
# char::group_states

test characterise-3.1 {group_states: two states 10% apart at every probe make two groups, the slower (110 ps) first} -body {
    # |110 - 100| / 110 = 9.1% of the greater, above 5%.
    ::stray_ledger::char::group_states [list [list A [probe_list 100e-12 100e-12]] \
                                             [list B [probe_list 110e-12 110e-12]]]
} -result {{states B rise B fall B} {states A rise A fall A}}

test characterise-3.2 {group_states: the same two states in the other order give the same groups, the slower first} -body {
    ::stray_ledger::char::group_states [list [list A [probe_list 110e-12 110e-12]] \
                                             [list B [probe_list 100e-12 100e-12]]]
} -result {{states A rise A fall A} {states B rise B fall B}}

test characterise-3.3 {group_states: 4.9% of the greater apart (95.1 ps against 100 ps) stays one group, its edges from the slower state} -body {
    list [::stray_ledger::char::group_states [list [list A [probe_list 95.1e-12 95.1e-12]] \
                                                   [list B [probe_list 100e-12 100e-12]]]] \
         [::stray_ledger::char::group_states [list [list B [probe_list 100e-12 100e-12]] \
                                                   [list A [probe_list 95.1e-12 95.1e-12]]]]
} -result {{{states {B A} rise B fall B}} {{states {B A} rise B fall B}}}

test characterise-3.4 {group_states: one group whose rise-slowest (A, 100 ps) and fall-slowest (B, 100 ps) states differ} -body {
    # Scores over 5 probes: A 5 x (1 + 0.96) = 9.80, B 5 x (0.97 + 1) = 9.85; B first.
    ::stray_ledger::char::group_states [list [list A [probe_list 100e-12 96e-12]] \
                                             [list B [probe_list 97e-12 100e-12]]]
} -result {{states {B A} rise A fall B}}

test characterise-3.5 {group_states: 5.1% apart on the fall edge at one probe only (94.9 ps against 100 ps) splits} -body {
    set a [probe_list 100e-12 100e-12]
    set b [probe_list 100e-12 100e-12]
    lset b 3 [dict create rise 100e-12 fall 94.9e-12]
    list [::stray_ledger::char::group_states [list [list A $a] [list B $b]]] \
         [::stray_ledger::char::group_states [list [list B $b] [list A $a]]]
} -result {{{states A rise A fall A} {states B rise B fall B}} {{states A rise A fall A} {states B rise B fall B}}}

test characterise-3.6 {group_states: an empty list fails} -body {
    ::stray_ledger::char::group_states {}
} -returnCodes error -result {characterise: no side state to group}

test characterise-3.7 {group_states: a state with 4 probes against 5 fails, naming it and both counts} -body {
    ::stray_ledger::char::group_states [list [list A [probe_list 100e-12 100e-12]] \
                                             [list B&C [lrange [probe_list 100e-12 100e-12] 0 3]]]
} -returnCodes error -result {characterise: side state B&C has 4 probe(s), not 5}

# ---------------------------------------------------------------------------------------
# char::probe_points

test characterise-4.1 {probe_points: a 10 x 10 grid's four corners and its centre {5 5}} -body {
    ::stray_ledger::char::probe_points {1 2 3 4 5 6 7 8 9 10} {1 2 3 4 5 6 7 8 9 10}
} -result {{0 0} {0 9} {9 0} {9 9} {5 5}}

# ---------------------------------------------------------------------------------------
# char::delay_result

# Hand measurements: vdd 1.8 V; both copies' input edges at 1 ns, the end at 3 ns (a
# window of 2 ns); copy 1's output at LEVEL1 as its rising input starts and END1 at the
# end, copy 2's at LEVEL2 as its falling input starts and END2 at the end.
proc hand_meas {level1 level2 end1 end2} {
    return [dict create \
        e1_level $level1 e1_t20 1.02e-9 e1_t50 1.03e-9 e1_t80 1.04e-9 e1_slew -20e-12 \
        e1_delay 30e-12 e1_q -20e-15 e1_i_static -1e-6 e1_end $end1 \
        e2_level $level2 e2_t20 1.03e-9 e2_t50 1.04e-9 e2_t80 1.055e-9 e2_slew 25e-12 \
        e2_delay 40e-12 e2_q -50e-15 e2_i_static -0.5e-6 e2_end $end2]
}
set ::hand_tm [dict create t_edge1 1e-9 t_end 3e-9]

# fig F: a delay_result dict with its numbers to 6 significant digits.
proc fig {f} {
    set out {}
    foreach e {rise fall} {
        lappend out $e [lmap k {delay transition energy} { format %.6g [dict get $f $e $k] }]
    }
    lappend out fastest [format %.6g [dict get $f fastest]]
    return $out
}

test characterise-5.1 {delay_result: negative_unate maps e1 (input rising) to fall and e2 to rise; energies by hand} -body {
    # fall (e1): E = -1.8 V x (-20 fC - (-1 uA x 2 ns)) = -1.8 x (-18 fC) = 32.4 fJ.
    # rise (e2): E = -1.8 V x (-50 fC - (-0.5 uA x 2 ns)) - 10 fF x (1.8 V)^2
    #             = 1.8 x 49 fC - 32.4 fJ = 88.2 - 32.4 = 55.8 fJ.
    set arc [dict create pin A out Y sense negative_unate]
    fig [::stray_ledger::char::delay_result characterise sky130_fd_sc_hd__inv_4 $arc \
        [hand_meas 1.8 0.0 0.0 1.8] $::hand_tm 10e-15 1.8 deck.sp]
} -result {rise {4e-11 2.5e-11 5.58e-14} fall {3e-11 2e-11 3.24e-14} fastest 2e-11}

test characterise-5.2 {delay_result: positive_unate maps e1 to rise and e2 to fall; energies by hand} -body {
    # A load of 5 fF. rise (e1): E = 1.8 V x 18 fC - 5 fF x (1.8 V)^2 = 32.4 - 16.2 = 16.2 fJ.
    # fall (e2): E = 1.8 V x 49 fC = 88.2 fJ.
    set arc [dict create pin A out X sense positive_unate]
    fig [::stray_ledger::char::delay_result characterise sky130_fd_sc_hd__buf_1 $arc \
        [hand_meas 0.0 1.8 1.8 0.0] $::hand_tm 5e-15 1.8 deck.sp]
} -result {rise {3e-11 2e-11 1.62e-14} fall {4e-11 2.5e-11 8.82e-14} fastest 2e-11}

test characterise-5.3 {delay_result: the output 0.9% of vdd (16.2 mV) off its rail before each edge is accepted} -body {
    set arc [dict create pin A out Y sense negative_unate]
    fig [::stray_ledger::char::delay_result characterise sky130_fd_sc_hd__inv_4 $arc \
        [hand_meas [expr {1.8 - 0.0162}] 0.0162 0.0162 [expr {1.8 - 0.0162}]] $::hand_tm 10e-15 1.8 deck.sp]
} -result {rise {4e-11 2.5e-11 5.58e-14} fall {3e-11 2e-11 3.24e-14} fastest 2e-11}

test characterise-5.4 {delay_result: the output 1.1% of vdd (19.8 mV) below vdd before the rising input fails, naming the deck} -body {
    set arc [dict create pin A out Y sense negative_unate]
    set deck [file join $::char_dir A.Y.s00.c00 deck.sp]
    ::stray_ledger::char::delay_result characterise sky130_fd_sc_hd__inv_4 $arc \
        [hand_meas [expr {1.8 - 0.0198}] 0.0 0.0 1.8] $::hand_tm 10e-15 1.8 $deck
} -returnCodes error -result "characterise: sky130_fd_sc_hd__inv_4 A to Y: the output is at 1.780 V as the input's rising edge starts, not at 1.800 V (deck [file join $::char_dir A.Y.s00.c00 deck.sp])"

test characterise-5.5 {delay_result: the output 1.1% of vdd above 0 V before the falling input fails, naming the deck} -body {
    set arc [dict create pin A out Y sense negative_unate]
    ::stray_ledger::char::delay_result characterise sky130_fd_sc_hd__inv_4 $arc \
        [hand_meas 1.8 0.0198 0.0 1.8] $::hand_tm 10e-15 1.8 run/deck.sp
} -returnCodes error -result {characterise: sky130_fd_sc_hd__inv_4 A to Y: the output is at 0.020 V as the input's falling edge starts, not at 0.000 V (deck run/deck.sp)}

test characterise-5.6 {delay_result: an output that ends at 0.9 V, not at its rail of 1.8 V, fails, naming the deck} -body {
    set arc [dict create pin A out Y sense negative_unate]
    ::stray_ledger::char::delay_result characterise sky130_fd_sc_hd__inv_4 $arc \
        [hand_meas 1.8 0.0 0.0 0.9] $::hand_tm 10e-15 1.8 run/deck.sp
} -returnCodes error -result {characterise: sky130_fd_sc_hd__inv_4 A to Y: the output is at 0.900 V at the end of the input's falling edge, not at 1.800 V (deck run/deck.sp)}

# ---------------------------------------------------------------------------------------
# The Liberty writer, read back

# hand_table BASE K: a 2 x 3 table of distinct values with 9 significant digits, so that
# the file's 6 are a rounding of each.
proc hand_table {base k} {
    set rows {}
    for {set i 0} {$i < 2} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            lappend row [expr {$base * (1.0 + 0.123456789 * (3 * $i + $j) + 0.0111111111 * $k)}]
        }
        lappend rows $row
    }
    return $rows
}

# hand_cell: a cell data dict as char::cell_data returns it, for an a21oi (Y = !((A1&A2)|B1)):
# A1's arc with one when, B1's in two groups, the first of two when strings.
proc hand_cell {} {
    set arcs {}
    set k 0
    foreach {pin ws} {A1 {A2&!B1} B1 {!A1&!A2 !A1&A2} B1 {A1&!A2}} {
        set tables [dict create]
        foreach t {cell_rise cell_fall rise_transition fall_transition} {
            dict set tables $t [hand_table 23.4567891e-12 [incr k]]
        }
        foreach t {rise_power fall_power} {
            dict set tables $t [hand_table 4.56789123e-15 [incr k]]
        }
        lappend arcs [dict create pin $pin out Y sense negative_unate when $ws tables $tables]
    }
    set leak {}
    set v 1.23456789e-9
    foreach st [::stray_ledger::char::states {A1 A2 B1}] {
        lappend leak [dict create when [::stray_ledger::char::when $st] value $v]
        set v [expr {$v * 1.37}]
    }
    return [dict create cell sky130_fd_sc_hd__a21oi_1 area 5.004 function {Y {!((A1&A2) | B1)}} \
        inputs {A1 A2 B1} outputs {Y} \
        caps [dict create A1 {rise 1.71234567e-15 fall 1.69876543e-15 capacitance 1.70555555e-15} \
                          A2 {rise 1.81234567e-15 fall 1.79876543e-15 capacitance 1.80555555e-15} \
                          B1 {rise 2.31234567e-15 fall 2.29876543e-15 capacitance 2.30555555e-15}] \
        arcs $arcs leakage $leak \
        axes {slew {1.0e-11 1.5e-9} load {5.0e-16 1.23456789e-14 2.0e-13}} \
        max_capacitance 2.0e-13]
}
set ::hand_kit {corner tt lib tt_025C_1v80 vdd 1.8 temp 25 pdk sky130A cell_library sky130_fd_sc_hd}

# near A B: A (read back) equals B (as written, SI over the file's unit) to 6 significant
# digits: |A - B| at most 5e-6 of |B|, with a margin for the division.
proc near {a b} {
    return [expr {abs($a - $b) <= 5.000001e-6 * abs($b)}]
}

test characterise-6.1 {Liberty read back: every table value of every arc equals what was written within 6 significant digits (ns, pJ)} -body {
    set d [hand_cell]
    set lib [::stray_ledger::liberty::parse [::stray_ledger::char::liberty $::hand_kit [list $d] ""]]
    set pin [::stray_ledger::liberty::pin [::stray_ledger::liberty::cell $lib sky130_fd_sc_hd__a21oi_1] Y]
    set bad {}
    set n 0
    foreach arc [dict get $d arcs] {
        set ws [dict get $arc when]
        set w [expr {[llength $ws] == 1 ? [lindex $ws 0] : [join [lmap x $ws { string cat ( $x ) }] { | }]}]
        set tg [::stray_ledger::liberty::timing $pin [dict get $arc pin] $w]
        set pg [::stray_ledger::liberty::internal_power $pin [dict get $arc pin] $w]
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set scale [expr {[string match *power $t] ? 1e-12 : 1e-9}]
            set g [lindex [::stray_ledger::liberty::groups [lindex [expr {[string match *power $t] ? $pg : $tg}] 0] $t] 0]
            set read [dict get [::stray_ledger::liberty::table $g $lib] values]
            foreach rr $read rw [dict get $arc tables $t] {
                foreach vr $rr vw $rw {
                    incr n
                    if {![near [expr {$vr * $scale}] $vw]} { lappend bad "[dict get $arc pin] $w $t: $vr against $vw" }
                }
            }
        }
    }
    # 3 arcs x 6 tables x 6 values.
    list $n [expr {[llength $bad] ? $bad : "ok"}]
} -result {108 ok}

test characterise-6.2 {Liberty read back: index_1 and index_2 of every table are the axes in ns and pF, with the templates' variables} -body {
    set d [hand_cell]
    set lib [::stray_ledger::liberty::parse [::stray_ledger::char::liberty $::hand_kit [list $d] ""]]
    set pin [::stray_ledger::liberty::pin [::stray_ledger::liberty::cell $lib sky130_fd_sc_hd__a21oi_1] Y]
    set seen {}
    foreach type {timing internal_power} {
        foreach g [::stray_ledger::liberty::groups $pin $type] {
            foreach s [dict get $g groups] {
                set t [::stray_ledger::liberty::table $s $lib]
                set k [list [dict get $t variable_1] [dict get $t variable_2] [dict get $t index_1] [dict get $t index_2]]
                if {$k ni $seen} { lappend seen $k }
            }
        }
    }
    set seen
} -result {{input_net_transition total_output_net_capacitance {0.01 1.5} {0.0005 0.0123457 0.2}} {input_transition_time total_output_net_capacitance {0.01 1.5} {0.0005 0.0123457 0.2}}}

test characterise-6.3 {Liberty read back: each arc's when strings, timing_sense and the pin's function} -body {
    set lib [::stray_ledger::liberty::parse [::stray_ledger::char::liberty $::hand_kit [list [hand_cell]] ""]]
    set pin [::stray_ledger::liberty::pin [::stray_ledger::liberty::cell $lib sky130_fd_sc_hd__a21oi_1] Y]
    set out [list [::stray_ledger::liberty::attr $pin function]]
    foreach g [::stray_ledger::liberty::groups $pin timing] {
        lappend out [list [::stray_ledger::liberty::attr $g related_pin] [::stray_ledger::liberty::attr $g when] \
            [::stray_ledger::liberty::attr $g timing_sense] [::stray_ledger::liberty::attr $g timing_type]]
    }
    foreach g [::stray_ledger::liberty::groups $pin internal_power] {
        lappend out [list [::stray_ledger::liberty::attr $g related_pin] [::stray_ledger::liberty::attr $g when]]
    }
    set out
} -result {{!((A1&A2) | B1)} {A1 A2&!B1 negative_unate combinational} {B1 {(!A1&!A2) | (!A1&A2)} negative_unate combinational} {B1 A1&!A2 negative_unate combinational} {A1 A2&!B1} {B1 {(!A1&!A2) | (!A1&A2)}} {B1 A1&!A2}}

test characterise-6.4 {Liberty read back: area, pin capacitances in pF, max_capacitance, nom_voltage and nom_temperature} -body {
    set lib [::stray_ledger::liberty::parse [::stray_ledger::char::liberty $::hand_kit [list [hand_cell]] ""]]
    set c [::stray_ledger::liberty::cell $lib sky130_fd_sc_hd__a21oi_1]
    set out [list [::stray_ledger::liberty::attr $c area]]
    foreach p {A1 A2 B1} {
        set g [::stray_ledger::liberty::pin $c $p]
        lappend out [list [::stray_ledger::liberty::attr $g capacitance] \
            [::stray_ledger::liberty::pin_capacitance $lib sky130_fd_sc_hd__a21oi_1 $p rise] \
            [::stray_ledger::liberty::pin_capacitance $lib sky130_fd_sc_hd__a21oi_1 $p fall]]
    }
    lappend out [::stray_ledger::liberty::attr [::stray_ledger::liberty::pin $c Y] max_capacitance]
    lappend out [::stray_ledger::liberty::conditions $lib]
} -result {5.004 {0.00170556 0.00171235 0.00169877} {0.00180556 0.00181235 0.00179877} {0.00230556 0.00231235 0.00229877} 0.2 {nom_voltage 1.8 nom_temperature 25 nom_process 1}}

test characterise-6.5 {Liberty read back: leakage_power per state in nW with its when, cell_leakage_power their mean} -body {
    # Values 1.23456789 nW x 1.37^k, k = 0..7; the mean is their sum / 8.
    set d [hand_cell]
    set lib [::stray_ledger::liberty::parse [::stray_ledger::char::liberty $::hand_kit [list $d] ""]]
    set c [::stray_ledger::liberty::cell $lib sky130_fd_sc_hd__a21oi_1]
    set bad {}
    set sum 0.0
    foreach g [::stray_ledger::liberty::groups $c leakage_power] l [dict get $d leakage] {
        set sum [expr {$sum + [dict get $l value]}]
        if {[::stray_ledger::liberty::attr $g when] ne [dict get $l when]
                || ![near [expr {[::stray_ledger::liberty::attr $g value] * 1e-9}] [dict get $l value]]} {
            lappend bad "[::stray_ledger::liberty::attr $g when] [::stray_ledger::liberty::attr $g value]"
        }
    }
    set mean [expr {$sum / 8}]
    list [llength [::stray_ledger::liberty::groups $c leakage_power]] \
        [expr {[llength $bad] ? $bad : "ok"}] \
        [near [expr {[::stray_ledger::liberty::attr $c cell_leakage_power] * 1e-9}] $mean] \
        [dict get [::stray_ledger::liberty::units $lib] power_W]
} -result {8 ok 1 1e-9}

# ---------------------------------------------------------------------------------------
# char::run_pool with ngspice

# A step of 1 V at 1 ns through R into C; t50 the capacitor's 50% crossing.
set ::rc_template {* RC step: R @r@ into C @c@
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out @r@
C1 out 0 @c@
.tran 1p 10n 0 10p
.meas tran t50 WHEN v(out)=0.5 RISE=1
@extra@
.end
}

test characterise-7.1 {run_pool: an RC deck (1 kohm, 1 pF) whose expect names t80, which it never prints, fails naming the deck} -body {
    set dir [file join $::char_dir pool1]
    set deck [::stray_ledger::spice::fill $::rc_template {r 1k c 1p extra {}}]
    ::stray_ledger::char::run_pool $dir [list [dict create name rc deck $deck expect {t50 t80}]]
} -returnCodes error -result "characterise: run 'rc' printed no t80 (deck [file join $::char_dir pool1 rc deck.sp])"

test characterise-7.2 {run_pool: the same deck with expect t50 returns t50 = 1 ns + R C ln 2 = 1.693 ns within 1%} -body {
    set dir [file join $::char_dir pool2]
    set deck [::stray_ledger::spice::fill $::rc_template {r 1k c 1p extra {}}]
    set r [::stray_ledger::char::run_pool $dir [list [dict create name rc deck $deck expect {t50}]]]
    set want [expr {1.0005e-9 + 1e3 * 1e-12 * log(2)}]
    expr {abs([dict get $r rc t50] / $want - 1) < 0.01 ? "ok" : "t50 [dict get $r rc t50] s, want $want s"}
} -result ok

test characterise-7.3 {run_pool: a .meas WHEN v(out)=2 V, a level the 1 V step never reaches, fails naming deck.sp} -body {
    set dir [file join $::char_dir pool3]
    set deck [::stray_ledger::spice::fill $::rc_template {r 1k c 1p extra {.meas tran never WHEN v(out)=2 RISE=1}}]
    ::stray_ledger::char::run_pool $dir [list [dict create name rc deck $deck expect {t50 never}]]
} -returnCodes error -match glob -result "pool::run: run 'rc' failed (deck [file join $::char_dir pool3 rc deck.sp]): measurement 'never' failed*"

# ---------------------------------------------------------------------------------------
# The command's checks, and the area from the kit's LEF (these need read_kit)

read_kit -pdk sky130A -corner tt

test characterise-8.1 {characterise: a cell that no netlist holds fails, naming it} -body {
    characterise -cells sky130_fd_sc_hd__nokit_1 -corner tt -out [file join $::char_dir nokit.lib]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nokit_1*}

test characterise-8.2 {characterise: -corner ss while the session is at tt fails, naming both} -body {
    characterise -cells sky130_fd_sc_hd__inv_4 -corner ss -out [file join $::char_dir ss.lib]
} -returnCodes error -result {characterise: -corner 'ss' is not the session's corner tt (read_kit)}

test characterise-8.3 {characterise: an unknown option fails, naming it} -body {
    characterise -cells sky130_fd_sc_hd__inv_4 -corner tt -out [file join $::char_dir x.lib] -speed 1
} -returnCodes error -result {characterise: unknown option '-speed'; options are -cells, -corner, -out, -label, -sample}

test characterise-9.1 {lef_area: inv_4 is 2.300 um x 2.720 um = 6.256 um^2 (the kit's LEF SIZE)} -body {
    format %.6f [::stray_ledger::char::lef_area characterise sky130_fd_sc_hd__inv_4]
} -result 6.256000

test characterise-9.2 {lef_area: a cell the LEF lacks fails, naming it and the LEF} -body {
    ::stray_ledger::char::lef_area characterise sky130_fd_sc_hd__nokit_1
} -returnCodes error -result {characterise: cell sky130_fd_sc_hd__nokit_1 has no MACRO in the kit's LEF sky130_fd_sc_hd.lef}

test characterise-10.1 {a leakage run whose log shows the transient operating point is not converged; a log without it is} -body {
    set d [file join $::env(SL_OUT) leak_conv]
    file mkdir $d/bad $d/good
    set f [open $d/bad/run.log w]; puts $f "Warning: source stepping failed\nNote: Transient op started\np_leak = -6.26317e-07"; close $f
    set f [open $d/good/run.log w]; puts $f "Doing analysis at TEMP = 25.000000\np_leak = 3.456935e-12"; close $f
    list [::stray_ledger::char::leak_converged characterise mux2i A0&!A1&S $d/good] \
         [::stray_ledger::char::leak_converged characterise mux2i A0&!A1&S $d/bad]
} -result {1 0}

test characterise-10.2 {a leakage folder with no run.log fails} -body {
    ::stray_ledger::char::leak_converged characterise mux2i A0 [file join $::env(SL_OUT) leak_conv nothing]
} -returnCodes error -match glob -result {characterise: mux2i leakage at A0: no run.log in *}

# ---------------------------------------------------------------------------------------
# CI's sample

test characterise-11.1 {sample_spec: nand2_1's subset in the sample, none outside it, none for inv_4, which runs whole} -body {
    list [::stray_ledger::char::sample_spec sky130_fd_sc_hd__nand2_1 1] \
         [::stray_ledger::char::sample_spec sky130_fd_sc_hd__nand2_1 0] \
         [::stray_ledger::char::sample_spec sky130_fd_sc_hd__inv_4 1]
} -result {{slew {0 5 9} load {0 5 9}} {} {}}

test characterise-11.2 {sample_axes: indices 0, 5 and 9 of 10-point axes pick the first, sixth and last values; more indices keep their order; no subset keeps the axes} -body {
    set axes [dict create slew {10 11 12 13 14 15 16 17 18 19} load {20 21 22 23 24 25 26 27 28 29}]
    list [::stray_ledger::char::sample_axes $axes {slew {0 5 9} load {0 5 9}}] \
         [::stray_ledger::char::sample_axes $axes {slew {0 2 5 9} load {0 5 7 9}}] \
         [expr {[::stray_ledger::char::sample_axes $axes {}] eq $axes}]
} -result {{slew {10 15 19} load {20 25 29}} {slew {10 12 15 19} load {20 25 27 29}} 1}

test characterise-11.3 {sample_axes: index 10 of a 10-point axis, index -1 and a garbled index fail, naming the axis} -body {
    set axes [dict create slew {10 11 12 13 14 15 16 17 18 19} load {20 21 22 23 24 25 26 27 28 29}]
    lmap spec {{slew {0 5 9 10} load {0 5 9}} {slew {0 5 9} load {-1 0 5 9}} {slew {0 five 5 9} load {0 5 9}}} {
        list [catch {::stray_ledger::char::sample_axes $axes $spec} m] $m
    }
} -result {{1 {characterise: the sample's slew index '10' is outside the grid's 10 points}} {1 {characterise: the sample's load index '-1' is outside the grid's 10 points}} {1 {characterise: the sample's slew index 'five' is outside the grid's 10 points}}}

test characterise-11.4 {sample_axes: a subset without the first, the centre (5 of 10) or the last point fails, naming the index; with all three it passes} -body {
    set axes [dict create slew {10 11 12 13 14 15 16 17 18 19} load {20 21 22 23 24 25 26 27 28 29}]
    set out [lmap spec {{slew {1 5 9} load {0 5 9}} {slew {0 5 9} load {0 4 9}} {slew {0 5 8} load {0 5 9}}} {
        list [catch {::stray_ledger::char::sample_axes $axes $spec} m] $m
    }]
    lappend out [dict get [::stray_ledger::char::sample_axes $axes {slew {0 4 5 9} load {0 5 9}}] slew]
} -result {{1 {characterise: the sample's slew indices {1 5 9} lack 0; a sample keeps the first, centre and last}} {1 {characterise: the sample's load indices {0 4 9} lack 5; a sample keeps the first, centre and last}} {1 {characterise: the sample's slew indices {0 5 8} lack 9; a sample keeps the first, centre and last}} {10 14 15 19}}

# ten by ten, every entry different
proc hundred_table {offset} {
    set table {}
    for {set i 0} {$i < 10} {incr i} {
        set row {}
        for {set j 0} {$j < 10} {incr j} { lappend row [expr {$offset + 100 * $i + $j}] }
        lappend table $row
    }
    return $table
}

test characterise-11.5 {table_slice: every table of every arc cut to rows 0, 5, 9 and columns 0, 5, 9, on tables whose entries all differ; the axes with them} -body {
    set d [dict create cell c axes [dict create slew {10 11 12 13 14 15 16 17 18 19} load {20 21 22 23 24 25 26 27 28 29}] \
        arcs [list [dict create pin A tables [dict create cell_rise [hundred_table 0] rise_transition [hundred_table 1000]]] \
                   [dict create pin B tables [dict create cell_fall [hundred_table 2000]]]]]
    set cut [::stray_ledger::char::table_slice $d {slew {0 5 9} load {0 5 9}}]
    list [dict get $cut axes] [dict get [lindex [dict get $cut arcs] 0] tables cell_rise] \
         [dict get [lindex [dict get $cut arcs] 0] tables rise_transition] \
         [dict get [lindex [dict get $cut arcs] 1] tables cell_fall]
} -result {{slew {10 15 19} load {20 25 29}} {{0 5 9} {500 505 509} {900 905 909}} {{1000 1005 1009} {1500 1505 1509} {1900 1905 1909}} {{2000 2005 2009} {2500 2505 2509} {2900 2905 2909}}}

test characterise-11.6 {table_slice and ff_slice: a cell characterised on its sample already fails, naming it; a whole-grid cell (sampled 0) is cut} -body {
    set d [dict create cell sky130_fd_sc_hd__nand2_1 sampled 1 axes [dict create slew {10 11 12 13 14 15 16 17 18 19} load {20 21 22 23 24 25 26 27 28 29}] \
        arcs [list [dict create pin A tables [dict create cell_rise [hundred_table 0]]]]]
    set a [list [catch {::stray_ledger::char::table_slice $d {slew {0 5 9} load {0 5 9}}} m] $m]
    set b [list [catch {::stray_ledger::char::ff_slice [dict create cell sky130_fd_sc_hd__dfxtp_1 sampled 1] {slew {0 5 9} load {0 5 9} caxis {0}}} m] $m]
    dict set d sampled 0
    list $a $b [dict get [::stray_ledger::char::table_slice $d {slew {0 5 9} load {0 5 9}}] axes]
} -result {{1 {write_liberty: sky130_fd_sc_hd__nand2_1 was characterised on its sample already; -sample 1 cuts a whole grid}} {1 {write_liberty: sky130_fd_sc_hd__dfxtp_1 was characterised on its sample already; -sample 1 cuts a whole grid}} {slew {10 15 19} load {20 25 29}}}

cleanupTests
