# ==========================================================================================
# drive.tcl  bench of drive_net against the full net
# ==========================================================================================

source signoff/benches/structures.tcl
set limits signoff/sky130_drive.limits.toml

# ------------------------------------------------------------------------------------------
# drive_net on every net and driver
# ------------------------------------------------------------------------------------------

set results [bench_each {
    set rs {}
    foreach d $::bench_drivers {
        lappend rs [list $cell $net $d [dict get [correlate -net $net -points unseen -proof drive -driver $d] drive]]
    }
    return $rs
}]

# ------------------------------------------------------------------------------------------
# Items
# ------------------------------------------------------------------------------------------

# The first form, the table at Ceff and the lumped load gate nothing.
set figures {ceff_delay ceff_delay drive_slew slew ramp_delay ramp_delay table_delay table_delay
             lumped_delay lumped_delay lumped_slew lumped_slew}
set items [dict create load_delay {}]
foreach {fig from} $figures { dict set items $fig {} }
foreach rs $results {
    foreach r $rs {
        lassign $r cell net drv dr
        foreach row [dict get $dr rows] {
            set key $cell/$net/$drv/[dict get $row id]/[dict get $row edge]
            foreach {fig from} $figures {
                dict lappend items $fig [list $key [dict get $row errors $from]]
            }
            dict for {lab e} [dict get $row load_errors] {
                dict lappend items load_delay [list $key/$lab $e]
            }
        }
    }
}

# ------------------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------------------

set gc [gate ceff_delay [dict get $items ceff_delay] [locked_max ceff_delay_err $limits]]
set gs [gate drive_slew [dict get $items drive_slew] [locked_max drive_slew_err $limits]]
set gl [gate load_delay [dict get $items load_delay] [locked_max drive_load_delay_err $limits]]
set beside [dict create]
foreach fig {ramp_delay table_delay lumped_delay lumped_slew} {
    dict set beside $fig [::stray_ledger::greatest [dict get $items $fig]]
}

# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------

puts "greatest Ceff delay error: [lindex $gc 0]; greatest Thevenin slew error: [lindex $gs 0];\
      greatest load delay error: [lindex $gl 0]"
foreach {fig what bound} [list \
        ramp_delay   "the first form's table delay at its Ceff of an ideal ramp" [locked_max ceff_delay_err $limits] \
        table_delay  "the table's delay at the corrected Ceff"                  [locked_max ceff_delay_err $limits] \
        lumped_delay "the table's delay at c_near + c_far"                      [locked_max ceff_delay_err $limits] \
        lumped_slew  "the table's slew at c_near + c_far"                       [locked_max drive_slew_err $limits]] {
    set over 0
    foreach it [dict get $items $fig] { if {[lindex $it 1] > $bound} { incr over } }
    set gr [dict get $beside $fig]
    puts [format "beside it, gating nothing: %s, greatest error %.4f%% (%s); %d of %d over %g%%" $what \
        [lindex $gr 1] [lindex $gr 0] $over [llength [dict get $items $fig]] $bound]
}
puts "ceff_delay_err_pct = [format %.4f [lindex $gc 1]]"
puts "slew_err_pct = [format %.4f [lindex $gs 1]]"
puts "load_delay_err_pct = [format %.4f [lindex $gl 1]]"
foreach fig {ramp_delay table_delay lumped_delay lumped_slew} {
    puts "${fig}_err_pct = [format %.4f [lindex [dict get $beside $fig] 1]]"
}
