# Bench twopole_step (signoff/sky130_nets.toml): the two-pole model's step delay at every
# load of every net of the bench structures (signoff/benches/structures.tcl), against the
# ideal-step run of proof 2.
# Run as: bin/stray-ledger signoff/benches/twopole_step.tcl
# Prints: delay_rel_err_pct, the greatest |two-pole - ngspice| 50% step delay in % of
# ngspice's own step delay, with no floor (the locked row twopole_step_rel_err; review R2),
# over every load, leaving out the loads of its list in structures.tcl (left_out
# twopole_step), which it names with their errors. ngspice's time step in that deck is at
# most 1/100 of the least delay it measures (correlate, proof 2).
source signoff/benches/structures.tcl
set results [bench_each {
    return [list $cell $net [dict get [correlate -net $net -points unseen -proof elmore] elmore]]
}]
set errs {}
foreach cr $results {
    lassign $cr cell net r
    foreach row [dict get $r rows] {
        if {![dict exists $row twopole_rel_err_pct]} continue
        lappend errs [list $cell/$net/[dict get $row load] [dict get $row twopole_rel_err_pct]]
    }
}
set g [gate twopole_step $errs [locked_max twopole_step_rel_err]]
puts "greatest two-pole step delay error: [lindex $g 0]"
puts "delay_rel_err_pct = [format %.4f [lindex $g 1]]"
