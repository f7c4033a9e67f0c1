# ==========================================================================================
# read_kit.tcl  the session's kit, corner and cell netlists
# ==========================================================================================

namespace eval ::stray_ledger {
    # The corner table of the plan (architecture.md, Kit and corners).
    # res and cap are the resistor and capacitor model corners, in signoff's words.
    variable corners {
        sky130A {
            tt {process tt vdd 1.80 temp 25  res typ  cap typ  style ngspice()     itf stacks/sky130_tt.itf lib tt_025C_1v80
                rescap res_typical__cap_typical fet tt res_param nom cap_param nom}
            ss {process ss vdd 1.60 temp 100 res high cap high style ngspice(hrhc) itf stacks/sky130_ss.itf lib ss_100C_1v60
                rescap res_high__cap_high fet ss res_param high cap_param high}
            ff {process ff vdd 1.95 temp -40 res low  cap low  style ngspice(lrlc) itf stacks/sky130_ff.itf lib ff_n40C_1v95
                rescap res_low__cap_low fet ff res_param low cap_param low}
        }
    }
    variable cell_library sky130_fd_sc_hd
    # The cells that the sessions, the characteriser and the benches simulate.
    variable extracted_cells {
        sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__nand3_1
        sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__sdfxtp_1
        sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1
    }
    # The configuration whose cells `signoff extract` extracts.
    variable extract_config signoff/sky130_cells.toml
}

# extracted_netlists: the paths of build/extracted/CELL.spice for extracted_cells, under
# the checkout's root; `signoff extract` writes those that are missing.
proc ::stray_ledger::extracted_netlists {} {
    variable root
    variable extracted_cells
    variable extract_config
    set dir [file join $root build extracted]
    set missing {}
    set paths {}
    foreach cell $extracted_cells {
        set p [file join $dir $cell.spice]
        lappend paths $p
        if {![file readable $p]} { lappend missing $cell }
    }
    if {[llength $missing]} {
        if {[auto_execok signoff] eq ""} {
            fail "read_kit: build/extracted lacks [join $missing {, }], and the signoff command that extracts them is not on PATH"
        }
        set here [pwd]
        cd $root
        set rc [catch {exec signoff extract $extract_config {*}$missing 2>@1} msg]
        cd $here
        if {$rc} {
            fail "read_kit: signoff extract $extract_config [join $missing { }] failed: $msg"
        }
        foreach cell $missing {
            if {![file readable [file join $dir $cell.spice]]} {
                fail "read_kit: signoff extract wrote no build/extracted/$cell.spice: $msg"
            }
        }
    }
    return $paths
}

proc ::stray_ledger::read_kit {args} {
    variable S
    variable corners
    variable cell_library
    set o [parse_options read_kit $args {-pdk required -corner required}]
    set pdk [dict get $o pdk]
    set corner [dict get $o corner]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "read_kit: PDK_ROOT is not set"
    }
    set root $::env(PDK_ROOT)
    if {![dict exists $corners $pdk]} {
        set found {}
        foreach d [lsort [glob -nocomplain -types d -directory $root *]] {
            if {[file isdirectory [file join $d libs.tech]]} { lappend found [file tail $d] }
        }
        fail "read_kit: kit '$pdk' is not supported; supported: [join [dict keys $corners] {, }];\
              kits found under \$PDK_ROOT: [join $found {, }]"
    }
    set kit_root [file join $root $pdk]
    if {![file isdirectory $kit_root]} {
        fail "read_kit: kit '$pdk' is not under \$PDK_ROOT"
    }
    if {![dict exists $corners $pdk $corner]} {
        fail "read_kit: corner '$corner' is not one of [join [dict keys [dict get $corners $pdk]] {, }]"
    }
    set row [dict get $corners $pdk $corner]

    set out [file normalize [file join [expr {[info exists ::env(SL_OUT)] ? $::env(SL_OUT) : "out"}] kit $corner]]
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
        # Under signoff: its conditions must be this corner's row (L1).
        if {$::env(SIGNOFF_CORNER) ne $corner} {
            fail "read_kit: signoff runs corner $::env(SIGNOFF_CORNER), the session asks for $corner"
        }
        foreach {var key} {SIGNOFF_PROCESS process SIGNOFF_VDD vdd SIGNOFF_TEMP temp SIGNOFF_RES res SIGNOFF_CAP cap} {
            if {![info exists ::env($var)]} {
                fail "read_kit: $var is not set under signoff"
            }
            set have $::env($var)
            set want [dict get $row $key]
            set same [expr {[string is double -strict $have] && [string is double -strict $want]
                            ? abs($have - $want) < 1e-9 : $have eq $want}]
            if {!$same} {
                fail "read_kit: $var is '$have', corner $corner of $pdk has $key '$want'"
            }
        }
        foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists ::env($var)] || ![file readable $::env($var)]} {
                fail "read_kit: $var is not a readable file under signoff"
            }
        }
        set header $::env(SIGNOFF_HEADER)
        set netlists [list $::env(SIGNOFF_NETLIST)]
    } else {
        set comb [file join $kit_root libs.tech combined]
        set lines [list "* models for $pdk corner $corner, written by read_kit from libs.tech/combined"]
        lappend lines {.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} \
            {.param process_mc_factor=1} {.param mismatch_factor=1}
        set fet [dict get $row fet]
        foreach rel [list continuous/parameters_fet_$fet.spice \
                         continuous/parameters_res_[dict get $row res_param].spice \
                         continuous/parameters_cap_[dict get $row cap_param].spice \
                         continuous/models_global.spice continuous/models_fet.spice \
                         continuous/models_bjt.spice continuous/models_diodes.spice \
                         continuous/models_resistors.spice continuous/models_capacitors.spice \
                         corners/$fet.spice corners/$fet/specialized_cells.spice \
                         rescap/[dict get $row rescap].spice rescap/[dict get $row rescap]__lin.spice] {
            set p [file join $comb $rel]
            if {![file readable $p]} { fail "read_kit: model file libs.tech/combined/$rel is missing" }
            lappend lines ".include $p"
        }
        lappend lines ".option seed=1" ".temp [dict get $row temp]" ".param vdd=[dict get $row vdd]"
        set header [file join $out header.spice]
        write_atomic $header "[join $lines \n]\n"
        set netlists [extracted_netlists]
    }
    set tech [file join $kit_root libs.tech magic $pdk.tech]
    set magicrc [file join $kit_root libs.tech magic $pdk.magicrc]
    foreach p [list $tech $magicrc] {
        if {![file readable $p]} { fail "read_kit: Magic file [file tail $p] is missing from libs.tech/magic" }
    }
    # A new kit or corner replaces every result made from the old one (L1).
    clear kit structure extract reduce correlate stack capacitance magic_column characterise drive spef
    dict set S kit [dict merge $row [dict create pdk $pdk corner $corner kit_root $kit_root \
        header $header netlists $netlists magic_tech $tech magicrc $magicrc \
        mag_path [file join $kit_root libs.ref $cell_library mag] cell_library $cell_library \
        under_signoff [expr {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""}]]]
    puts "read_kit: $pdk corner $corner ([dict get $row process], [dict get $row vdd] V, [dict get $row temp] C,\
          extraction style [dict get $row style])"
    return [dict get $S kit]
}

