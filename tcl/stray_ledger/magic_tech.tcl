# magic_tech.tcl -- reads Magic's technology file: its sections, the lines of one
# extraction style, and the capacitance rules of the routing layers in that style.
#
# Namespace ::stray_ledger::tech. Used by extract_rc (the spread of a net's capacitance
# over its nodes) and by stacks/make_sky130.tcl (the stack's heights and area rules).
#
# tech::section TECH NAME
#   The lines of section NAME (a line holding only the name opens it, "end" closes it),
#   as {lineno text} pairs. A file without that section fails.
#
# tech::extract_lines TECH STYLE
#   The lines of the extract section that apply to STYLE, of the form NAME(VARIANT) (for
#   example ngspice() or ngspice(hrhc)), as {lineno words} pairs, comments dropped. A
#   'variants' line inside the style restricts the lines after it to the variants it
#   lists ('variants *' lifts the restriction). A style or variant that the file lacks
#   fails, naming it.
#
# tech::layer_caps TECH STYLE
#   The capacitance rules of the routing layers met1 and met2 in STYLE, as Magic applies
#   them in its extraction (units aF, um):
#     LAYER {type T areacap aF/um^2 perimeter aF/um sidewall aF/um offset um
#            zbot um thickness um lines {...}}
#     overlap {met2 met1 {area aF/um^2 side aF/um}}
#     sidehalo um
#   areacap and perimeter are the defaultareacap and defaultperimeter lines (to the
#   substrate); sidewall and offset the defaultsidewall line (Magic's sidewall capacitance
#   between parallel edges of one layer a distance s apart is sidewall / (s + offset) per
#   unit length); overlap the defaultoverlap and defaultsideoverlap lines of met2 over
#   met1; zbot and thickness the height line; sidehalo the style's sidehalo line, the
#   distance within which Magic looks for coupling. lines names the line of each figure.
#   A rule missing or given twice fails, naming the layer and the style.
#
# Example
#
#   set caps [tech::layer_caps $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech ngspice()]
#   dict get $caps met1 areacap      ;# 25.78
#
# Limitations
#
#   - Only met1 and met2 (Magic types allm1 and allm2, planes metal1 and metal2) are read:
#     the layers the structures are drawn on.

namespace eval ::stray_ledger::tech {
    namespace path ::stray_ledger
    # path -> {mtime M lines {...}}
    variable cache [dict create]
    # Section names of Magic's technology file.
    variable sections {tech version planes types contact styles compose connect cifoutput
        cifinput mzrouter drc extract wiring router plowing plot}
    # Routing layer -> Magic type and plane of its rules.
    variable routing {met1 {type allm1 plane metal1} met2 {type allm2 plane metal2}}
}

# lines TECH: the file's lines, read once per modification time.
proc ::stray_ledger::tech::lines {path} {
    variable cache
    if {![file readable $path]} { fail "tech: Magic technology file $path is not readable" }
    set m [file mtime $path]
    if {![dict exists $cache $path] || [dict get $cache $path mtime] != $m} {
        dict set cache $path [dict create mtime $m lines [split [read_text $path] \n]]
    }
    return [dict get $cache $path lines]
}

proc ::stray_ledger::tech::section {path name} {
    variable sections
    set out {}
    set in ""
    set n 0
    foreach line [lines $path] {
        incr n
        set t [string trim $line]
        if {$in eq ""} {
            if {$t in $sections} { set in $t }
            continue
        }
        if {$t eq "end"} { set in ""; continue }
        if {$in eq $name} { lappend out $n $t }
    }
    if {![llength $out]} { fail "tech: [file tail $path] has no $name section" }
    return $out
}

