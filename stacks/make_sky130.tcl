#!/usr/bin/env tclsh
# make_sky130.tcl -- writes the sky130A process stack of one corner as an ITF file.
#
# Synopsis
#   tclsh stacks/make_sky130.tcl -corner tt [-o FILE]
#
# Options
#   -corner   tt. ss and ff fail: their stacks (res_high, res_low; styles
#             ngspice(hrhc), ngspice(lrlc)) are not built yet.
#   -o        Output file. The default is stacks/sky130_CORNER.itf beside this script.
#
# Example
#   tclsh stacks/make_sky130.tcl -corner tt
#
# Every figure is read at run time from files that ship with the kit under
# $PDK_ROOT/sky130A, and each is written with a comment naming the file (relative to the
# kit root) and the line it came from:
#   - z and thickness of conductors and vias: the height lines of Magic's technology file
#     libs.tech/magic/sky130A.tech, in the extract style of the corner;
#   - sheet resistance (RPSQ) and via resistance (RPV): the parameters of
#     libs.tech/combined/rescap/res_typical__cap_typical.spice;
#   - via cut area (AREA): the squares-grid cut size of the via's GDS layer in the same
#     technology file (cifoutput style gdsii);
#   - dielectric permittivity (ER): derived from Magic's defaultareacap of the conductor
#     above each dielectric and the heights it spans (below), since the kit ships no
#     dielectric constants.
# A figure that cannot be found fails the generator, naming it. No figure is defaulted.
#
# Conventions (read back by read_stack): z = 0, the ground plane, is Magic's height 0 and
# the bottom of the lowest dielectric. Layers are listed top to bottom. A conductor's bottom
# is the top of the dielectric listed below it; it is embedded in the dielectric listed
# directly above it. Dielectric k spans from the bottom of conductor k-1 to the bottom of
# conductor k (the first from z = 0 to the bottom of poly). Its permittivity er_k solves
#   C_k = eps0 / sum_j (t_j / er_j), over the dielectrics below conductor k,
# where C_k is Magic's defaultareacap of conductor k, so that every conductor's
# parallel-plate capacitance to the ground plane equals Magic's own area rule.
#
# The output is the same, byte for byte, on every run: no dates, no paths of this machine.

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl stray_ledger session.tcl]
source [file join $here .. tcl stray_ledger read_kit.tcl]
source [file join $here .. tcl stray_ledger magic_tech.tcl]

namespace eval ::make_sky130 {
    variable kit sky130A
    # eps0 = 8.8541878128e-12 F/m = 8.8541878128 aF/um; with C in aF/um^2,
    # eps0 / C is an electrical thickness sum(t/er) in um.
    variable eps0 8.8541878128
    variable tech libs.tech/magic/sky130A.tech
    variable nodeinfo .config/nodeinfo.json

    # Conductors, bottom to top: ITF name, Magic type of the height line, Magic type of
    # the defaultareacap line, rescap parameter (ohm/sq), Magic resist line's type.
    variable conductors {
        poly {height allpoly areacap *poly rescap rp1 resist (allpolynonres)/active}
        li1  {height allli   areacap allli rescap rl1 resist (allli)/locali}
        met1 {height allm1   areacap allm1 rescap rm1 resist (allm1)/metal1}
        met2 {height allm2   areacap allm2 rescap rm2 resist (allm2)/metal2}
        met3 {height allm3   areacap allm3 rescap rm3 resist (allm3)/metal3}
        met4 {height allm4   areacap allm4 rescap rm4 resist (allm4)/metal4}
        met5 {height allm5   areacap allm5 rescap rm5 resist (allm5)/metal5}
    }
    # Vias, bottom to top: ITF name, lower and upper conductor, Magic type of the height
    # line, GDS layer of the cut (cifoutput), rescap parameter (ohm per cut), Magic contact type.
    variable vias {
        mcon {from li1  to met1 height mcon cif MCON rescap rcl1   contact mcon}
        via  {from met1 to met2 height v1   cif VIA1 rescap rcvia  contact m2c}
        via2 {from met2 to met3 height v2   cif VIA2 rescap rcvia2 contact m3c}
        via3 {from met3 to met4 height v3   cif VIA3 rescap rcvia3 contact via3}
        via4 {from met4 to met5 height v4   cif VIA4 rescap rcvia4 contact via4}
    }
    variable built {tt}
}

