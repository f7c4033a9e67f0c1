# Bench pi_playback (signoff/sky130_nets.toml): proof 1 on every net of the bench structures
# (signoff/benches/structures.tcl), with each driver; couplings grounded at their far ends.
# Run as: bin/stray-ledger signoff/benches/pi_playback.tcl
# Prints: delay_err_pct, slew_err_pct, the greatest error in % of max(ngspice, 40 ps) over
# every net, driver, unseen point and input edge, each leaving out the figures of its list
# in structures.tcl (left_out pi_delay, pi_slew), which it names with their errors.
source signoff/benches/structures.tcl
set results [bench_each {
    set rs {}
    foreach d $::bench_drivers {
        lappend rs [list $cell $net $d [dict get [correlate -net $net -points unseen -proof pi -driver $d] pi]]
    }
    return $rs
}]
set d {}
set s {}
foreach rs $results {
    foreach r $rs {
        lassign $r cell net drv pi
        foreach row [dict get $pi rows] {
            set key $cell/$net/$drv/[dict get $row id]/[dict get $row edge]
            lappend d [list $key [dict get $row delay_err_pct]]
            lappend s [list $key [dict get $row slew_err_pct]]
        }
    }
}
set gd [gate pi_delay $d [locked_max pi_delay_err]]
set gs [gate pi_slew $s [locked_max pi_slew_err]]
puts "greatest delay error: [lindex $gd 0]; greatest slew error: [lindex $gs 0]"
puts "delay_err_pct = [format %.4f [lindex $gd 1]]"
puts "slew_err_pct = [format %.4f [lindex $gs 1]]"