proc ::stray_ledger::tech::extract_lines {path style} {
    if {![regexp {^(\w+)(\(\w*\))$} $style -> sname variant]} {
        fail "tech: extraction style '$style' is not of the form NAME(VARIANT)"
    }
    set out {}
    set found 0
    set cur ""
    set active {}
    foreach {n t} [section $path extract] {
        if {$t eq "" || [string index $t 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $t]
        if {[lindex $w 0] eq "style"} {
            set cur [lindex $w 1]
            set all [expr {[lindex $w 2] eq "variants" ? [split [lindex $w 3] ,] : {()}}]
            if {$cur eq $sname} {
                if {$variant ni $all} {
                    fail "tech: [file tail $path]:$n: style $sname has no variant $variant (it has [join $all {, }])"
                }
                set found 1
            }
            set active *
            continue
        }
        if {$cur ne $sname} continue
        if {[lindex $w 0] eq "variants"} {
            set active [split [lindex $w 1] ,]
            continue
        }
        if {$active eq "*" || $variant in $active} { lappend out $n $w }
    }
    if {!$found} { fail "tech: [file tail $path] has no extract style $sname" }
    return $out
}

# rule PATH STYLE EX WHAT KEYWORD COUNT ARGS: the one line of EX whose first word is
# KEYWORD, whose word count is COUNT and whose next words are ARGS; its last word (or
# words from index FROM on) as numbers. None, or two, fails naming WHAT.
proc ::stray_ledger::tech::rule {path style ex what keyword count args} {
    set hits {}
    foreach {n w} $ex {
        if {[lindex $w 0] ne $keyword || [llength $w] != $count} continue
        if {[lrange $w 1 [llength $args]] ne $args} continue
        lappend hits $n $w
    }
    if {![llength $hits]} { fail "tech: [file tail $path] has no $what in style $style" }
    if {[llength $hits] > 2} {
        fail "tech: [file tail $path] gives $what in style $style on more than one line ([join [dict keys $hits] {, }])"
    }
    lassign $hits n w
    set vals {}
    foreach v [lrange $w [expr {[llength $args] + 1}] end] {
        if {![string is double -strict $v]} {
            fail "tech: [file tail $path]:$n: $what '$v' is not a number"
        }
        lappend vals $v
    }
    return [list $n $vals]
}

proc ::stray_ledger::tech::layer_caps {path style} {
    variable routing
    set ex [extract_lines $path $style]
    set out [dict create]
    dict for {layer spec} $routing {
        set t [dict get $spec type]
        set p [dict get $spec plane]
        lassign [rule $path $style $ex "defaultareacap of $t" defaultareacap 4 $t $p] na va
        lassign [rule $path $style $ex "defaultperimeter of $t" defaultperimeter 4 $t $p] np vp
        lassign [rule $path $style $ex "defaultsidewall of $t" defaultsidewall 5 $t $p] ns vs
        # height lines name a comma list of types; the one that names T alone is the layer's
        set hits {}
        foreach {n w} $ex {
            if {[lindex $w 0] eq "height" && [llength $w] == 4 && $t in [split [lindex $w 1] ,]} { lappend hits $n $w }
        }
        if {[llength $hits] != 2} { fail "tech: [file tail $path] has [expr {[llength $hits] / 2}] height lines of $t in style $style, not one" }
        lassign $hits nh wh
        foreach v [lrange $wh 2 3] {
            if {![string is double -strict $v]} { fail "tech: [file tail $path]:$nh: height of $t '$v' is not a number" }
        }
        dict set out $layer [dict create type $t areacap [lindex $va 0] perimeter [lindex $vp 0] \
            sidewall [lindex $vs 0] offset [lindex $vs 1] zbot [lindex $wh 2] thickness [lindex $wh 3] \
            lines [dict create areacap $na perimeter $np sidewall $ns height $nh]]
    }
    set t2 [dict get $routing met2 type]; set p2 [dict get $routing met2 plane]
    set t1 [dict get $routing met1 type]; set p1 [dict get $routing met1 plane]
    lassign [rule $path $style $ex "defaultoverlap of $t2 over $t1" defaultoverlap 6 $t2 $p2 $t1 $p1] no vo
    lassign [rule $path $style $ex "defaultsideoverlap of $t2 over $t1" defaultsideoverlap 6 $t2 $p2 $t1 $p1] nso vso
    dict set out overlap [dict create met2 [dict create met1 [dict create area [lindex $vo 0] side [lindex $vso 0] \
        lines [dict create area $no side $nso]]]]
    lassign [rule $path $style $ex "sidehalo" sidehalo 2] nh vh
    dict set out sidehalo [lindex $vh 0]
    return $out
}
