# ==========================================================================================
# readback.tcl  OpenSTA reads back a SPEF that write_spef wrote
# ==========================================================================================

namespace eval ::stray_ledger { namespace export spef_readback }

# ------------------------------------------------------------------------------------------
# Running OpenSTA
# ------------------------------------------------------------------------------------------

# OpenSTA's inputs from the session
# Returns {SPEF VERILOG DESIGN LIBERTY SCRIPT STA}, the paths normalised. The Liberty's path
# is not checked here.
proc ::stray_ledger::sta_inputs {cmd o script what} {
    variable root
    foreach key {spef verilog} {
        set f [dict get $o $key]
        if {![file isfile $f] || ![file readable $f]} {
            fail "$cmd: -$key file '$f' does not exist or cannot be read"
        }
    }
    set kit [need $cmd kit]
    set ex [need $cmd extract]
    check_stamp $cmd extraction $ex
    set path [file join $root sta $script]
    if {![file readable $path]} { fail "$cmd: $path is missing" }
    set sta [which sta]
    if {$sta eq ""} { fail "$cmd: OpenSTA's sta is not on PATH; $what cannot run" }
    return [list [file normalize [dict get $o spef]] [file normalize [dict get $o verilog]] \
        [spef_driven [spef_design $cmd] [dict get $o driver]] [file join $root liberty sky130_[dict get $kit corner].lib] \
        $path $sta]
}

# one run of OpenSTA
# VARS are set in this process's environment for the run and restored after. Returns
# {OUTPUT LOG}.
proc ::stray_ledger::run_sta {cmd sta script vars log what} {

    # run with the variables set
    set saved [dict create]
    dict for {k v} $vars {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        set ::env($k) $v
    }
    set status [catch {exec $sta -no_init -no_splash -exit $script 2>@1} out opts]
    dict for {k v} $vars {
        if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) }
    }

    # log, then OpenSTA's own errors and warnings
    write_atomic $log "# $sta -no_init -no_splash -exit $script\n# [join [lmap {k v} $vars {string cat $k=$v}] \n#]\n$out\n"
    set said {}
    foreach line [split $out \n] {
        if {[regexp {^(Error|Warning)} $line]} { lappend said $line }
    }
    if {[llength $said]} {
        fail "$cmd: OpenSTA on $what: [join $said {; }] (log $log)"
    }

    # exit status
    if {$status} {
        set code [dict get $opts -errorcode]
        set why [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited with status [lindex $code 2]" :
                       [lindex $code 0] eq "CHILDKILLED" ? "was killed by [lindex $code 2]" : "failed"}]
        fail "$cmd: OpenSTA $why on $what: [string trim $out] (log $log)"
    }
    return [list $out $log]
}

# ------------------------------------------------------------------------------------------
# spef_readback
# ------------------------------------------------------------------------------------------

