# ==========================================================================================
# characterise_tt.tcl  the library at tt and CI's sample
# ==========================================================================================

read_kit -pdk sky130A -corner tt

# commit of the checkout
set commit [string trim [exec git -C $::stray_ledger::root rev-parse --short HEAD]]
if {[string trim [exec git -C $::stray_ledger::root status --porcelain --untracked-files=no]] ne ""} {
    append commit +changes
}
set label "bin/stray-ledger liberty/characterise_tt.tcl at commit $commit"

# library
set cells {
    sky130_fd_sc_hd__inv_4    sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__nand3_1
    sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2  sky130_fd_sc_hd__sdfxtp_1
    sky130_fd_sc_hd__nand2_1  sky130_fd_sc_hd__dfxtp_1
}
set cost [characterise -cells $cells -corner tt -out liberty/sky130_tt.lib -label $label]

# committed side of CI's sample
set sample {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__dfxtp_1}
write_liberty -cells $sample -sample 1 -out liberty/sample/sky130_tt.lib \
    -label "$label (CI's sample: these cells of liberty/sky130_tt.lib from the same run, each on its sample's subset of the grid)"

# cost per cell
file mkdir build/liberty
set f [open build/liberty/sky130_tt.cost w]
dict for {cell c} $cost { puts $f "$cell $c" }
close $f
