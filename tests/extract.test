source [file join [file dirname [info script]] common.tcl]

set gds [file join $::sl_root tests cases line_m1.gds]
set tmp [file join $::sl_root build tests extract]
file delete -force $tmp
file mkdir $tmp

read_kit -pdk sky130A -corner tt
load_structure -gds $gds -cell line_m1
set ex [extract_rc -cell line_m1 -with magic]
set g [dict get $ex nets w]

test extract-1 {line_m1's net w is a tree from the driver's pin node to one load} -body {
    list [::stray_ledger::rc::check $g] [dict size [dict get $g loads]] \
        [dict get $g pins [dict get $g root]] [dict get $g pins [lindex [dict keys [dict get $g loads]] 0]]
} -result {tree 1 w.drv w.l1}

test extract-2 {the resistance from the driver pin to the load, by hand: 1000 um / 0.14 um squares of met1, and two mcon} -body {
    # sheet resistance and mcon resistance in mohm, from the technology file
    set rs [expr {[tech_resist {^\s*resist \(allm1\)/metal1} 2] / 1000.0}]
    set rc [expr {[tech_resist {^\s*contact mcon} 2] / 1000.0}]
    set hand [expr {$rs * 1000.0 / 0.14 + 2 * $rc}]
    set t [::stray_ledger::rc::tree $g]
    set n [lindex [dict keys [dict get $g loads]] 0]
    set r 0.0
    while {[dict exists $t parent $n]} {
        set r [expr {$r + [dict get $t rpar $n]}]
        set n [dict get $t parent $n]
    }
    set err [expr {abs($r / $hand - 1)}]
    if {$err > 0.005} { error "extracted $r ohm, by hand $hand ohm" }
    set err
} -match regexp -result {^[0-9.e-]+$}

test extract-3 {the wire's capacitance, by hand: area and perimeter rules of metal1 over substrate} -body {
    set ca [tech_figure {^\s*defaultareacap\s+allm1 metal1\s} 3]
    set cp [tech_figure {^\s*defaultperimeter\s+allm1 metal1\s} 3]
    # aF: 1000 um x 0.14 um of area, 2 x 1000 um of edge (the line's ends are 0.28 um more)
    set hand [expr {($ca * 1000 * 0.14 + $cp * 2 * 1000.28) * 1e-18}]
    set wire [dict get $g figures wire_total]
    set err [expr {abs($wire / $hand - 1)}]
    if {$err > 0.01} { error "extracted [expr {$wire*1e15}] fF, by hand [expr {$hand*1e15}] fF" }
    set err
} -match regexp -result {^[0-9.e-]+$}

test extract-4 {the network's total equals the plain extraction less the cells, and the result is stamped} -body {
    set f [dict get $g figures]
    list [expr {abs([dict get $f network_total] / [dict get $f wire_total] - 1) < 0.005}] \
        [dict get $ex stamp kit] [dict get $ex stamp corner] [dict get $ex stamp structure] \
        [expr {[dict get $ex stamp structure_hash] eq [::stray_ledger::file_hash $gds]}]
} -result {1 sky130A tt line_m1 1}

test extract-5 {the O1 check: 0.49% passes} -body {
    ::stray_ledger::o1_check w total 100.49e-15 100e-15
} -result {}

test extract-6 {the O1 check: 0.51% fails, naming the net} -body {
    ::stray_ledger::o1_check w total 100.51e-15 100e-15
} -returnCodes error -result {extract_rc: net w: total is 100.5100 fF in the network and 100.0000 fF in the plain extraction less the cells (0.51%, limit 0.5%)}

test extract-7 {the O1 check: 0.51% low fails too} -body {
    ::stray_ledger::o1_check w total 99.49e-15 100e-15
} -returnCodes error -match glob -result {extract_rc: net w: total is 99.4900 fF*(0.51%, limit 0.5%)}

test extract-8 {a garbled capacitor line of a Magic netlist fails, naming it} -body {
    set p [file join $::tmp garbled.spice]
    set f [open $p w]; puts $f "* garbled\nC1 a b one_fF"; close $f
    ::stray_ledger::spice_caps $p
} -returnCodes error -result {extract_rc: unparsed capacitor in garbled.spice: C1 a b one_fF}

test extract-9 {a garbled resistor line of extresist's network fails, naming it} -body {
    set p [file join $::tmp garbled.res.ext]
    set f [open $p w]; puts $f "rnode \"a\" 0 1.0 0 0 0\nresist \"a\" \"b\" ten"; close $f
    ::stray_ledger::read_res_ext $p
} -returnCodes error -result {extract_rc: unparsed resistor in garbled.res.ext: resist "a" "b" ten}

test extract-10 {no network from extresist fails} -body {
    ::stray_ledger::read_res_ext [file join $::tmp none.res.ext]
} -returnCodes error -result {extract_rc: extresist wrote no network (none.res.ext is missing)}

