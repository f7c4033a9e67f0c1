# liberty/characterise_sample.tcl -- CI's sample: characterises inv_4 and sdfxtp_1 at
# sky130A corner tt again, into build/liberty/sample/sky130_tt.lib, with the same command,
# grid and decks as liberty/characterise_tt.tcl; sdfxtp_1 on the subset of its grid named
# in liberty/grid.tcl (characterise -sample 1), its full tables costing more than the
# sample's 10 core-minutes. signoff's [[rebuilt]] (signoff/sky130_cells.toml)
# compares it with the committed liberty/sample/sky130_tt.lib (1% or 0.5 ps). The sample's cost
# (runs, core-minutes, wall clock per cell) is written to build/liberty/sample/cost.
#
#   bin/stray-ledger liberty/characterise_sample.tcl
read_kit -pdk sky130A -corner tt
set cost [characterise -cells {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__sdfxtp_1} -corner tt -sample 1 \
    -out build/liberty/sample/sky130_tt.lib -label "bin/stray-ledger liberty/characterise_sample.tcl (CI's sample)"]
set f [open build/liberty/sample/cost w]
dict for {cell c} $cost { puts $f "$cell $c" }
close $f
