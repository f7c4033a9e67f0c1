# ==========================================================================================
# read_kit.test  the kit, its corners and the cells' netlists
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

test read_kit-1 {a kit that is not supported fails and names the kits found} -body {
    read_kit -pdk nokit -corner tt
} -returnCodes error -match regexp -result {kit 'nokit' is not supported.*kits found under \$PDK_ROOT: .*sky130A}

test read_kit-2 {an unknown corner fails and names the corners} -body {
    read_kit -pdk sky130A -corner nocorner
} -returnCodes error -match glob -result {*corner 'nocorner' is not one of tt, ss, ff*}

test read_kit-3 {the tt row of the corner table} -body {
    set k [read_kit -pdk sky130A -corner tt]
    list [dict get $k vdd] [dict get $k temp] [dict get $k style] [file exists [dict get $k header]]
} -result {1.80 25 ngspice() 1}

test read_kit-4 {under signoff, a SIGNOFF_VDD that differs from the corner's row fails} -setup {
    array set saved [array get ::env SIGNOFF_*]
    set hdr [file join $::env(SL_OUT) hdr.spice]
    set f [open $hdr w]; puts $f "* header"; close $f
    array set ::env [list SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.62 SIGNOFF_TEMP 25 \
        SIGNOFF_RES typ SIGNOFF_CAP typ SIGNOFF_HEADER $hdr SIGNOFF_NETLIST $hdr]
} -body {
    read_kit -pdk sky130A -corner tt
} -cleanup {
    foreach v [array names ::env SIGNOFF_*] { unset ::env($v) }
    array set ::env [array get saved]
} -returnCodes error -result {read_kit: SIGNOFF_VDD is '1.62', corner tt of sky130A has vdd '1.80'}

test read_kit-5 {under signoff with equal conditions, signoff's header and netlist are used} -setup {
    array set saved [array get ::env SIGNOFF_*]
    set hdr [file join $::env(SL_OUT) hdr.spice]
    set f [open $hdr w]; puts $f "* header"; close $f
    array set ::env [list SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25 \
        SIGNOFF_RES typ SIGNOFF_CAP typ SIGNOFF_HEADER $hdr SIGNOFF_NETLIST $hdr]
} -body {
    set k [read_kit -pdk sky130A -corner tt]
    list [expr {[dict get $k header] eq $hdr}] [dict get $k under_signoff]
} -cleanup {
    foreach v [array names ::env SIGNOFF_*] { unset ::env($v) }
    array set ::env [array get saved]
} -result {1 1}

test read_kit-6 {an unknown option fails, naming it} -body {
    read_kit -pdk sky130A -corner tt -temp 30
} -returnCodes error -match glob -result {read_kit: unknown option '-temp'*}

# ---- netlist_diff: signoff's cell netlist against build/extracted (bench netlist_match) ----

set ::nl_a "* a\n.subckt inv A Y VGND VPWR\nX0 Y A VGND VGND nfet w=0.65 l=0.15\nX1 Y A VPWR VPWR pfet w=1\n+ l=0.15\nC0 A Y 1e-16\n.ends inv\n"

test read_kit-7 {netlist_diff: equal netlists differ in 0 elements, continuation lines joined} -body {
    set b "* b\n.subckt inv A Y VGND VPWR\nX0 Y A VGND VGND nfet w=0.65 l=0.15\nX1 Y A VPWR VPWR pfet w=1 l=0.15\nC0 A Y 1e-16\n.ends inv\n"
    dict get [::stray_ledger::netlist_diff $::nl_a $b] differ
} -result 0

test read_kit-8 {netlist_diff: one changed value is 1 element, an extra element 1 more, in either order} -body {
    set b [string map {"C0 A Y 1e-16" "C0 A Y 2e-16\nC1 A VGND 1e-17"} $::nl_a]
    list [dict get [::stray_ledger::netlist_diff $::nl_a $b] differ] [dict get [::stray_ledger::netlist_diff $b $::nl_a] differ] \
        [lindex [dict get [::stray_ledger::netlist_diff $::nl_a $b] first] 0]
} -result {2 2 {inv c0: a C0 A Y 1e-16 | b C0 A Y 2e-16}}

test read_kit-9 {netlist_diff: a cell that the other netlist lacks fails, naming it} -body {
    ::stray_ledger::netlist_diff $::nl_a [string map {inv buf} $::nl_a]
} -returnCodes error -result {netlist_diff: netlist b has no .subckt inv}

test read_kit-10 {netlist_diff: a .subckt with no .ends, an element named twice and a netlist with no .subckt fail} -body {
    list [catch {::stray_ledger::netlist_diff [string map {.ends *} $::nl_a] $::nl_a} m1] $m1 \
         [catch {::stray_ledger::netlist_diff [string map {X1 X0} $::nl_a] $::nl_a} m2] $m2 \
         [catch {::stray_ledger::netlist_diff "* nothing\n" $::nl_a} m3] $m3
} -result {1 {netlist_diff: netlist a: .subckt inv has no .ends} 1 {netlist_diff: netlist a: element x0 is given twice in inv} 1 {netlist_diff: netlist a holds no .subckt}}

test read_kit-11 {outside signoff the netlists are build/extracted/CELL.spice for the eight cells} -body {
    set k [read_kit -pdk sky130A -corner tt]
    lmap p [dict get $k netlists] { file join [file tail [file dirname $p]] [file tail $p] }
} -result {extracted/sky130_fd_sc_hd__inv_4.spice extracted/sky130_fd_sc_hd__clkbuf_8.spice extracted/sky130_fd_sc_hd__nand3_1.spice extracted/sky130_fd_sc_hd__a221oi_1.spice extracted/sky130_fd_sc_hd__mux2i_2.spice extracted/sky130_fd_sc_hd__sdfxtp_1.spice extracted/sky130_fd_sc_hd__nand2_1.spice extracted/sky130_fd_sc_hd__dfxtp_1.spice}

cleanupTests
