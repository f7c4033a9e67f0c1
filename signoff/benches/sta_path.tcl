# ==========================================================================================
# sta_path.tcl  bench of proof 3, OpenSTA against ngspice
# ==========================================================================================

source signoff/benches/structures.tcl
set limits signoff/sky130_sta.limits.toml

# ------------------------------------------------------------------------------------------
# Proof 3 on every net and driver
# ------------------------------------------------------------------------------------------

set results [bench_each {
    set rs {}
    foreach d $::bench_drivers {
        lappend rs [list $cell $net $d [dict get [correlate -net $net -points unseen -proof sta -driver $d] sta]]
    }
    return $rs
}]

# ------------------------------------------------------------------------------------------
# Items and signed errors
# ------------------------------------------------------------------------------------------

# The Elmore items hold the dmp_ceff_elmore cases alone. full_arnoldi is left out by its
# case name, because sta::find_elmore returns 0.0 under arnoldi (review R7).
set items  [dict create sta_delay {} sta_slew {} sta_elmore {} elmore_pincap {}]
set signed [dict create]
foreach rs $results {
    foreach r $rs {
        lassign $r cell net drv st
        foreach {fig from} {sta_delay driver_delay sta_slew driver_slew sta_elmore elmore elmore_pincap elmore_pincap} {
            foreach it [dict get $st items $from] {
                dict lappend items $fig [list $cell/$net/$drv/[lindex $it 0] [lindex $it 1]]
            }
        }
        foreach s [dict get $st signed] {
            if {![dict get $s judged]} continue
            set calc [lindex [split [dict get $s case] _] 1]
            foreach w {wire path} {
                dict lappend signed $calc/$w [list $cell/$net/$drv/[dict get $s case]/[dict get $s id]/[dict get $s edge]/[dict get $s load] \
                    [expr {[dict get $s ${w}_diff] * 1e12}]]
            }
        }
    }
}

# ------------------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------------------

set gd [gate sta_delay [dict get $items sta_delay] [locked_max sta_driver_delay_err $limits]]
set gs [gate sta_slew  [dict get $items sta_slew]  [locked_max sta_driver_slew_err $limits]]
set ge [gate_min sta_elmore [dict get $items sta_elmore] [locked_min sta_elmore_bound $limits]]
set gp [::stray_ledger::least [dict get $items elmore_pincap]]

# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------

puts "greatest driver delay error: [lindex $gd 0]; greatest driver slew error: [lindex $gs 0]; least Elmore ratio: [lindex $ge 0]"
puts "with each receiver as its pin capacitance, gating nothing: least Elmore ratio [format %.4f [lindex $gp 1]] ([lindex $gp 0])"
dict for {k its} $signed {
    set lo [::stray_ledger::least $its]
    set hi [::stray_ledger::greatest $its]
    puts [format "signed error, %s: most optimistic %+.3f ps (%s); most pessimistic %+.3f ps (%s)" $k \
        [lindex $lo 1] [lindex $lo 0] [lindex $hi 1] [lindex $hi 0]]
}
puts "driver_delay_err_pct = [format %.4f [lindex $gd 1]]"
puts "driver_slew_err_pct = [format %.4f [lindex $gs 1]]"
puts "elmore_ratio_min = [format %.4f [lindex $ge 1]]"
puts "elmore_ratio_pincap_min = [format %.4f [lindex $gp 1]]"
