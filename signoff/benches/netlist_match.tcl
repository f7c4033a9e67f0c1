# Bench netlist_match (signoff/sky130_nets.toml): the cells that signoff simulates for this
# configuration ($SIGNOFF_NETLIST, parasitics = "c") against the ones read_kit includes
# outside signoff, build/extracted/CELL.spice, written by
#   signoff extract signoff/sky130_cells.toml CELL ...
# (architecture.md, Cells in every simulation). Every .subckt of $SIGNOFF_NETLIST is
# compared, element by element (netlist_diff).
# Run as: bin/stray-ledger signoff/benches/netlist_match.tcl
# Prints: cells_compared, and elements_differ, the number of elements that differ or that
# one of the two lacks (the project's own row netlist_elements_differ, max 0). A missing
# SIGNOFF_NETLIST, a cell that build/extracted lacks and cannot be extracted, or a netlist
# that does not parse fails the bench.
if {![info exists ::env(SIGNOFF_NETLIST)] || ![file readable $::env(SIGNOFF_NETLIST)]} {
    error "netlist_match: SIGNOFF_NETLIST is not a readable file; the bench runs under signoff"
}
set a [::stray_ledger::read_text $::env(SIGNOFF_NETLIST)]
set cells [dict keys [::stray_ledger::netlist_elements a $a]]
set b ""
foreach p [::stray_ledger::extracted_netlists] {
    if {[file rootname [file tail $p]] in $cells} { append b [::stray_ledger::read_text $p] \n }
}
set d [::stray_ledger::netlist_diff $a $b $cells]
dict for {cell n} [dict get $d cells] { puts "$cell: $n element(s) differ" }
foreach l [dict get $d first] { puts "differs: $l" }
puts "cells_compared = [llength $cells]"
puts "elements_differ = [dict get $d differ]"
