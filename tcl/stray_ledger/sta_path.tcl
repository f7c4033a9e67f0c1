# ==========================================================================================
# sta_path.tcl  proof 3, OpenSTA's side
# ==========================================================================================

namespace eval ::stray_ledger { namespace export sta_path }

# ------------------------------------------------------------------------------------------
# sta_path
# ------------------------------------------------------------------------------------------

proc ::stray_ledger::sta_path {args} {
    set o [parse_options sta_path $args {-spef required -verilog required -calc required -driver "" -points ""}]
    set calc [dict get $o calc]
    if {$calc ni {dmp_ceff_elmore arnoldi}} { fail "sta_path: -calc '$calc' is not dmp_ceff_elmore or arnoldi" }
    set sl [sta_path_points [dict get $o points]]
    # A missing or unreadable Liberty is left to OpenSTA, whose message the failure carries.
    lassign [sta_inputs sta_path $o path.tcl "proof 3"] spef verilog design liberty script sta

    # nets, pins and slews
    set paths {}
    set slews {}
    dict for {net d} [dict get $design nets] {
        set drv [dict get $d driver]
        set cell [dict get $drv cell]
        set dd [grid::driver $cell]
        set inst [spef_inst [dict get $drv label]]
        set lpins {}
        set loads [dict get $d graph loads]
        foreach node [lsort -dictionary [dict keys $loads]] {
            lappend lpins [spef_inst [dict get $loads $node label]]/[dict get $loads $node pin]
        }
        lappend paths [list $net ${net}_in $inst/[dict get $dd input] $inst/[dict get $dd output] $lpins]
        set s [grid::unseen_slews $cell]
        if {![llength $sl] && [llength $slews] && $slews ne $s} {
            fail "sta_path: the nets' drivers have different unseen slews; give -driver or -points"
        }
        set slews $s
    }

    # unseen slews without -points
    # p1, p4 and p7 are the points of the three slews that carry no extra load.
    if {![llength $sl]} {
        foreach s $slews id {p1 p4 p7} { lappend sl [list $id $s] }
    }

    # OpenSTA's run
    set vars [dict create SL_LIBERTY $liberty SL_VERILOG $verilog SL_TOP [dict get $design cell] \
                  SL_SPEF $spef SL_CALC $calc SL_SLEWS $sl SL_PATHS $paths]
    set log [file join [out_dir] sta_path_[file rootname [file tail $spef]]_$calc.log]
    lassign [run_sta sta_path $sta $script $vars $log [file tail $spef]] out log
    set fig [sta_path_parse $out $calc $log]

    # every figure present
    foreach s $sl {
        foreach p $paths {
            lassign $p net - - - lpins
            foreach edge {rise fall} {
                foreach k {delay slew pi} {
                    if {![dict exists $fig [lindex $s 0] $net $edge $k]} {
                        fail "sta_path: OpenSTA's output lacks the driver's $k of net $net, [lindex $s 0], $edge (log $log)"
                    }
                }
                if {$calc eq "dmp_ceff_elmore" && ![dict exists $fig [lindex $s 0] $net $edge dcalc]} {
                    fail "sta_path: OpenSTA's output lacks report_dcalc of net $net, [lindex $s 0], $edge (log $log)"
                }
                foreach l $lpins {
                    if {![dict exists $fig [lindex $s 0] $net $edge loads $l]} {
                        fail "sta_path: OpenSTA's output lacks load $l of net $net, [lindex $s 0], $edge (log $log)"
                    }
                    if {$calc eq "dmp_ceff_elmore" && ![dict exists $fig [lindex $s 0] $net $edge wire_dcalc $l]} {
                        fail "sta_path: OpenSTA's output lacks report_dcalc of the wire arc to $l of net $net, [lindex $s 0], $edge (log $log)"
                    }
                }
            }
        }
    }
    return [dict create calc $calc spef $spef verilog $verilog log $log figures $fig]
}

