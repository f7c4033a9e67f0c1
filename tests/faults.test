# ==========================================================================================
# faults.test  the planted faults' patches and the rows they name
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------------------

# A patch's opening lines are everything before its first '--- ' line.
proc opening {path} {
    set f [open $path]; set text [read $f]; close $f
    set i [string first "\n--- " $text]
    if {$i < 0} { error "[file tail $path] has no diff" }
    return [string range $text 0 $i]
}

# each [[fault]] as a dict of its key = "value" lines
proc faults {path} {
    set f [open $path]; set text [read $f]; close $f
    set out {}
    foreach block [lrange [split [regsub -all {\n\[\[fault\]\]\n} "\n$text" "\x01"] \x01] 1 end] {
        set entry [dict create]
        foreach line [split $block \n] {
            if {[regexp {^\[} $line]} break
            if {[regexp {^(\w+)\s*=\s*"(.*)"\s*$} $line - key value]} { dict set entry $key $value }
        }
        lappend out $entry
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# Patches used by more than one fault
# ------------------------------------------------------------------------------------------

# Per patch that two or more entries of CONFIGS use, each entry's file, name and whether
# the patch's opening lines name its row. A patch is read from ROOT.
proc shared_patches {root configs} {
    set users [dict create]
    foreach config $configs {
        foreach entry [faults [file join $root $config]] {
            dict lappend users [dict get $entry patch] [list [file tail $config] $entry]
        }
    }
    set out {}
    foreach patch [lsort [dict keys $users]] {
        if {[llength [dict get $users $patch]] < 2} continue
        set text [opening [file join $root $patch]]
        set rows {}
        foreach user [dict get $users $patch] {
            lassign $user config entry
            set want [dict get $entry fails]
            lappend rows $config [dict get $entry name] \
                [expr {[string first $want $text] >= 0 ? "names $want" : "does not name $want"}]
        }
        lappend out $patch $rows
    }
    return $out
}

# ------------------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------------------

test faults-1 {every patch under tests/faults opens with 'deliberate test bug'} -body {
    set bad {}
    foreach p [glob -directory [file join $::sl_root tests faults] *.patch] {
        if {![string match -nocase "*deliberate test bug*" [opening $p]]} { lappend bad [file tail $p] }
    }
    set bad
} -result {}

test faults-2 {each fault of sky130_nets.toml names its row, or its command's test, in its patch's opening lines} -body {
    set out {}
    foreach d [faults [file join $::sl_root signoff sky130_nets.toml]] {
        set text [opening [file join $::sl_root [dict get $d patch]]]
        if {[dict exists $d fails]} {
            set want [dict get $d fails]
        } else {
            set want [file tail [lindex [dict get $d command] end]]
        }
        lappend out [dict get $d name] [expr {[string first $want $text] >= 0 ? "names $want" : "does not name $want"}]
    }
    set out
} -result {elmore_no_downstream {names spec:elmore_bound_fanout4} pi_swapped {names spec:pi_delay_err_line_m1} magic_coupling_doubled {names magic_column.test}}

test faults-2b {each fault of sky130_drive.toml names its row in its patch's opening lines, and its patch applies to the tree} -body {
    set out {}
    foreach d [faults [file join $::sl_root signoff sky130_drive.toml]] {
        set text [opening [file join $::sl_root [dict get $d patch]]]
        set want [dict get $d fails]
        lappend out [dict get $d name] [expr {[string first $want $text] >= 0 ? "names $want" : "does not name $want"}]
        lappend out [catch {exec patch -p1 --dry-run -d $::sl_root -i [file join $::sl_root [dict get $d patch]]} m]
    }
    set out
} -result {spef_kilohm {names spec:spef_reduced_readback_err_line_m1} 0 pi_swapped_full_readback {names spec:spef_full_readback_err_line_m1} 0}

test faults-2c {a patch that two faults use names the rows of both} -body {
    shared_patches $::sl_root {signoff/sky130_nets.toml signoff/sky130_drive.toml}
} -result {tests/faults/pi_swapped.patch {sky130_nets.toml pi_swapped {names spec:pi_delay_err_line_m1} sky130_drive.toml pi_swapped_full_readback {names spec:spef_full_readback_err_line_m1}}}

test faults-2d {a shared patch that names only one of its two rows is shown not to name the other} -setup {
    set root [file join $::sl_root build tests shared_patch]
    file mkdir [file join $root faults]
    set f [open [file join $root faults one.patch] w]
    puts $f "deliberate test bug, named by spec:row_a alone\n--- a/x\n+++ b/x"
    close $f
    foreach {config row} {a.toml row_a b.toml row_b} {
        set f [open [file join $root $config] w]
        puts $f "\[\[fault\]\]\nname = \"fault_$row\"\npatch = \"faults/one.patch\"\nfails = \"spec:$row\""
        close $f
    }
} -body {
    shared_patches $root {a.toml b.toml}
} -cleanup {
    file delete -force $root
} -result {faults/one.patch {a.toml fault_row_a {names spec:row_a} b.toml fault_row_b {does not name spec:row_b}}}

test faults-2e {a fault with no row fails} -setup {
    set root [file join $::sl_root build tests shared_patch_norow]
    file mkdir $root
    set f [open [file join $root one.patch] w]
    puts $f "deliberate test bug\n--- a/x\n+++ b/x"
    close $f
    set f [open [file join $root a.toml] w]
    puts $f "\[\[fault\]\]\nname = \"first\"\npatch = \"one.patch\"\nfails = \"spec:row_a\"\n"
    puts $f "\[\[fault\]\]\nname = \"second\"\npatch = \"one.patch\"\n"
    close $f
} -body {
    shared_patches $root {a.toml}
} -cleanup {
    file delete -force $root
} -returnCodes error -result {key "fails" not known in dictionary}

test faults-3 {a patch with no diff fails} -body {
    set p [file join $::sl_root build tests nodiff.patch]
    set f [open $p w]; puts $f "deliberate test bug, and nothing else"; close $f
    opening $p
} -returnCodes error -result {nodiff.patch has no diff}

cleanupTests
