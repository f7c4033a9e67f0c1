# liberty/characterise_tt.tcl -- writes liberty/sky130_tt.lib, the cells characterised at
# sky130A corner tt (characterise, tcl/stray_ledger/characterise.tcl), and
# liberty/sample/sky130_tt.lib, the same run's inv_4 and sdfxtp_1 (sdfxtp_1 cut to the
# subset of its grid that the sample runs, liberty/grid.tcl): the committed side of CI's
# sample, which signoff's [[rebuilt]] compares with the cells that
# liberty/characterise_sample.tcl characterises again.
#
#   bin/stray-ledger liberty/characterise_tt.tcl
#
# Both files' headers name this command and the commit of the checkout ('+changes' when
# tracked files differ from it). Each cell's run count, core-minutes and wall clock are
# printed on standard error and written to build/liberty/sky130_tt.cost.
read_kit -pdk sky130A -corner tt
set commit [string trim [exec git -C $::stray_ledger::root rev-parse --short HEAD]]
if {[string trim [exec git -C $::stray_ledger::root status --porcelain --untracked-files=no]] ne ""} {
    append commit +changes
}
set label "bin/stray-ledger liberty/characterise_tt.tcl at commit $commit"
set cost [characterise -cells {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__nand3_1
                                sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__sdfxtp_1} \
    -corner tt -out liberty/sky130_tt.lib -label $label]
write_liberty -cells {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__sdfxtp_1} -sample 1 -out liberty/sample/sky130_tt.lib \
    -label "$label (CI's sample: these cells of liberty/sky130_tt.lib, from the same run, sdfxtp_1 on its sample's subset of the grid)"
file mkdir build/liberty
set f [open build/liberty/sky130_tt.cost w]
dict for {cell c} $cost { puts $f "$cell $c" }
close $f
