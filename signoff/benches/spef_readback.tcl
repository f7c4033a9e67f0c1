# ==========================================================================================
# spef_readback.tcl  bench of OpenSTA's SPEF read-back
# ==========================================================================================

source signoff/benches/structures.tcl

set reduced_items {}
set full_items    {}

# ------------------------------------------------------------------------------------------
# Read-back per structure
# ------------------------------------------------------------------------------------------

bench_each {
    # The SPEF holds every net of the structure, so it is written once, after reduce_net
    # has run on the last of them.
    if {$net ne [lindex [dict get $::bench_structures $cell] end]} { return {} }

    set dir [::stray_ledger::out_dir spef]
    foreach form {full reduced} {
        set written  [write_spef -reduced [expr {$form eq "reduced"}] [file join $dir ${cell}_$form.spef]]
        set readback [spef_readback -spef [dict get $written spef] -verilog [dict get $written verilog] -mode $form]

        # one item per net, edge and figure
        foreach row [dict get $readback rows] {
            lassign $row reduced_net edge figure stray_value sta_value error
            lappend ::${form}_items [list $cell/$reduced_net/$edge/$figure $error]
        }
    }
    return {}
}

# ------------------------------------------------------------------------------------------
# Greatest errors
# ------------------------------------------------------------------------------------------

set greatest_reduced [::stray_ledger::greatest $reduced_items]
set greatest_full    [::stray_ledger::greatest $full_items]

puts [format "greatest reduced read-back error: %s (%.6f%%); greatest full read-back error: %s (%.6f%%)" \
    [lindex $greatest_reduced 0] [lindex $greatest_reduced 1] [lindex $greatest_full 0] [lindex $greatest_full 1]]
puts "reduced_err_pct = [format %.4f [lindex $greatest_reduced 1]]"
puts "full_err_pct = [format %.4f [lindex $greatest_full 1]]"
