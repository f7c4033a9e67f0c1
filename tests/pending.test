# ==========================================================================================
# pending.test  signoff/check_pending and the pending list's rows
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

set tmp [file join $::sl_root build tests pending]
file mkdir $tmp

# run check_pending on TEXT
proc check {text} {
    set p [file join $::tmp pending]
    set f [open $p w]; puts -nonewline $f $text; close $f
    set rc [catch {exec [file join $::sl_root signoff check_pending] $p 2>@1} out]
    # Tcl appends its own note on a non-zero exit, after the script's last line.
    set lines [lsearch -all -inline -not [split $out \n] {child process exited abnormally}]
    list $rc [lindex $lines end]
}

# ------------------------------------------------------------------------------------------
# Accuracy checks
# ------------------------------------------------------------------------------------------

test pending-1 {the project's own rows pass} -body {
    lindex [check "# comment\nstray-ledger:structure:pair_m1   not built yet\n\n"] 0
} -result 0

test pending-2 {a row keyed on a spec check fails, naming it} -body {
    check "stray-ledger:structure:pair_m1  not built yet\nsky130_nets:spec:pi_delay_err  5.2%\n"
} -result {1 sky130_nets:spec:pi_delay_err}

test pending-3 {rows keyed on arcs and reference fail too} -body {
    list [lindex [check "sky130_cells:arcs:inv_4  x\n"] 0] [lindex [check "sky130_cells:reference  x\n"] 0]
} -result {1 1}

test pending-4 {a word spec inside a reason does not count} -body {
    lindex [check "stray-ledger:corner:ss  not built yet: corner ss in the spec rows:spec\n"] 0
} -result 0

test pending-5 {a missing pending file fails} -body {
    set rc [catch {exec [file join $::sl_root signoff check_pending] [file join $::tmp none] 2>@1} out]
    list $rc [lindex [split $out \n] 0]
} -match glob -result {1 {check_pending: cannot read */build/tests/pending/none}}

test pending-6 {a key without the configuration's name fails too (review R5), and so does the same key with it} -body {
    list [check "spec:pi_delay_err  5.2%\n"] [check "sky130_nets:spec:pi_delay_err  5.2%\n"]
} -result {{1 spec:pi_delay_err} {1 sky130_nets:spec:pi_delay_err}}

test pending-7 {a key whose check merely starts with spec is the project's own} -body {
    lindex [check "stray-ledger:specimen:x  not built yet\nspecimen:x  not built yet\n"] 0
} -result 0

# ------------------------------------------------------------------------------------------
# Left-out figures against the benches
# ------------------------------------------------------------------------------------------

# The figures that signoff/benches/structures.tcl leaves out of a gate each stand in
# signoff/pending as stray-ledger:FIGURE:KEY, and every such row names a figure left out.
test pending-8 {each figure left out of a bench's gate has its pending row, and each such row a left-out figure} -body {
    set f [open [file join $::sl_root signoff benches structures.tcl]]; set t [read $f]; close $f
    if {![regexp {\nset left_out (\{.*?\n\})\n} $t - body]} { error "structures.tcl has no left_out list" }
    set want {}
    dict for {fig keys} [lindex $body 0] { foreach k $keys { lappend want stray-ledger:$fig:$k } }
    set f [open [file join $::sl_root signoff pending]]; set p [read $f]; close $f
    set have {}
    foreach line [split $p \n] {
        set k [lindex [split [string trim $line]] 0]
        if {[regexp {^stray-ledger:(pi_delay|pi_slew|twopole_step|ceff_delay|drive_slew|load_delay|sta_delay|sta_slew|sta_elmore):} $k]} { lappend have $k }
    }
    list [lsort [lmap k $want {expr {$k in $have ? [continue] : $k}}]] [lsort [lmap k $have {expr {$k in $want ? [continue] : $k}}]] [llength $want]
} -result {{} {} 350}

test pending-8b {each point left out of the bench constraint_points has its pending row, and each such row a left-out point} -body {
    set f [open [file join $::sl_root signoff benches constraint_points.tcl]]; set t [read $f]; close $f
    if {![regexp {\nset left_out \{([^\}]*)\}\n} $t - body]} { error "constraint_points.tcl has no left_out list" }
    set want [lmap k $body { string cat stray-ledger:constraint_points: $k }]
    set f [open [file join $::sl_root signoff pending]]; set p [read $f]; close $f
    set have {}
    foreach line [split $p \n] {
        set k [lindex [split [string trim $line]] 0]
        if {[string match stray-ledger:constraint_points:* $k]} { lappend have $k }
    }
    list [lsort [lmap k $want {expr {$k in $have ? [continue] : $k}}]] [lsort [lmap k $have {expr {$k in $want ? [continue] : $k}}]]
} -result {{} {}}

# ------------------------------------------------------------------------------------------
# rebuilt
# ------------------------------------------------------------------------------------------

test pending-9 {a row keyed on rebuilt fails, naming it, with the configuration's name and without (review R11)} -body {
    list [check "stray-ledger:structure:pair_m1  not built yet\nsky130_cells:rebuilt  1.2%\n"] \
         [check "rebuilt:x  1.2%\n"]
} -result {{1 sky130_cells:rebuilt} {1 rebuilt:x}}

test pending-10 {a rebuilt row with an item fails, naming it} -body {
    check "sky130_cells:rebuilt:sky130_fd_sc_hd__inv_4  1.2%\n"
} -result {1 sky130_cells:rebuilt:sky130_fd_sc_hd__inv_4}

test pending-11 {a key whose check merely starts with rebuilt is the project's own} -body {
    lindex [check "stray-ledger:rebuilding:x  not built yet\nrebuilding:x  not built yet\n"] 0
} -result 0

test pending-12 {a word rebuilt inside a reason does not count} -body {
    lindex [check "stray-ledger:liberty:inv_4/ss  not built yet: rebuilt by sky130_cells:rebuilt later\n"] 0
} -result 0

test pending-13 {a spec row and a rebuilt row in one list each fail under their own reason} -body {
    set p [file join $::tmp pending]
    set f [open $p w]; puts -nonewline $f "sky130_nets:spec:pi_delay_err  5.2%\nsky130_cells:rebuilt  1.2%\n"; close $f
    set rc [catch {exec [file join $::sl_root signoff check_pending] $p 2>@1} out]
    set lines [lsearch -all -inline -not [split [string map [list $p FILE] $out] \n] {child process exited abnormally}]
    list $rc {*}[lrange $lines 2 end]
} -result {1 {check_pending: FILE holds rows keyed on an accuracy check, which never stands on that list:} sky130_nets:spec:pi_delay_err {check_pending: FILE holds rows keyed on rebuilt, CI's sample against the committed cells, which never stands on that list:} sky130_cells:rebuilt}

cleanupTests
