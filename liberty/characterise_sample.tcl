# ==========================================================================================
# characterise_sample.tcl  CI's sample, characterised again
# ==========================================================================================

read_kit -pdk sky130A -corner tt

# sample
set sample {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__dfxtp_1}
set cost [characterise -cells $sample -corner tt -sample 1 -out build/liberty/sample/sky130_tt.lib \
    -label "bin/stray-ledger liberty/characterise_sample.tcl (CI's sample)"]

# cost per cell
set f [open build/liberty/sample/cost w]
dict for {cell c} $cost { puts $f "$cell $c" }
close $f