# SPEF read back in OpenSTA
# Returns {mode spef verilog rows greatest not_compared log}, each row
# {net edge figure sta ours err_pct} with figure c_near, R, c_far or elmore:LOAD_PIN.
proc ::stray_ledger::spef_readback {args} {

    # options and inputs
    set o [parse_options spef_readback $args {-spef required -verilog required -mode required -driver ""}]
    set mode [dict get $o mode]
    if {$mode ni {reduced full}} { fail "spef_readback: -mode '$mode' is not reduced or full" }
    lassign [sta_inputs spef_readback $o readback.tcl "the read-back"] spef verilog design liberty script sta
    if {![file readable $liberty]} { fail "spef_readback: the project's Liberty $liberty is missing" }

    # pins as OpenSTA names them, and ours by net and edge
    set pins {}
    set ours [dict create]
    dict for {net d} [dict get $design nets] {
        set drv [dict get $d driver]
        set loads [dict get $d graph loads]
        set lpins {}
        set nodeof [dict create]
        foreach node [lsort -dictionary [dict keys $loads]] {
            set p [spef_inst [dict get $loads $node label]]/[dict get $loads $node pin]
            lappend lpins $p
            dict set nodeof $p $node
        }
        lappend pins [list $net [spef_inst [dict get $drv label]]/[dict get $drv pin] $lpins]
        set red [spef_reduction spef_readback $net]

        # In reduced mode a rising output alone is compared, because OpenSTA 3.1.0 keeps an
        # *R_NET pi for a rising output only (design review D1). A rising output takes
        # reduce_net's result as it stands, its cpin being cpin_rise.
        set edges [expr {$mode eq "reduced" ? {rise} : {rise fall}}]
        foreach edge $edges {
            set r [expr {$edge eq "rise" ? $red : [edge_reduction [dict get $red graph] $edge]}]
            set el [dict create]
            dict for {p node} $nodeof { dict set el $p [dict get $r elmore $node] }
            dict set ours $net $edge [dict create pi [dict get $r pi] elmore $el]
        }
    }

    # OpenSTA
    set vars [dict create SL_LIBERTY $liberty SL_VERILOG $verilog SL_TOP [dict get $design cell] \
                  SL_SPEF $spef SL_MODE $mode SL_PINS $pins]
    lassign [run_sta spef_readback $sta $script $vars [file join [out_dir] readback_$mode.log] [file tail $spef]] out log
    set got [readback_parse $out $mode]

    # comparison
    set rows {}
    set nothing {}
    foreach entry $pins {
        lassign $entry net dpin lpins
        foreach edge {rise fall} {
            foreach p $lpins {
                if {![dict exists $got $net $edge elmore $p]} {
                    fail "spef_readback: OpenSTA printed no Elmore delay of net $net, $edge, at $p (log $log)"
                }
            }
            if {![dict exists $got $net $edge pi]} {
                fail "spef_readback: OpenSTA printed no pi line of net $net, $edge (log $log)"
            }
            set spi [dict get $got $net $edge pi]

            # an edge not compared, recorded as OpenSTA returned it
            if {![dict exists $ours $net $edge]} {
                lappend nothing [dict create net $net edge $edge pi $spi elmore [dict get $got $net $edge elmore]]
                continue
            }
            if {![llength $spi]} {
                fail "spef_readback: OpenSTA returned no pi for the [expr {$edge eq "rise" ? "rising" : "falling"}]\
                      output of net $net ([file tail $spef], $mode) (log $log)"
            }
            lassign $spi c2 rpi c1
            set p [dict get $ours $net $edge pi]
            foreach {fig sv ov} [list c_near $c2 [dict get $p c_near] R $rpi [dict get $p R] c_far $c1 [dict get $p c_far]] {
                lappend rows [list $net $edge $fig $sv $ov [rel_error $sv $ov]]
            }
            foreach lp $lpins {
                set sv [dict get $got $net $edge elmore $lp]
                set ov [dict get $ours $net $edge elmore $lp]
                lappend rows [list $net $edge elmore:$lp $sv $ov [rel_error $sv $ov]]
            }
        }
    }

    # greatest error and report
    set items [lmap r $rows {list [join [lrange $r 0 2] /] [lindex $r 5]}]
    set g [greatest $items]
    puts [format "spef_readback: %s, %s: %d figure(s) of %d net(s); greatest error %.6f%% (%s)" \
        [file tail $spef] $mode [llength $rows] [llength $pins] [lindex $g 1] [lindex $g 0]]
    foreach n $nothing {
        set els [join [lmap {p v} [dict get $n elmore] {string cat "$p " $v}] ", "]
        puts [format "spef_readback: net %s, falling output, not compared: sta::find_pi_elmore returned %s, sta::find_elmore %s" \
            [dict get $n net] [expr {[llength [dict get $n pi]] ? "{[dict get $n pi]}" : "nothing"}] $els]
    }
    return [dict create mode $mode spef $spef verilog $verilog rows $rows greatest $g not_compared $nothing log $log]
}

# ------------------------------------------------------------------------------------------
# OpenSTA's output
# ------------------------------------------------------------------------------------------

# sta/readback.tcl's lines
# Returns NET -> EDGE -> {pi {c2 rpi c1} elmore {LOAD_PIN T ...}}, pi empty where OpenSTA
# has none. A line that sta/readback.tcl does not print fails, naming it.
proc ::stray_ledger::readback_parse {text mode} {
    set got [dict create]
    set began 0
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} { fail "spef_readback: OpenSTA printed a line after its last: '$line'" }
        if {!$began} {
            if {$line ne "sl_readback begin $mode"} {
                fail "spef_readback: cannot parse OpenSTA's line '$line' (expected 'sl_readback begin $mode')"
            }
            set began 1
            continue
        }
        if {$line eq "sl_readback end"} { set ended 1; continue }
        if {[regexp {^sl_readback pi (\S+) (rise|fall) none$} $line - net edge]} {
            dict set got $net $edge pi {}
        } elseif {[regexp {^sl_readback pi (\S+) (rise|fall) (\S+) (\S+) (\S+)$} $line - net edge c2 rpi c1]
                  && [rc::finite $c2] && [rc::finite $rpi] && [rc::finite $c1]} {
            dict set got $net $edge pi [list $c2 $rpi $c1]
        } elseif {[regexp {^sl_readback elmore (\S+) (rise|fall) (\S+) (\S+)$} $line - net edge pin t]
                  && [rc::finite $t]} {
            dict set got $net $edge elmore $pin $t
        } else {
            fail "spef_readback: cannot parse OpenSTA's line '$line'"
        }
    }
    if {!$began} { fail "spef_readback: OpenSTA printed nothing that sta/readback.tcl prints" }
    if {!$ended} { fail "spef_readback: OpenSTA's output ends before 'sl_readback end'" }
    return $got
}

# ------------------------------------------------------------------------------------------
# Our figures at an edge
# ------------------------------------------------------------------------------------------

# pi and Elmore at one edge
# Returns {pi PI elmore {NODE T ...}}, PI as rc::pi gives it.
proc ::stray_ledger::edge_reduction {g edge} {
    set g [edge_graph $g $edge]
    set loads [dict get $g loads]
    if {[rc::check $g] eq "tree"} {
        set y [rc::admittance_moments $g]
        set el [rc::elmore $g]
    } else {
        set y [rc::mesh_admittance_moments $g]
        set el [dict create]
        set mm [rc::mesh_moments $g]
        foreach node [dict keys $loads] { dict set el $node [expr {-[lindex [dict get $mm $node] 0]}] }
    }
    return [dict create pi [rc::pi {*}$y] elmore $el]
}