test extract-11 {a missing tool fails: magic not on PATH} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $::tmp nobin]
    array unset ::auto_execs
} -body {
    extract_rc -cell line_m1 -with magic
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {extract_rc: the tool magic is not on PATH}

test extract-12 {a Magic run that writes no netlist fails, naming the run} -body {
    set d [file join $::tmp emptyrun]
    file mkdir $d
    set s [file join $d nothing.tcl]
    set f [open $s w]; puts $f "quit -noprompt"; close $f
    ::stray_ledger::run_magic $d $s out.spice
} -returnCodes error -match glob -result {extract_rc: Magic wrote no out.spice running nothing.tcl in *}

test extract-13 {a net with no resistor fails, naming it} -body {
    ::stray_ledger::rc::check [dict create net v root v.drv caps {v.drv 1e-15 v.l1 1e-15} res {} couplings {} \
        loads {v.l1 {cell c pin A cpin 0}}]
} -returnCodes error -match glob -result {*net v*no resistor*}

test extract-14 {another structure name than the loaded one fails} -body {
    extract_rc -cell pair_m1 -with magic
} -returnCodes error -result {extract_rc: cell 'pair_m1' is not the loaded structure line_m1; run load_structure first}

test extract-15 {a Magic run that exits non-zero fails, naming the run and its log} -setup {
    set bin [file join $::tmp fakebin]
    file mkdir $bin
    set f [open [file join $bin magic] w]; puts $f "#!/bin/sh\necho 'fake magic for a test' >&2\nexit 3"; close $f
    file attributes [file join $bin magic] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    array unset ::auto_execs
} -body {
    set d [file join $::tmp failrun]
    file mkdir $d
    ::stray_ledger::run_magic $d [file join $::sl_root magic view.tcl] out.mag
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {extract_rc: Magic exited non-zero running view.tcl in */failrun (see */failrun/magic.log)*}

# Root-to-load resistance of a tree graph, by walking up from the load.
proc path_r {g load} {
    set t [::stray_ledger::rc::tree $g]
    set r 0.0
    for {set n $load} {[dict exists $t parent $n]} {set n [dict get $t parent $n]} {
        set r [expr {$r + [dict get $t rpar $n]}]
    }
    return $r
}

test extract-16 {every structure extracts, each net's network equal to the plain extraction less the cells (0.5%)} -body {
    set out {}
    foreach c {pair_m1 cross_m1m2 fanout4 ladder_via} {
        load_structure -gds [file join $::sl_root tests cases $c.gds] -cell $c
        set e [extract_rc -cell $c -with magic]
        dict for {net g} [dict get $e nets] {
            set f [dict get $g figures]
            lappend out $c/$net [::stray_ledger::rc::check $g] [dict size [dict get $g loads]] \
                [expr {abs([dict get $f network_total] / [dict get $f wire_total] - 1) < 0.005}]
        }
    }
    set out
} -result {pair_m1/victim tree 1 1 pair_m1/agg1 tree 1 1 pair_m1/agg2 tree 1 1 cross_m1m2/a tree 1 1 cross_m1m2/b tree 1 1 fanout4/f tree 4 1 ladder_via/v tree 1 1}

# ladder_via by hand: ten 10 um rungs of 0.14 um at the sheet resistance, nine via1 cuts,
# an mcon at the driver and via1 with mcon at the receiver, from the technology file's
# figures (mohm): R = 5 x (10 / 0.14) x Rs1 + 5 x (10 / 0.14) x Rs2 + 10 Rvia1 + 2 Rmcon,
# less the via pads: at each of the nine junctions the pads (0.27 um square, structures/
# draw.py) widen the last 0.135 um of the rung on each side from 0.14 um to 0.27 um, which
# takes 0.135/0.14 - 0.135/0.27 = 0.464 squares off each side.
# extract-17 holds the extraction to it within ladder_bound; extract-18 shows that a via1
# lost from the extraction, or any via worth 1% of the net, would break that bound.
set ladder_bound 0.005
proc ladder_hand {} {
    set rs1 [expr {[tech_resist {^\s*resist \(allm1\)/metal1} 2] / 1000.0}]
    set rs2 [expr {[tech_resist {^\s*resist \(allm2\)/metal2} 2] / 1000.0}]
    set rv [expr {[tech_resist {^\s*contact m2c} 2] / 1000.0}]
    set rc [expr {[tech_resist {^\s*contact mcon} 2] / 1000.0}]
    set pads [expr {9 * (0.135 / 0.14 - 0.135 / 0.27) * ($rs1 + $rs2)}]
    return [dict create total [expr {5 * (10 / 0.14) * $rs1 + 5 * (10 / 0.14) * $rs2 + 10 * $rv + 2 * $rc - $pads}] via1 $rv]
}

test extract-17 {ladder_via by hand: the driver-to-load resistance within 0.5% of the hand figure} -body {
    load_structure -gds [file join $::sl_root tests cases ladder_via.gds] -cell ladder_via
    set e [extract_rc -cell ladder_via -with magic]
    set g [dict get $e nets v]
    set hand [dict get [ladder_hand] total]
    set r [path_r $g [lindex [dict keys [dict get $g loads]] 0]]
    set err [expr {abs($r / $hand - 1)}]
    expr {$err <= $::ladder_bound ? "ok" : "extracted $r ohm, by hand $hand ohm ([format %.2f [expr {100 * $err}]]%)"}
} -result ok

test extract-18 {a via1 lost from ladder_via (3.0% of the hand figure), or a via worth 1%, falls outside extract-17's bound} -body {
    set h [ladder_hand]
    set lost [expr {([dict get $h total] - [dict get $h via1]) / [dict get $h total]}]
    list [expr {abs($lost - 1) > $::ladder_bound}] [expr {0.01 > $::ladder_bound}] [format %.1f [expr {100 * (1 - $lost)}]]
} -result {1 1 3.0}

cleanupTests
