# ==========================================================================================
# write_spef.test  tests of write_spef
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

read_kit -pdk sky130A -corner tt

# ------------------------------------------------------------------------------------------
# SPEF parser
# ------------------------------------------------------------------------------------------

# SPEF text read back
# The parser is written here, apart from write_spef. It returns a dict of
#   units  {T s C F R ohm L H}: the SI value of one unit of each
#   names  {INDEX NAME ...}
#   nets   NAME -> {kind D total F conn {{PIN DIR CELL} ...} caps {NODE F ...} (summed by node)
#                   couplings {{NODE NODE F} ...} res {{NODE NODE OHM} ...}}
#          or     {kind R total F driver PIN cell CELL pi {C2 R1 C1} rc {PIN S ...}}
# Node and pin names are given with the name map applied (w_drv:Y, w:3). Values in SI.
proc parse_spef {text} {
    set scale {T {PS 1e-12 NS 1e-9} C {FF 1e-15 PF 1e-12} R {OHM 1.0 KOHM 1e3} L {HENRY 1.0 MH 1e-3 UH 1e-6}}
    set toks {}
    foreach line [split $text \n] {
        set i [string first // $line]
        if {$i >= 0} { set line [string range $line 0 [expr {$i - 1}]] }
        if {[string trim $line] ne ""} { lappend toks [string trim $line] }
    }
    set out [dict create units {} names {} nets {}]
    set unmap {{names s} {
        if {[regexp {^\*(\d+)(:.*)?$} $s - i rest]} { return "[dict get $names $i]$rest" }
        return $s
    }}
    set section ""
    set net ""
    foreach line $toks {
        set w [regexp -all -inline {\S+} $line]
        set key [lindex $w 0]
        switch -exact -- $key {
            *T_UNIT - *C_UNIT - *R_UNIT - *L_UNIT {
                set u [string index $key 1]
                dict set out units $u [expr {[lindex $w 1] * [dict get $scale $u [lindex $w 2]]}]
            }
            *NAME_MAP { set section map }
            *D_NET - *R_NET {
                set names [dict get $out names]
                set net [apply $unmap $names [lindex $w 1]]
                set kind [string index $key 1]
                dict set out nets $net [dict create kind $kind total [expr {[lindex $w 2] * [dict get $out units C]}]]
                set section net
            }
            *CONN - *CAP - *RES - *LOADS { set section [string range $key 1 end] }
            *DRIVER { dict set out nets $net driver [apply $unmap [dict get $out names] [lindex $w 1]] }
            *CELL { dict set out nets $net cell [lindex $w 1] }
            *C2_R1_C1 {
                set u [dict get $out units]
                dict set out nets $net pi [list [expr {[lindex $w 1] * [dict get $u C]}] \
                    [expr {[lindex $w 2] * [dict get $u R]}] [expr {[lindex $w 3] * [dict get $u C]}]]
            }
            *RC {
                dict set out nets $net rc [apply $unmap [dict get $out names] [lindex $w 1]] \
                    [expr {[lindex $w 2] * [dict get $out units T]}]
            }
            *I {
                set d [dict get $out nets $net]
                dict lappend d conn [list [apply $unmap [dict get $out names] [lindex $w 1]] [lindex $w 2] [lindex $w 4]]
                dict set out nets $net $d
            }
            *END { set section "" }
            default {
                set names [dict get $out names]
                set u [dict get $out units]
                if {$section eq "map"} {
                    dict set out names [string range $key 1 end] [lindex $w 1]
                } elseif {$section eq "CAP" && [llength $w] == 3} {
                    set node [apply $unmap $names [lindex $w 1]]
                    set was [expr {[dict exists $out nets $net caps $node] ? [dict get $out nets $net caps $node] : 0.0}]
                    dict set out nets $net caps $node [expr {$was + [lindex $w 2] * [dict get $u C]}]
                } elseif {$section eq "CAP" && [llength $w] == 4} {
                    set d [dict get $out nets $net]
                    dict lappend d couplings [list [apply $unmap $names [lindex $w 1]] [apply $unmap $names [lindex $w 2]] \
                        [expr {[lindex $w 3] * [dict get $u C]}]]
                    dict set out nets $net $d
                } elseif {$section eq "RES" && [llength $w] == 4} {
                    set d [dict get $out nets $net]
                    dict lappend d res [list [apply $unmap $names [lindex $w 1]] [apply $unmap $names [lindex $w 2]] \
                        [expr {[lindex $w 3] * [dict get $u R]}]]
                    dict set out nets $net $d
                } elseif {![string match {\**} $key]} {
                    error "parse_spef: cannot read line '$line'"
                }
            }
        }
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# Hand nets
# ------------------------------------------------------------------------------------------

# agreement to 1e-9
proc near {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

# two hand nets
# Nets a and b each have a driver (inv_4), two resistors, three grounded capacitors and a
# load (nand3_1 A). Net a holds 0.5 fF of coupling to b on its node a.1, and b holds the
# same 0.5 fF to a on its node b.1.
proc hand_net {n r1 r2 c1 c2 c3 coup} {
    dict create net $n root $n.d caps [dict create $n.d $c1 $n.1 $c2 $n.l $c3] \
        res [list [list $n.d $n.1 $r1] [list $n.1 $n.l $r2]] couplings $coup \
        loads [dict create $n.l [dict create cell sky130_fd_sc_hd__nand3_1 pin A label $n.l1 cpin 0.0]] \
        pins [dict create $n.d $n.drv $n.l $n.l1]
}
proc hand_design {coup_a coup_b} {
    set drv {cell sky130_fd_sc_hd__inv_4 pin Y}
    dict create cell hand nets [dict create \
        a [dict create graph [hand_net a 100.0 250.0 1e-15 4e-15 2e-15 $coup_a] driver [dict merge $drv {label a.drv}]] \
        b [dict create graph [hand_net b 300.0 50.0 3e-15 1e-15 5e-15 $coup_b] driver [dict merge $drv {label b.drv}]]]
}
set hand [hand_design {{a.1 b.s1 b.1 0.5e-15}} {{b.1 a.s1 a.1 0.5e-15}}]

# ------------------------------------------------------------------------------------------
# Full form
# ------------------------------------------------------------------------------------------

test write_spef-1 {the hand nets' *D_NET read back: units, grounded capacitors, the coupling, resistors and total, in SI} -body {
    set p [parse_spef [lindex [::stray_ledger::spef_full_text $hand] 0]]
    set a [dict get $p nets a]
    set bad {}
    foreach {u v} {T 1e-12 C 1e-15 R 1.0 L 1.0} { if {![near [dict get $p units $u] $v]} { lappend bad unit:$u } }
    foreach {node v} {a_drv:Y 1e-15 a:1 4e-15 a_l1:A 2e-15} {
        if {![near [dict get $a caps $node] $v]} { lappend bad cap:$node }
    }
    if {[dict size [dict get $a caps]] != 3} { lappend bad caps:[dict size [dict get $a caps]] }
    lassign [lindex [dict get $a couplings] 0] n1 n2 cc
    if {[llength [dict get $a couplings]] != 1 || $n1 ne "a:1" || $n2 ne "b:1" || ![near $cc 0.5e-15]} { lappend bad coupling }
    set want {{a_drv:Y a:1 100.0} {a:1 a_l1:A 250.0}}
    foreach r [dict get $a res] w $want {
        if {[lrange $r 0 1] ne [lrange $w 0 1] || ![near [lindex $r 2] [lindex $w 2]]} { lappend bad res:$r }
    }
    if {![near [dict get $a total] 7.5e-15]} { lappend bad total }
    list $bad [dict get $a kind] [dict get $a conn]
} -result {{} D {{a_drv:Y O sky130_fd_sc_hd__inv_4} {a_l1:A I sky130_fd_sc_hd__nand3_1}}}

test write_spef-2 {a coupling between two nets of the structure is in both nets' *CAP sections, each net's node first} -body {
    set p [parse_spef [lindex [::stray_ledger::spef_full_text $hand] 0]]
    list [lrange [lindex [dict get $p nets a couplings] 0] 0 1] [lrange [lindex [dict get $p nets b couplings] 0] 0 1] \
         [near [lindex [dict get $p nets b couplings] 0 2] 0.5e-15] [near [dict get $p nets b total] 9.5e-15]
} -result {{a:1 b:1} {b:1 a:1} 1 1}

test write_spef-3 {two sides spread differently: a_i b_j / T between each pair, each net's own node sums equal its own graph} -body {
    set d [hand_design {{a.1 b.s1 b.1 0.3e-15} {a.l b.s1 b.1 0.2e-15}} {{b.1 a.s1 a.1 0.1e-15} {b.l a.s1 a.1 0.4e-15}}]
    set p [parse_spef [lindex [::stray_ledger::spef_full_text $d] 0]]
    set sums {}
    foreach net {a b} {
        set s [dict create]
        foreach c [dict get $p nets $net couplings] {
            lassign $c n1 n2 f
            dict set s $n1 [expr {[::stray_ledger::dget $s $n1 0.0] + $f * 1e15}]
        }
        lappend sums [lmap {k v} $s {list $k [format %.6f $v]}]
    }
    # the same four capacitors under both nets
    set pa [lsort [lmap c [dict get $p nets a couplings] {format "%s %s %.6f" [lindex $c 0] [lindex $c 1] [expr {[lindex $c 2]*1e15}]}]]
    set pb [lsort [lmap c [dict get $p nets b couplings] {format "%s %s %.6f" [lindex $c 1] [lindex $c 0] [expr {[lindex $c 2]*1e15}]}]]
    list $sums [expr {$pa eq $pb}] [llength $pa]
} -result {{{{a:1 0.300000} {a_l1:A 0.200000}} {{b:1 0.100000} {b_l1:A 0.400000}}} 1 4}

test write_spef-4 {a coupling to a placed cell's node is a grounded capacitor on its own node, with a comment naming it} -body {
    set d [hand_design {{a.1 b.s1 b.1 0.5e-15} {a.l a_l1.VPWR a_l1.VPWR 0.25e-15}} {{b.1 a.s1 a.1 0.5e-15}}]
    lassign [::stray_ledger::spef_full_text $d] text nets
    set p [parse_spef $text]
    # a.l holds 2 fF of its own and 0.25 fF grounded from the coupling
    list [format %.6f [expr {[dict get $p nets a caps a_l1:A] * 1e15}]] [regexp -line {^\d+ \*\d+:A 0.25 // coupling to a_l1.VPWR, grounded$} $text] \
         [dict get $nets a grounded_couplings] [format %.4f [expr {[dict get $p nets a total] * 1e15}]]
} -result {2.250000 1 1 7.7500}

test write_spef-5 {two sides of one coupling that disagree by more than 0.1% fail, naming both nets and figures} -body {
    ::stray_ledger::spef_full_text [hand_design {{a.1 b.s1 b.1 0.5e-15}} {{b.1 a.s1 a.1 0.6e-15}}]
} -returnCodes error -result {write_spef: net a holds 0.5 fF of coupling to net b, and net b holds 0.6 fF to net a; the two sides of one coupling must agree within 0.1%}

test write_spef-6 {a coupling that one net holds and the other does not fails} -body {
    ::stray_ledger::spef_full_text [hand_design {{a.1 b.s1 b.1 0.5e-15}} {}]
} -returnCodes error -result {write_spef: net a holds 0.5 fF of coupling to net b, and net b holds 0 fF to net a; the two sides of one coupling must agree within 0.1%}

# ------------------------------------------------------------------------------------------
# Reduced form
# ------------------------------------------------------------------------------------------

# reductions by hand
# Net a's c_near and c_far differ, 10 fF at the driver, 300 ohm and 40 fF far.
set reds [dict create \
    a [dict create pi {c_near 10e-15 R 300.0 c_far 40e-15} elmore {a.l 20e-12}] \
    b [dict create pi {c_near 2e-15 R 1000.0 c_far 7e-15} elmore {b.l 8.5e-12}]]

test write_spef-7 {*C2_R1_C1 holds c_near first (C2, at the driver), then R, then c_far, in the header's units} -body {
    lassign [::stray_ledger::spef_reduced_text $hand $reds] text nets
    set a [dict get [parse_spef $text] nets a]
    list [dict get $a kind] [dict get $a driver] [dict get $a cell] \
         [lmap v [dict get $a pi] {format %.6g $v}] [regexp -line {^\*C2_R1_C1 10 300 40$} $text] \
         [lmap {k v} [dict get $a rc] {list $k [format %.6g $v]}] [format %.6g [dict get $a total]]
} -result {R a_drv:Y sky130_fd_sc_hd__inv_4 {1e-14 300 4e-14} 1 {{a_l1:A 2e-11}} 5e-14}

# ------------------------------------------------------------------------------------------
# Units, header and Verilog
# ------------------------------------------------------------------------------------------

test write_spef-8 {the unit procs: one place each for R, C and T} -body {
    list [::stray_ledger::spef_r 446.25860878] [::stray_ledger::spef_c 13.9200419362e-15] [::stray_ledger::spef_t 40.9129847392e-12]
} -result {446.258609 13.9200419 40.9129847}

test write_spef-9 {the header: IEEE 1481, the design, the program, divider, delimiter, bus delimiter and units} -body {
    set text [lindex [::stray_ledger::spef_full_text $hand] 0]
    set lines [lrange [split $text \n] 0 13]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 4] [lrange $lines 6 13]
} -result {{*SPEF "IEEE 1481-1998"} {*DESIGN "hand"} {*PROGRAM "stray-ledger"} {{*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY}}}

test write_spef-10 {the Verilog: ports, wires, the driver on NET_in, each receiver's other inputs tied by receiver_side, outputs open} -body {
    set v [::stray_ledger::spef_verilog_text $hand]
    list [regexp -line {^module hand \(a_in, b_in\);$} $v] \
         [regexp -line {^  sky130_fd_sc_hd__inv_4 a_drv \(\.A\(a_in\), \.Y\(a\)\);$} $v] \
         [regexp -line {^  sky130_fd_sc_hd__nand3_1 b_l1 \(\.A\(b\), \.B\(1'b1\), \.C\(1'b1\), \.Y\(\)\);$} $v]
} -result {1 1 1}

test write_spef-11 {OpenSTA links the hand Verilog against the project's Liberty and reads both SPEFs with no message} -body {
    set dir [file join $::env(SL_OUT) write_spef_hand]
    file mkdir $dir
    ::stray_ledger::write_atomic $dir/hand.v [::stray_ledger::spef_verilog_text $hand]
    ::stray_ledger::write_atomic $dir/hand.spef [lindex [::stray_ledger::spef_full_text $hand] 0]
    ::stray_ledger::write_atomic $dir/hand_r.spef [lindex [::stray_ledger::spef_reduced_text $hand $reds] 0]
    ::stray_ledger::write_atomic $dir/link.tcl [join [list \
        "read_liberty [file join $::sl_root liberty sky130_tt.lib]" "read_verilog $dir/hand.v" "link_design hand" \
        "read_spef $dir/hand.spef" "read_spef $dir/hand_r.spef" \
        {puts "pi [sta::find_pi_elmore [get_pins a_drv/Y] rise max]"}] \n]
    set out [exec sta -no_init -no_splash -exit $dir/link.tcl 2>@1]
    # one line, the pi of the reduced SPEF (read last): no warning, no error
    list [llength [split $out \n]] [lindex $out 0] [lmap v [lrange $out 1 end] {format %.6g $v}]
} -result {1 pi {1e-14 300 4e-14}}

# ------------------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------------------

test write_spef-12 {write_spef without an extraction fails, naming extract_rc} -body {
    write_spef [file join $::env(SL_OUT) none.spef]
} -returnCodes error -result {write_spef: no extract in the session; run extract_rc first}

test write_spef-13 {an unknown option fails, naming it} -body {
    write_spef -corner tt x.spef
} -returnCodes error -result {write_spef: unknown option '-corner'; options are -reduced, -driver, -load}

test write_spef-14 {a value of -reduced other than 0 or 1 fails, naming it} -body {
    write_spef -reduced yes x.spef
} -returnCodes error -result {write_spef: -reduced 'yes' is not 0 or 1}

test write_spef-15 {no FILE fails with the synopsis; -reduced as the last argument fails} -body {
    list [catch {write_spef} m1] $m1 [catch {write_spef -reduced} m2] $m2
} -result {1 {write_spef: no FILE; write_spef [-reduced 0|1] [-driver CELL] [-load {NET FF ...}] FILE} 1 {write_spef: -reduced is the last argument; FILE comes last: write_spef [-reduced 0|1] [-driver CELL] [-load {NET FF ...}] FILE}}

test write_spef-16 {a FILE that ends in .v fails: the Verilog takes that name} -body {
    write_spef -reduced x.v
} -returnCodes error -result {write_spef: FILE 'x.v' ends in .v; the Verilog netlist takes that name}

# ------------------------------------------------------------------------------------------
# Extra load
# ------------------------------------------------------------------------------------------

# two loads on net a
# Net a's node a.1 carries a second receiver, a.l2, so that -load {a 3} puts 1.5 fF on each
# of a.1 and a.l.
set hand2 $hand
dict set hand2 nets a graph loads a.1 {cell sky130_fd_sc_hd__nand3_1 pin A label a.l2 cpin 0.0}

# text less the date, the totals, the extra load's lines and the -load comments
proc plain {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\*(DATE|D_NET) } $line] || [string match {* // extra load} $line]} continue
        if {[string match {// write_spef -load:*} $line] || [string match {// It *} $line]} continue
        lappend out [regsub {^\d+ } $line {}]
    }
    return [join $out \n]
}

test write_spef-17 {-load {a 3} in the full form: a's *D_NET total grows by 3 fF, each of its two load nodes by 1.5 fF, b is untouched, and the rest of the text is unchanged} -body {
    set t0 [lindex [::stray_ledger::spef_full_text $hand2] 0]
    lassign [::stray_ledger::spef_full_text $hand2 [::stray_ledger::spef_load $hand2 {a 3}]] t1 nets
    set p0 [parse_spef $t0]
    set p1 [parse_spef $t1]
    set grow {}
    foreach key {{a total} {a caps a_l2:A} {a caps a_l1:A} {a caps a_drv:Y} {b total}} {
        lappend grow [format %.9f [expr {([dict get $p1 nets {*}$key] - [dict get $p0 nets {*}$key]) * 1e15}]]
    }
    list $grow [regexp -all -line {^\d+ \*\d+:A 1.5 // extra load$} $t1] [expr {[plain $t0] eq [plain $t1]}] \
        [format %.6g [expr {[dict get $nets a extra_load] * 1e15}]] [dict exists $nets b extra_load]
} -result {{3.000000000 1.500000000 1.500000000 0.000000000 0.000000000} 2 1 3 0}

test write_spef-18 {-load {a 3} in the reduced form: c_near + c_far grows by 3 fF, and the Elmore delays by R x C by hand: a.1 100 ohm x 3 fF, a.l that plus 250 ohm x 1.5 fF} -body {
    set r0 [::stray_ledger::spef_reductions t $hand2 {a 0.0 b 0.0}]
    set x [::stray_ledger::spef_load $hand2 {a 3 b 0}]
    set p0 [dict get [parse_spef [lindex [::stray_ledger::spef_reduced_text $hand2 $r0] 0]] nets]
    set p1 [dict get [parse_spef [lindex [::stray_ledger::spef_reduced_text $hand2 [::stray_ledger::spef_reductions t $hand2 $x] $x] 0]] nets]
    set sum {{pi} { expr {[lindex $pi 0] + [lindex $pi 2]}}}
    list [format %.6f [expr {([apply $sum [dict get $p1 a pi]] - [apply $sum [dict get $p0 a pi]]) * 1e15}]] \
         [format %.6f [expr {([dict get $p1 a total] - [dict get $p0 a total]) * 1e15}]] \
         [format %.6f [expr {([dict get $p1 a rc a_l2:A] - [dict get $p0 a rc a_l2:A]) * 1e12}]] \
         [format %.6f [expr {([dict get $p1 a rc a_l1:A] - [dict get $p0 a rc a_l1:A]) * 1e12}]] \
         [expr {[dict get $p1 b pi] eq [dict get $p0 b pi]}]
} -result {3.000000 3.000000 0.300000 0.675000 1}

test write_spef-19 {OpenSTA reads the full SPEF with -load {a 3} with no message, and its wire capacitance of net a grows by 3 fF} -body {
    set dir [file join $::env(SL_OUT) write_spef_load]
    file mkdir $dir
    ::stray_ledger::write_atomic $dir/hand.v [::stray_ledger::spef_verilog_text $hand2]
    ::stray_ledger::write_atomic $dir/plain.spef [lindex [::stray_ledger::spef_full_text $hand2] 0]
    ::stray_ledger::write_atomic $dir/load.spef [lindex [::stray_ledger::spef_full_text $hand2 [::stray_ledger::spef_load $hand2 {a 3}]] 0]
    ::stray_ledger::write_atomic $dir/link.tcl [join [list \
        "read_liberty [file join $::sl_root liberty sky130_tt.lib]" "read_verilog $dir/hand.v" "link_design hand" \
        "read_spef $dir/plain.spef" "report_net -digits 6 a" "read_spef $dir/load.spef" "report_net -digits 6 a"] \n]
    set out [exec sta -no_init -no_splash -exit $dir/link.tcl 2>@1]
    set wire [lmap {- v} [regexp -all -inline -line {^ Wire capacitance: ([0-9.]+)-} $out] { set v }]
    list [regexp -line {^(Warning|Error)} $out] [llength $wire] [format %.6f [expr {([lindex $wire 1] - [lindex $wire 0]) * 1e3}]]
} -result {0 2 3.000000}

test write_spef-20 {-load of 0 fF puts nothing on the nodes; one just under 0, a garbled figure, an odd list, a net named twice and a net not in the design fail, naming it} -body {
    set out [list [::stray_ledger::spef_load $hand2 {a 0}]]
    foreach load {{a -0.001} {a 3x} {a Inf} {a NaN} {a} {a 1 a 2} {c 1}} {
        catch {::stray_ledger::spef_load $hand2 $load} m
        lappend out $m
    }
    set out
} -result {{a 0.0} {write_spef: -load of net a is '-0.001', not a number of fF of 0 or more} {write_spef: -load of net a is '3x', not a number of fF of 0 or more} {write_spef: -load of net a is 'Inf', not a number of fF of 0 or more} {write_spef: -load of net a is 'NaN', not a number of fF of 0 or more} {write_spef: -load 'a' is not a list of NET FF pairs} {write_spef: -load names net a twice} {write_spef: -load names net 'c', which is not in the design; nets: a, b}}

cleanupTests