proc ::make_sky130::die {msg} {
    return -code error -errorcode {STRAY_LEDGER} "make_sky130: $msg"
}

# A figure as written: ten significant digits, which also drops the binary residue of a
# difference (1.3761 - 0.9361 = 0.44).
proc ::make_sky130::num {x} {
    return [format %.10g $x]
}

# The lines of a kit file, read once.
proc ::make_sky130::lines {rel} {
    variable cache
    variable kit_root
    if {![info exists cache($rel)]} {
        set p [file join $kit_root $rel]
        if {![file readable $p]} { die "kit file $rel is missing under \$PDK_ROOT/[file tail $kit_root]" }
        set cache($rel) [split [::stray_ledger::read_text $p] \n]
    }
    return $cache($rel)
}

# The lines of one section of Magic's technology file, as {lineno text} pairs, and the
# lines of the extract section that apply to STYLE (for example ngspice()), as {lineno
# words} pairs: read by the package's tech reader (tcl/stray_ledger/magic_tech.tcl).
proc ::make_sky130::tech_section {name} {
    variable tech
    variable kit_root
    return [::stray_ledger::tech::section [file join $kit_root $tech] $name]
}
proc ::make_sky130::extract_lines {style} {
    variable tech
    variable kit_root
    return [::stray_ledger::tech::extract_lines [file join $kit_root $tech] $style]
}

# The one line among PAIRS ({lineno words}) whose words match MATCH (a command prefix
# called with the words); none or two fail, naming WHAT.
proc ::make_sky130::one {pairs what match} {
    variable tech
    set hits {}
    foreach {n w} $pairs {
        if {[{*}$match $w]} { lappend hits $n $w }
    }
    if {[llength $hits] == 0} { die "$tech: no $what" }
    if {[llength $hits] > 2} {
        die "$tech: $what appears on more than one line ([join [dict keys $hits] {, }])"
    }
    return $hits
}

proc ::make_sky130::is_height {type w} {
    expr {[lindex $w 0] eq "height" && [llength $w] == 4 && $type in [split [lindex $w 1] ,]}
}
proc ::make_sky130::is_areacap {type w} {
    expr {[lindex $w 0] eq "defaultareacap" && [llength $w] == 4 && [lindex $w 1] eq $type}
}
proc ::make_sky130::is_resist {type w} {
    expr {[lindex $w 0] eq "resist" && [lindex $w 1] eq $type}
}
proc ::make_sky130::is_contact {type w} {
    expr {[lindex $w 0] eq "contact" && [llength $w] == 3 && $type in [split [lindex $w 1] ,]}
}

# A number read from a kit line; anything else fails, naming file and line.
# height_of LINES TECH STYLE TYPE WHAT: Magic's height line of TYPE (for WHAT) in the style:
# {line-number words bottom thickness}; a missing, repeated or unparsed line fails.
proc ::make_sky130::height_of {ex tech style type what} {
    lassign [one $ex "height line for $type ($what) in style $style" [list is_height $type]] hn hw
    set zb [number $tech $hn [lindex $hw 2] "height of $type"]
    set t [number $tech $hn [lindex $hw 3] "thickness of $type"]
    return [list $hn $hw $zb $t]
}

proc ::make_sky130::number {rel n v what} {
    if {![string is double -strict $v] || [string match -nocase *inf* $v] || [string match -nocase *nan* $v]} {
        die "$rel:$n: $what '$v' is not a number"
    }
    return $v
}

