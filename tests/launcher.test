# ==========================================================================================
# launcher.test  tests of bin/stray-ledger
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

set launcher [file join $::sl_root bin stray-ledger]
set tmp [file join $::sl_root build tests launcher]
file mkdir $tmp

proc run_script {text} {
    set p [file join $::tmp s.tcl]
    set f [open $p w]; puts -nonewline $f $text; close $f
    set rc [catch {exec [info nameofexecutable] $::launcher $p 2>@1} out]
    list $rc $out
}

test launcher-1 {a failed command is reported, the rest still run, the exit status is non-zero with every failure listed} -body {
    lassign [run_script "read_kit -pdk nokit -corner tt\nputs after-1\nread_kit -pdk sky130A -corner zz\nputs after-2\n"] rc out
    list $rc [regexp {after-1} $out] [regexp {after-2} $out] [regexp {2 command\(s\) failed:} $out] \
        [regexp {s.tcl:1: read_kit -pdk nokit -corner tt: read_kit: kit 'nokit'} $out] \
        [regexp {s.tcl:3: read_kit -pdk sky130A -corner zz: read_kit: corner 'zz'} $out]
} -result {1 1 1 1 1 1}

test launcher-2 {a script whose commands all pass exits 0} -body {
    lassign [run_script "set x 1\n# a comment\nputs \[expr {\$x + 1}\]\n"] rc out
    list $rc [string trim $out]
} -result {0 2}

test launcher-3 {a command that spans lines runs as one command} -body {
    lassign [run_script "foreach i {1 2} {\n    puts i\$i\n}\n"] rc out
    list $rc [string trim $out]
} -result {0 {i1
i2}}

test launcher-4 {a script that ends inside a command fails} -body {
    lassign [run_script "puts \{\n"] rc out
    list $rc [regexp {ends inside a command} $out]
} -result {1 1}

test launcher-5 {a missing script fails} -body {
    set rc [catch {exec [info nameofexecutable] $::launcher [file join $::tmp none.tcl] 2>@1} out]
    list $rc [regexp {cannot read} $out]
} -result {1 1}

test launcher-7 {the words after the script reach it as ::argv and ::argc, and none without them} -body {
    set p [file join $::tmp words.tcl]
    set f [open $p w]; puts $f {puts "[llength $::argv] $::argc [join $::argv ,]"}; close $f
    list [exec [info nameofexecutable] $::launcher $p 1 32 {two words}] [exec [info nameofexecutable] $::launcher $p]
} -result {{3 3 1,32,two words} {0 0 }}

# examples/line_m1.tcl's opening comment names what is built (review R5): every command on
# its 'Built' lines is a command of the package.
test launcher-6 {examples/line_m1.tcl's opening comment names the built commands truly} -body {
    set f [open [file join $::sl_root examples line_m1.tcl]]; set t [read $f]; close $f
    set out {}
    foreach {re want} {{# Built and run here: ([^.]*)\.} 1 {# Built and run in \S+: ([^.]*)\.} 1} {
        if {![regexp -line $re $t - list]} { lappend out "no line matching $re"; continue }
        foreach c [split $list ,] {
            set c [string trim $c]
            set have [expr {[llength [info commands ::stray_ledger::$c]] > 0}]
            if {$have != $want} { lappend out "$c: [expr {$have ? "a command" : "no command"}]" }
        }
    }
    set out
} -result {}

cleanupTests