# points of -points
# Each is {ID SLEW_S}, ID a word that OpenSTA's output lines carry and SLEW_S an input slew
# in s above 0. An empty list gives none.
proc ::stray_ledger::sta_path_points {points} {
    if {[catch {llength $points}]} { fail "sta_path: -points '$points' is not a list of {ID SLEW_S}" }
    set out {}
    set seen [dict create]
    foreach p $points {
        if {[catch {llength $p} n] || $n != 2} { fail "sta_path: -points element '$p' is not {ID SLEW_S}" }
        lassign $p id slew
        if {![regexp {^[A-Za-z0-9_]+$} $id]} { fail "sta_path: -points id '$id' is not a word of letters, digits and _" }
        if {[dict exists $seen $id]} { fail "sta_path: -points names $id twice" }
        if {![rc::finite $slew] || $slew <= 0} { fail "sta_path: -points slew of $id is '$slew', not a time in s above 0" }
        dict set seen $id 1
        lappend out [list $id [expr {double($slew)}]]
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# Output of sta/path.tcl
# ------------------------------------------------------------------------------------------

# figures dict
#
#   SLEW_ID -> NET -> EDGE -> delay       S
#                             slew        S
#                             pi          {C2 RPI C1}, or {} where OpenSTA finds none
#                             dcalc       {delay S slew S wslew S}
#                             loads       LOAD_PIN -> {wire S slew S arrival S elmore S}
#                             wire_dcalc  LOAD_PIN -> N
#
# EDGE is the driver's output edge and times are in s. dcalc and wire_dcalc are present
# under dmp_ceff_elmore only. N counts the characters report_dcalc printed for that edge of
# the wire arc, and wslew is "" where report_dcalc prints no driver waveform slew.
proc ::stray_ledger::sta_path_parse {text calc log} {
    set fig [dict create]
    set seen [dict create]
    set begun 0
    set ended 0

    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[lindex $w 0] ne "sl_path"} {
            if {$begun && !$ended && [string trim $line] ne ""} {
                fail "sta_path: a line of OpenSTA's output that sta/path.tcl does not print: '$line' (log $log)"
            }
            continue
        }
        set kind [lindex $w 1]
        if {$kind eq "begin"} {
            if {[lindex $w 2] ne $calc} { fail "sta_path: OpenSTA ran [lindex $w 2], not $calc (log $log)" }
            set begun 1
            continue
        }
        if {!$begun} { fail "sta_path: '$line' before sl_path begin (log $log)" }
        if {$kind eq "end"} { set ended 1; continue }

        # fields and numbers
        set nums {}
        switch -- $kind {
            driver { set want 7; set nums [lrange $w 5 6] }
            dcalc { set want 8; set nums [lrange $w 5 6] }
            load { set want 10; set nums [lrange $w 6 9] }
            wire_dcalc { set want 7; set nums {}
                if {![regexp {^[0-9]+$} [lindex $w 6]]} { fail "sta_path: '[lindex $w 6]' is not a count in '$line' (log $log)" } }
            pi { set want [expr {[lindex $w 5] eq "none" ? 6 : 8}]; set nums [lrange $w 5 7]; if {$want == 6} { set nums {} } }
            default { fail "sta_path: unknown line of OpenSTA's output: '$line' (log $log)" }
        }
        if {[llength $w] != $want} { fail "sta_path: a line of OpenSTA's output with [llength $w] fields, not $want: '$line' (log $log)" }
        foreach v $nums {
            if {![rc::finite $v]} {
                fail "sta_path: '$v' is not a number in '$line' (log $log)"
            }
        }
        lassign [lrange $w 2 4] sid net edge
        if {$edge ni {rise fall}} { fail "sta_path: edge '$edge' in '$line' (log $log)" }
        if {$kind in {dcalc wire_dcalc} && $calc ne "dmp_ceff_elmore"} {
            fail "sta_path: a $kind line under $calc, where sta/path.tcl prints none: '$line' (log $log)"
        }

        # one line a figure
        set what [expr {$kind in {load wire_dcalc} ? [list $kind $sid $net $edge [lindex $w 5]] : [list $kind $sid $net $edge]}]
        if {[dict exists $seen $what]} {
            fail "sta_path: a second $kind line of $sid, net $net, $edge[expr {[llength $what] == 5 ? ", [lindex $w 5]" : ""}]: '$line' (log $log)"
        }
        dict set seen $what 1

        # figures
        switch -- $kind {
            driver { dict set fig $sid $net $edge delay [lindex $w 5]; dict set fig $sid $net $edge slew [lindex $w 6] }
            dcalc {
                set ws [lindex $w 7]
                if {$ws ne "none" && ![rc::finite $ws]} {
                    fail "sta_path: '$ws' is not a number in '$line' (log $log)"
                }
                dict set fig $sid $net $edge dcalc [dict create delay [lindex $w 5] slew [lindex $w 6] wslew [expr {$ws eq "none" ? "" : $ws}]]
            }
            pi { dict set fig $sid $net $edge pi [expr {[lindex $w 5] eq "none" ? {} : [lrange $w 5 7]}] }
            load {
                dict set fig $sid $net $edge loads [lindex $w 5] [dict create wire [lindex $w 6] slew [lindex $w 7] \
                    arrival [lindex $w 8] elmore [lindex $w 9]]
            }
            wire_dcalc { dict set fig $sid $net $edge wire_dcalc [lindex $w 5] [lindex $w 6] }
        }
    }
    if {!$begun || !$ended} { fail "sta_path: OpenSTA's output ends before sta/path.tcl's last line (log $log)" }
    return $fig
}
