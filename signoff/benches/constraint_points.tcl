# ==========================================================================================
# constraint_points.tcl  bench: setup and hold between grid points
# ==========================================================================================

# Under signoff the results go under $SIGNOFF_DIR.
if {[info exists ::env(SIGNOFF_DIR)]} { set ::env(SL_OUT) [file join $::env(SIGNOFF_DIR) out] }
read_kit -pdk sky130A -corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "tt"}]

# ------------------------------------------------------------------------------------------
# Library, cells and left-out points
# ------------------------------------------------------------------------------------------

set lib [expr {[info exists ::env(SL_CONSTRAINT_LIB)] ? $::env(SL_CONSTRAINT_LIB) : "liberty/sky130_tt.lib"}]
set cells {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__sdfxtp_1}

# Each key stands in signoff/pending as stray-ledger:constraint_points:KEY with its figures.
set left_out {
}

# ------------------------------------------------------------------------------------------
# Trials and gate
# ------------------------------------------------------------------------------------------

set rows [check_constraints -lib $lib -cells $cells]
foreach r $rows {
    set line [format "%-44s %s %8.2f ps, CLK to Q %.4f of its long-margin value, %s" [dict get $r key] \
        [file tail $lib] [expr {[dict get $r value] * 1e12}] [dict get $r ratio] \
        [expr {[dict get $r ok] ? "holds" : ([dict get $r captured] ? "push-out past 10%" : "Q does not capture")}]]
    if {[dict exists $r criterion]} {
        append line [format "; the criterion's value %.2f ps, %.2f ps short" [expr {[dict get $r criterion] * 1e12}] \
            [expr {([dict get $r criterion] - [dict get $r value]) * 1e12}]]
    }
    puts $line
}
set misses [::stray_ledger::char::constraint_gate $rows $left_out]
lassign [::stray_ledger::char::pushout_greatest $rows $left_out] greatest at
foreach m $misses { puts "miss: $m" }
puts "greatest push-out of CLK to Q at the Liberty's value: $at"
puts "points = [llength $rows]"
puts "left_out = [llength $left_out]"
puts "misses = [llength $misses]"
puts [format "pushout_max = %.4f" $greatest]
