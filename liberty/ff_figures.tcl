# ==========================================================================================
# ff_figures.tcl  a flip-flop's figures for grid.tcl
# ==========================================================================================

read_kit -pdk sky130A -corner tt
if {[llength $::argv] > 1} { error "ff_figures.tcl: one cell at a time; given [llength $::argv]: $::argv" }
set cell [expr {[llength $::argv] ? [lindex $::argv 0] : "sky130_fd_sc_hd__sdfxtp_1"}]
set dir [::stray_ledger::out_dir ff_figures]

# deck timeline
# The measured edge stands at 50 ns so that Q has settled after the initial pulse even at
# the bracket's 300 fF, 20 time constants of about 7.6 kohm.
set t_edge  50e-9
set t_check [expr {$t_edge + 40e-9}]

# CLK to Q runs
proc ::ff_runs {cell t_check dir pts} {
    # points: name, Q edge, CLK slew, load
    set jobs {}
    foreach p $pts {
        lassign $p name qdir cs load
        set d0 [expr {$qdir eq "rise" ? 0 : 1}]
        set inputs [dict create CLK [::stray_ledger::char::ff_clk [list [list $::t_edge $cs]]] \
            D [list $d0 [list [list $::stray_ledger::char::ff_t_set 50e-12]]]]
        set inputs [::stray_ledger::char::hold_low ff_figures $cell $inputs]
        lappend jobs [::stray_ledger::char::clocked_job ff_figures $cell $name $inputs $load $qdir $t_check \
            5e-12 "ff_figures $name"]
    }
    set r [::stray_ledger::char::clocked_runs ff_figures $dir $jobs]
    dict for {name f} $r {
        if {![dict get $f started] || ![dict get $f captured]} { error "ff_figures: run $name did not capture ($f)" }
    }
    return $r
}

# bisection's evaluation
proc ::ff_eval {cell t_check dir pts} {
    set runs {}
    foreach pt $pts {
        lassign $pt id x
        set load [expr {exp($x)}]
        lappend runs [list ${id}_[format %.6g $load]_r rise 1.5e-9 $load] [list ${id}_[format %.6g $load]_f fall 1.5e-9 $load]
    }
    set r [::ff_runs $cell $t_check $dir $runs]
    set out {}
    foreach pt $pts {
        lassign $pt id x
        set load [expr {exp($x)}]
        set s [expr {max([dict get $r ${id}_[format %.6g $load]_r slew], [dict get $r ${id}_[format %.6g $load]_f slew])}]
        lappend out [dict create ok [expr {$s < 1.5e-9}] slew $s]
    }
    return $out
}

# max_capacitance
set b [::stray_ledger::char::bisect_many [list [dict create id cmax pass [expr {log(0.5e-15)}] fail [expr {log(300e-15)}]]] \
    20 [list ::ff_eval $cell $t_check $dir]]
set cmax [expr {exp([dict get $b cmax value])}]

# runs at three loads
set c0 0.5e-15
set ca [expr {$cmax / 4.0}]
set pts {}
foreach cs {10e-12 1.5e-9} {
    foreach c [list $c0 $ca $cmax] {
        foreach qdir {rise fall} { lappend pts [list m_${cs}_${c}_$qdir $qdir $cs $c] }
    }
}
set r [::ff_runs $cell $t_check $dir $pts]

# figures at each CLK slew
set rs {}
foreach cs {10e-12 1.5e-9} {
    set ti($cs) 0.0
    set edge($cs) 1e9
    foreach qdir {rise fall} {
        set sa [dict get $r m_${cs}_${ca}_$qdir slew]
        set sb [dict get $r m_${cs}_${cmax}_$qdir slew]
        lappend rs [expr {($sb - $sa) / (log(4.0) * ($cmax - $ca))}]
        set f0 [dict get $r m_${cs}_${c0}_$qdir]
        set t [expr {[dict get $f0 delay] - $cs / 0.6 / 2.0 + 20.0 * [dict get $f0 slew] / log(4.0)}]
        set ti($cs) [expr {max($ti($cs), $t)}]
        set edge($cs) [expr {min($edge($cs), [dict get $f0 slew])}]
        puts [format "%s Q %s: CLK slew %.4g s: slew at %.4g F %.6g s, at %.4g F %.6g s, at %.4g F %.6g s" $cell $qdir $cs \
            $c0 [dict get $f0 slew] $ca $sa $cmax $sb]
    }
}
puts [format "%s Q max_capacitance %.10g r_drive %.6g r_fast %.6g t_intrinsic %.6g t_intrinsic_10ps %.6g t_intrinsic_1500ps %.6g edge_10ps %.6g edge_1500ps %.6g" \
    $cell $cmax [tcl::mathfunc::max {*}$rs] [tcl::mathfunc::min {*}$rs] [expr {max($ti(10e-12), $ti(1.5e-9))}] \
    $ti(10e-12) $ti(1.5e-9) $edge(10e-12) $edge(1.5e-9)]
