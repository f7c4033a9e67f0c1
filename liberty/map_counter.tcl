# ==========================================================================================
# map_counter.tcl  counter8 mapped with each Liberty named
# ==========================================================================================

# libraries named
if {![llength $::argv]} {
    error "map_counter.tcl: no Liberty named; run as bin/stray-ledger liberty/map_counter.tcl LIB ..."
}

# kit
# The second proof reads the cells' Verilog from the session's kit.
read_kit -pdk sky130A -corner tt

# each library
set failed {}
foreach lib $::argv {
    if {[catch {
        map_design -liberty $lib -verilog [file join $::stray_ledger::root tests cases counter8.v] \
            -top counter8 -clock clock -period 10
    } msg]} {
        puts stderr "map_counter.tcl: $lib FAILED: $msg"
        lappend failed $lib
    }
}

# failures together
if {[llength $failed]} {
    error "map_counter.tcl: [llength $failed] of [llength $::argv] Liberty file(s) failed: [join $failed {, }]"
}
