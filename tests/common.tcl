# Sourced by every tests/*.test: loads tcltest and the package from this checkout.
package require tcltest 2.5
namespace import ::tcltest::*
set ::sl_root [file normalize [file join [file dirname [info script]] ..]]
set ::auto_path [linsert $::auto_path 0 [file join $::sl_root tcl]]
package require stray_ledger
namespace import ::stray_ledger::*
# Results of tests go under build/tests, never into the source tree.
set ::env(SL_OUT) [file join $::sl_root build tests out]
file mkdir $::env(SL_OUT)

# A figure of Magic's technology file (libs.tech/magic/sky130A.tech), read here, not copied:
# the first line in the extraction style ngspice() that matches PATTERN; its field FIELD.
proc tech_figure {pattern field} {
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set f [open $tech]; set text [read $f]; close $f
    set start [string first "variants (),(orig),(si)" $text]
    if {$start < 0} { error "no extraction style ngspice() in sky130A.tech" }
    foreach line [split [string range $text $start end] \n] {
        if {[regexp $pattern $line]} { return [lindex $line $field] }
    }
    error "no line matching '$pattern' in sky130A.tech"
}
proc tech_resist {pattern field} {
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set f [open $tech]; set text [read $f]; close $f
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} { return [lindex $line $field] }
    }
    error "no line matching '$pattern' in sky130A.tech"
}
