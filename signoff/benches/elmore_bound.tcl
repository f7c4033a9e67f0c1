# ==========================================================================================
# elmore_bound.tcl  bench of proof 2, the Elmore bound
# ==========================================================================================

source signoff/benches/structures.tcl
set results [bench_each {
    return [correlate -net $net -points unseen -proof elmore]
}]

# least ratio over the trees
set ratios {}
foreach r $results {
    if {![dict get $r elmore gates]} {
        puts "mesh, reported, gates nothing: net [dict get $r net], least ratio [dict get $r elmore ratio_min]"
        continue
    }
    lappend ratios [list [dict get $r net] [dict get $r elmore ratio_min]]
}
puts "ratio_min = [format %.4f [lindex [::stray_ledger::least $ratios] 1]]"