# netlist_diff TEXT_A TEXT_B ?CELLS?: the elements that differ between two SPICE netlists,
# subcircuit by subcircuit: dict {differ N cells {CELL N ...} first {LINE ...}}. An
# element is a device line inside a .subckt, continuation lines joined; it is keyed by
# its cell and its name (its first word, case-folded), and two are equal when their
# words are equal. N counts the keys that one netlist lacks or whose lines differ.
# CELLS (default: every .subckt of TEXT_A) are compared; a cell that either netlist
# lacks fails, naming it and the netlist (a, b); so does a netlist with no .subckt, a
# .subckt without its .ends, or a name given twice in one cell. first holds up to five
# differing elements, as "CELL NAME: a LINE | b LINE".
proc ::stray_ledger::netlist_diff {a b {cells ""}} {
    set pa [netlist_elements a $a]
    set pb [netlist_elements b $b]
    if {$cells eq ""} { set cells [dict keys $pa] }
    set differ 0
    set per [dict create]
    set first {}
    foreach cell $cells {
        foreach {side p} [list a $pa b $pb] {
            if {![dict exists $p $cell]} { fail "netlist_diff: netlist $side has no .subckt $cell" }
        }
        set ea [dict get $pa $cell]
        set eb [dict get $pb $cell]
        set n 0
        foreach key [lsort -unique [concat [dict keys $ea] [dict keys $eb]]] {
            set la [expr {[dict exists $ea $key] ? [dict get $ea $key] : "(none)"}]
            set lb [expr {[dict exists $eb $key] ? [dict get $eb $key] : "(none)"}]
            if {$la ne $lb} {
                incr n
                if {[llength $first] < 5} { lappend first "$cell $key: a $la | b $lb" }
            }
        }
        dict set per $cell $n
        incr differ $n
    }
    return [dict create differ $differ cells $per first $first]
}

# netlist_elements SIDE TEXT: CELL -> {NAME LINE}, LINE the element's words joined by one
# space (the ports of the .subckt line count as an element named .subckt).
proc ::stray_ledger::netlist_elements {side text} {
    set out [dict create]
    set cur ""
    foreach words [spice::netlist_lines $text] {
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$cur ne ""} { fail "netlist_diff: netlist $side: .subckt $cur has no .ends" }
            set cur [lindex $words 1]
            set elems [dict create .subckt [join $words " "]]
        } elseif {$key eq ".ends"} {
            if {$cur eq ""} { fail "netlist_diff: netlist $side: .ends outside a .subckt" }
            dict set out $cur $elems
            set cur ""
        } elseif {$cur ne "" && [string index $key 0] ne "."} {
            if {[dict exists $elems $key]} {
                fail "netlist_diff: netlist $side: element $key is given twice in $cur"
            }
            dict set elems $key [join $words " "]
        }
    }
    if {$cur ne ""} { fail "netlist_diff: netlist $side: .subckt $cur has no .ends" }
    if {![dict size $out]} { fail "netlist_diff: netlist $side holds no .subckt" }
    return $out
}