# The rescap parameter NAME: {lineno value}. A parameter not found fails, naming it.
proc ::make_sky130::rescap {rel name what} {
    set n 0
    set hits {}
    foreach line [lines $rel] {
        incr n
        if {[regexp {^\+\s*(\w+)\s*=\s*(\S+)} $line -> p v] && $p eq $name} {
            lappend hits $n $v
        }
    }
    if {![llength $hits]} { die "$rel has no parameter $name ($what)" }
    if {[llength $hits] > 2} { die "$rel: parameter $name ($what) is set on more than one line" }
    lassign $hits n v
    return [list $n [number $rel $n $v "$name ($what)"]]
}

# The cut of GDS layer CIF in cifoutput style gdsii: {lineno size_nm scalefactor_lineno}.
proc ::make_sky130::cut_size {cif what} {
    variable tech
    set style ""
    set layer ""
    set scale ""
    set hit {}
    foreach {n t} [tech_section cifoutput] {
        if {$t eq "" || [string index $t 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $t]
        switch -- [lindex $w 0] {
            style { set style [lindex $w 1]; set layer "" }
            layer - templayer { set layer [expr {[lindex $w 0] eq "layer" ? [lindex $w 1] : ""}] }
            scalefactor {
                if {$style eq "gdsii"} {
                    if {[lindex $w 2] ne "nanometers"} {
                        die "$tech:$n: cifoutput style gdsii has scalefactor '[lrange $w 1 end]', not in nanometers"
                    }
                    set scale $n
                }
            }
            squares - squares-grid {
                if {$style eq "gdsii" && $layer eq $cif} {
                    if {[llength $hit]} { die "$tech:$n: layer $cif has a second squares rule" }
                    set hit [list $n [number $tech $n [lindex $w 2] "cut size of $cif"]]
                }
            }
        }
    }
    if {![llength $hit]} { die "$tech: cifoutput style gdsii has no squares rule for layer $cif ($what)" }
    if {$scale eq ""} { die "$tech: cifoutput style gdsii has no scalefactor line" }
    return [list {*}$hit $scale]
}

proc ::make_sky130::main {argv} {
    variable kit
    variable kit_root
    variable eps0
    variable tech
    variable nodeinfo
    variable conductors
    variable vias
    variable built
    variable ::stray_ledger::corners

    set o [::stray_ledger::parse_options make_sky130 $argv {-corner required -o {}}]
    set corner [dict get $o corner]
    if {![dict exists $corners $kit $corner]} {
        die "corner '$corner' is not one of [join [dict keys [dict get $corners $kit]] {, }]"
    }
    if {$corner ni $built} {
        die "the $corner stack is not built yet; only [join $built {, }] is"
    }
    set row [dict get $corners $kit $corner]
    set out [dict get $o o]
    if {$out eq ""} { set out [file join $::here sky130_$corner.itf] }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { die "PDK_ROOT is not set" }
    set kit_root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $kit_root]} { die "kit $kit is not under \$PDK_ROOT" }
    set style [dict get $row style]
    set res [file join libs.tech combined rescap [dict get $row rescap].spice]

    # The corner's temperature comes from the corner table in read_kit.tcl. It is cited
    # without a line number, so that edits elsewhere in that file leave this output alone.
    set kitfile tcl/stray_ledger/read_kit.tcl

    # The kit's release, for the header.
    set rel ""
    set commit ""
    set n 0
    foreach line [lines $nodeinfo] {
        incr n
        if {$rel eq "" && [regexp {^\s*"open_pdks":\s*"([0-9.]+)"} $line -> v]} { set rel [list $n $v] }
        if {$commit eq "" && [regexp {^\s*"open_pdks":\s*"([0-9a-f]{40})"} $line -> v]} { set commit [list $n $v] }
    }
    if {$rel eq "" || $commit eq ""} { die "$nodeinfo names no open_pdks release and commit" }

    set ex [extract_lines $style]

    # Conductors: z, thickness, area capacitance, sheet resistance.
    set C [dict create]
    foreach {name spec} $conductors {
        dict with spec {}
        lassign [height_of $ex $tech $style $height $name] hn hw zb t
        if {$t <= 0} { die "$tech:$hn: thickness of $height is not positive" }
        lassign [one $ex "defaultareacap line for $areacap ($name) in style $style" [list is_areacap $areacap]] cn cw
        set cap [number $tech $cn [lindex $cw 3] "defaultareacap of $areacap"]
        if {$cap <= 0} { die "$tech:$cn: defaultareacap of $areacap is not positive" }
        lassign [rescap $res $rescap "sheet resistance of $name"] rn rv
        lassign [one $ex "resist line for $resist ($name) in style $style" [list is_resist $resist]] mn mw
        dict set C $name [dict create zbot $zb t $t hline $hn htext [join $hw] cap $cap cline $cn ctext [join $cw] \
            rpsq $rv rline $rn rparam $rescap mres [lindex $mw 2] mline $mn mtext [join $mw]]
    }
    # Dielectrics, bottom to top: dielectric k below conductor k.
    set names [dict keys $C]
    set D {}
    set zprev 0
    set sum 0.0
    set terms {}
    set prevname ""
    foreach name $names {
        set c [dict get $C $name]
        set zb [dict get $c zbot]
        set t [num [expr {$zb - $zprev}]]
        if {$t <= 0} { die "$tech:[dict get $c hline]: $name's bottom ($zb um) is not above $zprev um" }
        set el [expr {$eps0 / [dict get $c cap]}]
        if {$el <= $sum} {
            die "$tech:[dict get $c cline]: defaultareacap of $name ([dict get $c cap] aF/um^2) is not below\
                 the one of the conductor under it; no positive permittivity gives it"
        }
        set er [num [expr {$t / ($el - $sum)}]]
        lappend D [dict create name ild_$name zbot $zprev ztop $zb t $t er $er el $el sum $sum \
            terms $terms conductor $name below $prevname]
        lappend terms "[num $t]/$er"
        set sum [expr {$sum + $t / double($er)}]
        if {$prevname ne ""} {
            set tp [dict get $C $prevname t]
            if {$tp > $t} { die "$prevname ([num $tp] um) is thicker than the dielectric ild_$name ($t um) it is embedded in" }
        }
        set zprev $zb
        set prevname $name
    }
    # Above the top conductor's bottom: an assumption, not a kit figure.
    set top [lindex $names end]
    set ttop [dict get $C $top t]
    set ertop [dict get [lindex $D end] er]
    set ztopmost [num [expr {[dict get $C $top zbot] + $ttop}]]

    # Vias.
    set V [dict create]
    foreach {name spec} $vias {
        dict with spec {}
        lassign [height_of $ex $tech $style $height "via $name"] hn hw zb t
        set ftop [expr {[dict get $C $from zbot] + [dict get $C $from t]}]
        set tbot [dict get $C $to zbot]
        if {abs($zb - $ftop) > 1e-9 || abs($zb + $t - $tbot) > 1e-9} {
            die "$tech:$hn: via $name spans [num $zb] .. [num [expr {$zb + $t}]] um, not from $from's top\
                 ([num $ftop] um) to $to's bottom ([num $tbot] um)"
        }
        lassign [cut_size $cif "via $name"] sn size scn
        if {$size <= 0} { die "$tech:$sn: cut size of $cif is not positive" }
        lassign [rescap $res $rescap "resistance of via $name"] rn rv
        lassign [one $ex "contact line for $contact (via $name) in style $style" [list is_contact $contact]] mn mw
        dict set V $name [dict create from $from to $to zbot $zb ztop [num [expr {$zb + $t}]] hline $hn htext [join $hw] \
            size $size sline $sn scline $scn cif $cif rpv $rv rline $rn rparam $rescap \
            mres [lindex $mw 2] mline $mn mtext [join $mw]]
    }

    # The file.
    set L {}
    set hashes {}
    foreach f [list $tech $res $nodeinfo] {
        lappend hashes "\$   $f  sha256 [::stray_ledger::file_hash [file join $kit_root $f]]"
    }
    lappend L \
        "\$ sky130_$corner.itf -- process stack of the kit $kit, corner $corner, for stray-ledger." \
        "\$ Generated by: tclsh stacks/make_sky130.tcl -corner $corner" \
        "\$ from files of the kit $kit under \$PDK_ROOT; paths below are relative to \$PDK_ROOT/$kit." \
        "\$ Kit: open_pdks [lindex $rel 1], commit [lindex $commit 1] ($nodeinfo:[lindex $rel 0], :[lindex $commit 0])." \
        "\$ Do not edit this file; change the generator and rerun it." \
        "\$ kit $kit corner $corner" \
        "\$" \
        "\$ Sources, read at run time, never copied into the repository:" \
        {*}$hashes \
        "\$" \
        "\$ Conventions. Units: um, ohm/sq, ohm, um^2. z = 0, the ground plane, is Magic's height 0" \
        "\$ and the top of the lowest dielectric, substrate, as Field Solver (fsv), Read ITF, places" \
        "\$ it. Layers are listed top to bottom. A conductor's" \
        "\$ bottom is the top of the dielectric listed below it; it is embedded in the dielectric" \
        "\$ listed directly above it. Dielectric ild_X spans from the bottom of the conductor under" \
        "\$ X (z = 0 for poly) to the bottom of X. Conductor z and thickness are Magic's height lines" \
        "\$ in extract style $style; RPSQ and RPV are the rescap parameters of the corner." \
        "\$" \
        "\$ Permittivities are derived, not kit figures: the kit ships no dielectric constants." \
        "\$ Each ER solves C_X = eps0 / sum(t/er) over the dielectrics below conductor X, with" \
        "\$ C_X Magic's defaultareacap of X in style $style and eps0 = 8.8541878128e-12 F/m" \
        "\$ (8.8541878128 aF/um). The parallel-plate capacitance of every conductor to the ground" \
        "\$ plane therefore equals Magic's own area rule, so a field solution on this stack tests" \
        "\$ Magic's fringe and coupling rules, not its area ones." \
        "\$" \
        "\$ Assumption, not a kit figure: dielectric top_$top fills from $top's bottom to its top" \
        "\$ ([num [dict get $C $top zbot]] .. $ztopmost um, $tech:[dict get $C $top hline]) with the permittivity derived" \
        "\$ for ild_$top. Above $ztopmost um the file lists nothing; the reader's background fills it." \
        "\$" \
        "\$ Placeholder, not a kit figure: dielectric substrate, the lowest, lies below the ground" \
        "\$ plane and holds no field; its thickness and permittivity have no effect." \
        "" \
        "TECHNOLOGY = $kit" \
        "GLOBAL_TEMPERATURE = [dict get $row temp]  \$ corner $corner, row $corner of the project's corner table in $kitfile; not a kit figure" \
        ""

    # Top to bottom: top dielectric, then each conductor with the dielectric below it.
    set ctop [dict get $C $top]
    lappend L \
        "DIELECTRIC top_$top \{" \
        "    \$ assumption: from $top's bottom to its top, [num [dict get $ctop zbot]] .. $ztopmost um; embeds $top." \
        "    THICKNESS=[num $ttop]  \$ $top's thickness, $tech:[dict get $ctop hline] ([dict get $ctop htext])" \
        "    ER=$ertop  \$ assumption, not a kit figure: the permittivity derived for ild_$top, below" \
        "\}"
    foreach d [lreverse $D] {
        set name [dict get $d conductor]
        set c [dict get $C $name]
        set zt [num [expr {[dict get $c zbot] + [dict get $c t]}]]
        lappend L \
            "CONDUCTOR $name \{" \
            "    \$ z [dict get $c zbot] .. $zt um: $tech:[dict get $c hline] ([dict get $c htext])" \
            "    THICKNESS=[dict get $c t]  \$ $tech:[dict get $c hline] ([dict get $c htext])" \
            "    RPSQ=[dict get $c rpsq]  \$ $res:[dict get $c rline] (+ [dict get $c rparam]=[dict get $c rpsq])" \
            "    \$ note: Magic's extraction uses [num [expr {[dict get $c mres] / 1000.0}]] ohm/sq, $tech:[dict get $c mline] ([dict get $c mtext], milliohm/sq)" \
            "\}"
        set el [dict get $d el]
        set sum [dict get $d sum]
        set zb [dict get $d zbot]
        set zt [dict get $d ztop]
        if {[dict get $d below] eq ""} {
            set tsrc "$zt - 0, $name's bottom, $tech:[dict get $c hline]"
            set embeds "embeds nothing"
            set below "no dielectric below: er = t * C / eps0 = [dict get $d t] * [dict get $c cap] / $eps0"
        } else {
            set b [dict get $C [dict get $d below]]
            set tsrc "$zt - $zb, bottoms of $name and [dict get $d below], $tech:[dict get $c hline] and :[dict get $b hline]"
            set embeds "embeds [dict get $d below]"
            set below "sum(t/er) below = [join [dict get $d terms] { + }] = [num $sum] um"
        }
        lappend L \
            "DIELECTRIC [dict get $d name] \{" \
            "    \$ from z = $zb to $zt um; $embeds." \
            "    THICKNESS=[dict get $d t]  \$ derived: $tsrc" \
            "    ER=[dict get $d er]  \$ derived: t / (eps0/C_$name - sum(t/er) below) = [dict get $d t] / ([num $el] - [num $sum])" \
            "    \$   C_$name = [dict get $c cap] aF/um^2: $tech:[dict get $c cline] ([dict get $c ctext]), style $style" \
            "    \$   eps0/C_$name = $eps0 / [dict get $c cap] = [num $el] um; $below" \
            "\}"
    }
    lappend L \
        "DIELECTRIC substrate \{" \
        "    \$ placeholder below the ground plane z = 0 (Field Solver (fsv), Read ITF: the ground plane is" \
        "    \$ the top of the lowest dielectric); no field reaches it, so neither figure has an effect." \
        "    THICKNESS=1  \$ placeholder, not a kit figure" \
        "    ER=1  \$ placeholder, not a kit figure" \
        "\}"
    lappend L ""
    foreach name [lreverse [dict keys $V]] {
        set v [dict get $V $name]
        set s [dict get $v size]
        set um [num [expr {$s / 1000.0}]]
        lappend L \
            "VIA $name \{" \
            "    \$ z [dict get $v zbot] .. [dict get $v ztop] um, from [dict get $v from]'s top to [dict get $v to]'s bottom:\
                 $tech:[dict get $v hline] ([dict get $v htext])" \
            "    FROM=[dict get $v from] TO=[dict get $v to]" \
            "    AREA=[num [expr {$um * $um}]]  \$ derived: $um um x $um um, cut of [dict get $v cif]: $tech:[dict get $v sline]\
                 (squares-grid, size $s nm; scalefactor in nanometers, :[dict get $v scline])" \
            "    RPV=[dict get $v rpv]  \$ $res:[dict get $v rline] (+ [dict get $v rparam]=[dict get $v rpv])" \
            "    \$ note: Magic's extraction uses [num [expr {[dict get $v mres] / 1000.0}]] ohm, $tech:[dict get $v mline] ([dict get $v mtext], milliohm)" \
            "\}"
    }
    ::stray_ledger::write_atomic $out "[join $L \n]\n"
    puts "make_sky130: wrote $out"
}

if {[catch {::make_sky130::main $argv} msg]} {
    puts stderr $msg
    exit 1
}
