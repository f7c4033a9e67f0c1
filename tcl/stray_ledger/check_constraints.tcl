# ==========================================================================================
# check_constraints.tcl  a Liberty's setup and hold between grid points
# ==========================================================================================

namespace eval ::stray_ledger {
    namespace export check_constraints
}

namespace eval ::stray_ledger::char {
    # Fixed cases, each {cell pin kind edge when data_slew clk_slew}. The when, as Liberty
    # writes it, narrows the side states, and "" takes every state that lets the pin change
    # the next state. They are the points at which the library of commit 9fb4d9c failed to
    # capture or pushed CLK to Q out past 10%, and the one at which the first library of
    # issue 33 did (commit c868f5f).
    variable constraint_cases {
        {sky130_fd_sc_hd__dfxtp_1  D   setup fall {}         300e-12  40e-12}
        {sky130_fd_sc_hd__dfxtp_1  D   setup fall {}         600e-12  40e-12}
        {sky130_fd_sc_hd__dfxtp_1  D   setup fall {}         1000e-12 40e-12}
        {sky130_fd_sc_hd__dfxtp_1  D   hold  rise {}         40e-12   300e-12}
        {sky130_fd_sc_hd__dfxtp_1  D   hold  rise {}         40e-12   600e-12}
        {sky130_fd_sc_hd__dfxtp_1  D   hold  rise {}         40e-12   1000e-12}
        {sky130_fd_sc_hd__dfxtp_1  D   hold  fall {}         40e-12   600e-12}
        {sky130_fd_sc_hd__sdfxtp_1 D   setup fall {}         600e-12  40e-12}
        {sky130_fd_sc_hd__sdfxtp_1 D   setup fall {}         1000e-12 40e-12}
        {sky130_fd_sc_hd__sdfxtp_1 D   setup rise {}         600e-12  40e-12}
        {sky130_fd_sc_hd__sdfxtp_1 D   hold  rise {}         40e-12   300e-12}
        {sky130_fd_sc_hd__sdfxtp_1 D   hold  rise {}         40e-12   600e-12}
        {sky130_fd_sc_hd__sdfxtp_1 D   hold  rise {}         40e-12   1000e-12}
        {sky130_fd_sc_hd__sdfxtp_1 SCD hold  rise SCE        40e-12   600e-12}
        {sky130_fd_sc_hd__sdfxtp_1 SCE hold  rise D&!SCD     22.5e-12 1225e-12}
    }
}

# ------------------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------------------

# points off the grid of one table
#
# The centre of each cell on the table's diagonal, and of the two corner cells that pair
# one axis's last interval with the other's first, so that every interval of both axes is
# crossed off the grid and the last interval of each is checked at both ends of the other.
proc ::stray_ledger::char::constraint_points {axis1 axis2} {
    foreach axis [list $axis1 $axis2] {
        if {[llength $axis] < 2} { fail "check_constraints: an axis of [llength $axis] point(s) has no interval" }
        foreach x $axis {
            if {![rc::finite $x]} { fail "check_constraints: an axis holds '$x', not a finite number" }
        }
    }
    set m1 [lmap a [lrange $axis1 0 end-1] b [lrange $axis1 1 end] { expr {($a + $b) / 2.0} }]
    set m2 [lmap a [lrange $axis2 0 end-1] b [lrange $axis2 1 end] { expr {($a + $b) / 2.0} }]
    set n [expr {min([llength $m1], [llength $m2])}]
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [list [lindex $m1 $k] [lindex $m2 $k]] }
    foreach p [list [list [lindex $m1 end] [lindex $m2 0]] [list [lindex $m1 0] [lindex $m2 end]] \
                   [list [lindex $m1 end] [lindex $m2 end]]] {
        if {$p ni $out} { lappend out $p }
    }
    return $out
}

# a point's key
proc ::stray_ledger::char::constraint_key {cell pin kind edge side dslew cslew} {
    set short [regsub {^sky130_fd_sc_hd__} $cell ""]
    set w [expr {[dict size $side] ? "@[when $side]" : ""}]
    return [format "%s/%s%s/%s_%s/d%.4g_c%.4g" $short $pin $w $kind $edge [expr {$dslew * 1e12}] [expr {$cslew * 1e12}]]
}

# sensitising side states that a when allows
proc ::stray_ledger::char::sides_of_when {ns pin text} {
    set all [ff_side_states $ns $pin]
    if {$text eq ""} { return $all }
    set others [lsearch -all -inline -exact -not [dict get $ns pins] $pin]
    set allowed [lmap st [when_states $text $others] { when $st }]
    set out [lmap st $all { expr {[when $st] in $allowed ? $st : [continue]} }]
    if {![llength $out]} {
        fail "check_constraints: when \"$text\" allows no side state that lets pin $pin change the next state"
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# Liberty's tables
# ------------------------------------------------------------------------------------------

# a clocked cell's setup and hold tables
#
# Returns a dict PIN -> KIND -> EDGE -> the table as liberty::table gives it, in seconds.
proc ::stray_ledger::char::constraint_tables {lib cell} {
    set ts [dict get [liberty::units $lib] time_s]
    set cg [liberty::cell $lib $cell]
    set out [dict create]
    foreach pg [liberty::groups $cg pin] {
        set pin [lindex [dict get $pg names] 0]
        foreach g [liberty::groups $pg timing] {
            set type [liberty::attr $g timing_type]
            if {$type ni {setup_rising hold_rising}} { continue }
            set kind [lindex [split $type _] 0]
            foreach edge {rise fall} {
                set groups [liberty::groups $g ${edge}_constraint]
                if {[llength $groups] != 1} {
                    fail "check_constraints: $cell pin $pin $type has [llength $groups] ${edge}_constraint tables, not one"
                }
                set t [liberty::table [lindex $groups 0] $lib]
                foreach k {index_1 index_2} { dict set t $k [lmap v [dict get $t $k] { expr {$v * $ts} }] }
                dict set t values [lmap row [dict get $t values] { lmap v $row { expr {$v * $ts} } }]
                dict set out $pin $kind $edge $t
            }
        }
    }
    if {![dict size $out]} { fail "check_constraints: $cell has no setup_rising or hold_rising table" }
    return $out
}

# ------------------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------------------

# trials at the Liberty's value
#
# Each trial is {key cell ns pin kind edge side dslew cslew value}. A trial holds where Q
# starts at its rail, captures, and CLK to Q is at most 1 + ff_pushout times its value at
# the search's passing end, the long margin of docs/commands.md section 14.7. The runs are
# named t1, t2 and so on in the order of the trials, since a key holds characters that a
# run's name may not.
proc ::stray_ledger::char::constraint_trials {cmd dir trials} {
    set jobinfo [dict create]
    set ref_pts {}
    set pts {}
    set k 0
    foreach t $trials {
        lassign $t key cell ns pin kind edge side dslew cslew value
        set id t[incr k]
        dict set jobinfo $id [list $cmd $cell $ns $kind $pin $edge $side $dslew $cslew 0.5e-15]
        lappend ref_pts [list $id [lindex [constraint_ends $dslew $cslew] 0]]
        lappend pts [list $id $value]
    }
    set ref [dict create]
    foreach pt $ref_pts r [constraint_eval $cmd $dir $jobinfo $ref $ref_pts] t $trials {
        if {![dict get $r ok]} {
            fail "$cmd: [lindex $t 0]: the flip-flop does not capture with the long margin of\
                  [spice::num [lindex $pt 1]] s"
        }
        dict set ref [lindex $pt 0] [dict get $r delay]
    }
    set out {}
    foreach pt $pts r [constraint_eval $cmd $dir $jobinfo $ref $pts] t $trials {
        set id [lindex $pt 0]
        lappend out [dict create key [lindex $t 0] id $id value [lindex $pt 1] ok [dict get $r ok] \
            captured [expr {[dict get $r started] && [dict get $r captured]}] \
            ratio [expr {[dict get $r delay] / [dict get $ref $id]}]]
    }
    return [list $out $jobinfo $ref]
}

# criterion's values by the search
proc ::stray_ledger::char::constraint_search {cmd dir jobinfo ref ids} {
    variable ff_steps
    if {![llength $ids]} { return {} }
    set searches {}
    foreach id $ids {
        lassign [dict get $jobinfo $id] - - - - - - - dslew cslew
        lassign [constraint_ends $dslew $cslew] pass fail
        lappend searches [dict create id $id pass $pass fail $fail]
    }
    set b [bisect_many $searches $ff_steps [list ::stray_ledger::char::constraint_eval $cmd $dir $jobinfo $ref]]
    set out [dict create]
    dict for {id res} $b { dict set out $id [dict get $res value] }
    return $out
}

# ------------------------------------------------------------------------------------------
# Gate
# ------------------------------------------------------------------------------------------

# misses outside the left-out list
#
# A key of the left-out list that holds fails, so that it leaves the list; one that names
# no checked point fails too.
proc ::stray_ledger::char::constraint_gate {rows left_out} {
    set keys [lmap r $rows { dict get $r key }]
    foreach k $left_out {
        if {$k ni $keys} { fail "check_constraints: left-out point $k is not a checked point" }
    }
    set misses {}
    foreach r $rows {
        set key [dict get $r key]
        if {[dict get $r ok] && $key in $left_out} {
            fail "check_constraints: left-out point $key holds now; take it off the list and its pending row"
        }
        if {![dict get $r ok] && $key ni $left_out} { lappend misses $key }
    }
    return $misses
}

# greatest push-out among the points that capture
#
# Returns {ratio KEY}, with ratio 0 and no key where no point outside the left-out list
# captures.
proc ::stray_ledger::char::pushout_greatest {rows left_out} {
    set best 0.0
    set at ""
    foreach r $rows {
        if {![dict get $r captured] || [dict get $r key] in $left_out} { continue }
        if {![rc::finite [dict get $r ratio]]} { fail "check_constraints: [dict get $r key]: push-out '[dict get $r ratio]' is not a finite number" }
        if {[dict get $r ratio] > $best} { set best [dict get $r ratio]; set at [dict get $r key] }
    }
    return [list $best $at]
}

# ------------------------------------------------------------------------------------------
# check_constraints
# ------------------------------------------------------------------------------------------

proc ::stray_ledger::check_constraints {args} {
    set cmd check_constraints
    set o [parse_options $cmd $args {-lib required -cells required -cases 1 -grid 1}]
    need $cmd kit
    if {![file readable [dict get $o lib]]} { fail "$cmd: -lib [dict get $o lib] is not a readable file" }
    foreach k {cases grid} {
        if {[dict get $o $k] ni {0 1}} { fail "$cmd: -$k '[dict get $o $k]' must be 0 or 1" }
    }
    set lib [liberty::read_file [dict get $o lib]]
    set cells [dict get $o cells]
    if {[catch {llength $cells} n] || !$n} { fail "$cmd: -cells '$cells' names no cell" }
    set dir [out_dir check_constraints]
    set trials {}
    set seen [dict create]
    foreach cell $cells {
        if {![dict exists [grid::cell $cell] clock]} { fail "$cmd: $cell is not a clocked cell of liberty/grid.tcl" }
        set ns [char::next_state $cmd $cell [file join $dir $cell]]
        set tables [char::constraint_tables $lib $cell]

        # points of each table
        set points [dict create]
        dict for {pin kinds} $tables {
            dict for {kind edges} $kinds {
                dict for {edge t} $edges {
                    set list {}
                    if {[dict get $o grid]} {
                        foreach p [char::constraint_points [dict get $t index_1] [dict get $t index_2]] {
                            foreach side [char::ff_side_states $ns $pin] { lappend list [concat [list $side] $p] }
                        }
                    }
                    dict set points $pin $kind $edge $list
                }
            }
        }

        # the review's cases
        if {[dict get $o cases]} {
            foreach c $char::constraint_cases {
                lassign $c ccell pin kind edge when dslew cslew
                if {$ccell ne $cell} { continue }
                if {![dict exists $points $pin $kind $edge]} {
                    fail "$cmd: case $c: $cell has no $kind table for pin $pin"
                }
                set list [dict get $points $pin $kind $edge]
                foreach side [char::sides_of_when $ns $pin $when] { lappend list [list $side $dslew $cslew] }
                dict set points $pin $kind $edge $list
            }
        }

        # one trial a point and side state
        dict for {pin kinds} $points {
            dict for {kind edges} $kinds {
                dict for {edge list} $edges {
                    set t [dict get $tables $pin $kind $edge]
                    foreach p $list {
                        lassign $p side dslew cslew
                        set key [char::constraint_key $cell $pin $kind $edge $side $dslew $cslew]
                        if {[dict exists $seen $key]} { continue }
                        dict set seen $key 1
                        set value [liberty::lookup $t $dslew $cslew -cell $cell -pin $pin -what ${kind}_$edge]
                        lappend trials [list $key $cell $ns $pin $kind $edge $side $dslew $cslew $value]
                    }
                }
            }
        }
    }
    if {![llength $trials]} { fail "$cmd: no point to check" }

    # trials, then the search where a trial misses
    lassign [char::constraint_trials $cmd $dir $trials] rows jobinfo ref
    set missed [lmap r $rows { expr {[dict get $r ok] ? [continue] : [dict get $r id]} }]
    set values [char::constraint_search $cmd $dir $jobinfo $ref $missed]
    set out {}
    foreach r $rows t $trials {
        lassign $t key cell ns pin kind edge side dslew cslew
        if {[dict exists $values [dict get $r id]]} { dict set r criterion [dict get $values [dict get $r id]] }
        lappend out [dict merge $r [dict create cell $cell pin $pin kind $kind edge $edge \
            when [char::when $side] data_slew $dslew clk_slew $cslew]]
    }
    return $out
}
