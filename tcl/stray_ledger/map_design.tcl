# ==========================================================================================
# map_design.tcl  Yosys maps a design, OpenSTA times it
# ==========================================================================================

namespace eval ::stray_ledger { namespace export map_design }

namespace eval ::stray_ledger::map {
    namespace path ::stray_ledger

    # ABC's one message allowed
    # Yosys hands ABC the logic between the flip-flops alone, so ABC's scorr finds no
    # latch and says so on every run.
    variable abc_allowed {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}

    # ABC's lines of a normal run
    # The last is Yosys's own, when it finds ABC's form of the Liberty in its cache.
    variable abc_forms {
        {^ABC:\s*$}
        {^ABC: \+ }
        {^ABC: abc [0-9]+> }
        {^ABC: UC Berkeley, ABC [0-9.]+ }
        {^ABC: YOSYS_ABC_DONE\s*$}
        {^ABC: using cached merged SCL: \S+ \([0-9]+ files?\)$}
    }

    # lines named in a failure
    variable shown_lines 5

    # characters map_design cannot quote in a Yosys script
    variable unquotable {["\\\n]}
}

# ------------------------------------------------------------------------------------------
# Logs and netlist
# ------------------------------------------------------------------------------------------

# lines of a failure
proc ::stray_ledger::map::shown {lines} {
    variable shown_lines
    set text [join [lrange $lines 0 [expr {$shown_lines - 1}]] "; "]
    if {[llength $lines] > $shown_lines} {
        append text "; and [expr {[llength $lines] - $shown_lines}] more"
    }
    return $text
}

# Yosys's log
# Fails on an ERROR line, a Warning line, and an ABC line that is neither one of ABC's
# normal forms nor the message allowed, naming them. No Yosys warning is allowed, since
# none is known to be harmless here. Returns the count of the allowed lines.
proc ::stray_ledger::map::yosys_log {cmd text log what} {
    variable abc_allowed
    variable abc_forms
    set said {}
    set allowed 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq $abc_allowed} {
            incr allowed
            continue
        }
        if {[string match "ABC:*" $line]} {
            set normal 0
            foreach form $abc_forms {
                if {[regexp $form $line]} { set normal 1; break }
            }
            if {!$normal} { lappend said $line }
            continue
        }
        if {[regexp {^(ERROR|Warning)} $line]} { lappend said $line }
    }
    if {[llength $said]} {
        fail "$cmd: Yosys on $what: [shown $said] (log $log)"
    }
    return $allowed
}

# one run of Yosys
# The console is kept for a run that writes no log. Returns the log's text.
proc ::stray_ledger::map::run_yosys {cmd yosys script log what} {
    file delete -force $log
    set status [catch {exec $yosys -q -l $log -s $script 2>@1} console opts]
    if {![file readable $log]} {
        fail "$cmd: Yosys wrote no log on $what: [string trim $console]"
    }
    set text [read_text $log]
    yosys_log $cmd $text $log $what

    # exit status
    if {$status} {
        set code [dict get $opts -errorcode]
        set why [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited with status [lindex $code 2]" :
                       [lindex $code 0] eq "CHILDKILLED" ? "was killed by [lindex $code 2]" : "failed"}]
        fail "$cmd: Yosys $why on $what: [string trim $console] (log $log)"
    }
    return $text
}

# cells of a mapped netlist
# TEXT is what write_verilog -noattr -noexpr writes. Returns {TYPE COUNT ...} sorted by
# type. A line that is none of that netlist's forms fails, naming it.
proc ::stray_ledger::map::netlist_cells {cmd text path} {
    set cells [dict create]
    set state body
    set type ""
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set t [string trim $line]
        switch -- $state {
            body {
                if {$t eq "" || [regexp {^/\*.*\*/$} $t] || [regexp {^(module\s.*|endmodule)$} $t]
                    || [regexp {^(input|output|inout|wire|reg|assign)\s.*;$} $t]} {
                    continue
                }
                if {[regexp {^(\S+)\s+#\($} $t - type]} {
                    set state parameters
                    continue
                }
                if {[regexp {^(\S+)\s+\S+\s*\($} $t - type]} {
                    dict incr cells [string trimleft $type \\]
                    set state pins
                    continue
                }
            }
            parameters {
                if {[regexp {^\.} $t]} { continue }
                if {[regexp {^\)\s+\S+\s*\($} $t]} {
                    dict incr cells [string trimleft $type \\]
                    set state pins
                    continue
                }
            }
            pins {
                if {[regexp {^\.} $t]} { continue }
                if {$t eq ");"} {
                    set state body
                    continue
                }
            }
        }
        fail "$cmd: line $lineno of the mapped netlist is not one that write_verilog -noexpr writes: '$t' ($path)"
    }
    if {$state ne "body"} { fail "$cmd: the mapped netlist ends inside a cell ($path)" }
    return [lsort -stride 2 -index 0 $cells]
}

# OpenSTA's report_checks
# Returns {slack NS met 0|1 startpoint NAME endpoint NAME} of the path with the least
# slack. A report with no path fails, and so does a path whose slack is missing or not a
# finite number.
proc ::stray_ledger::map::worst_path {cmd text log what} {
    if {[regexp -line {^No paths found\.} $text]} {
        fail "$cmd: OpenSTA found no timed path in $what (log $log)"
    }
    set paths {}
    set start ""
    set end ""
    foreach line [split $text \n] {
        if {[regexp {^Startpoint: (\S+)} $line - start]} { set end ""; continue }
        if {[regexp {^Endpoint: (\S+)} $line - end]} { continue }
        if {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line - slack state]} {
            if {$start eq "" || $end eq ""} {
                fail "$cmd: a slack in OpenSTA's report without its Startpoint and Endpoint: '$line' (log $log)"
            }
            if {![rc::finite $slack]} {
                fail "$cmd: OpenSTA's slack '$slack' is not a number: '$line' (log $log)"
            }
            lappend paths [dict create slack $slack met [expr {$state eq "MET"}] startpoint $start endpoint $end]
            set start ""
            set end ""
        }
    }
    if {![llength $paths]} { fail "$cmd: OpenSTA's report of $what holds no path with a slack (log $log)" }
    set worst [lindex $paths 0]
    foreach p $paths {
        if {[dict get $p slack] < [dict get $worst slack]} { set worst $p }
    }
    return $worst
}

# signals a failed proof left unproven
# Returns them as the RTL names them, such as count[0], from equiv_status's lines.
proc ::stray_ledger::map::unproven {text} {
    set out {}
    foreach {- name index} [regexp -all -inline -line {^\s*Unproven \$equiv \S+ \\?(\S+)_gold(?: \[([0-9]+)\])? } $text] {
        lappend out [expr {$index eq "" ? $name : "$name\[$index\]"}]
    }
    return $out
}

# modules that a proof's hierarchy lacks
# Returns {MODULE PARENT} pairs from hierarchy -check's errors, each once.
proc ::stray_ledger::map::missing_modules {text} {
    set pairs {}
    foreach {- module parent} [regexp -all -inline {Module `\\?(\S+)' referenced in module `\\?(\S+)' in cell} $text] {
        lappend pairs [list $module $parent]
    }
    return [lsort -unique $pairs]
}

# ------------------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------------------

# the kit's functional Verilog and the project's primitives
# KIT is the session's kit, as read_kit gives it. Returns {verilog FILE primitives FILE}.
# A file missing, unreadable or unquotable fails, naming it.
proc ::stray_ledger::map::kit_files {cmd kit} {
    variable unquotable
    set library [dict get $kit cell_library]
    set files [dict create \
        verilog    [file join [dict get $kit kit_root] libs.ref $library verilog $library.v] \
        primitives [file join $::stray_ledger::root liberty ${library}_udp.v]]
    set what {verilog "the kit's Verilog of its cells" primitives "the project's modules of the kit's primitives"}
    dict for {key path} $files {
        if {![file isfile $path] || ![file readable $path]} {
            fail "$cmd: [dict get $what $key] '$path' does not exist or cannot be read"
        }
        if {[regexp $unquotable $path]} {
            fail "$cmd: [dict get $what $key] '$path' holds a double quote, a backslash or a line break,\
                  which map_design cannot quote in a Yosys script"
        }
    }
    return $files
}

# ------------------------------------------------------------------------------------------
# Scripts
# ------------------------------------------------------------------------------------------

# Yosys's mapping
proc ::stray_ledger::map::mapping_script {verilog top liberty netlist} {
    return [join [list \
        "read_verilog \"$verilog\"" \
        "synth -flatten -top $top" \
        "dfflibmap -liberty \"$liberty\"" \
        "abc -liberty \"$liberty\"" \
        "opt_clean" \
        "stat -liberty \"$liberty\"" \
        "write_verilog -noattr -noexpr \"$netlist\""] \n]\n
}

# Yosys's proof
# The gold design is the RTL. The gate design is the mapped netlist with each cell the
# module that the commands READS make of it, flattened so that the cells' logic meets.
proc ::stray_ledger::map::proof_script {verilog top reads netlist} {
    return [join [list \
        "read_verilog \"$verilog\"" \
        "prep -flatten -top $top" \
        "rename $top gold" \
        "design -stash gold" \
        {*}$reads \
        "read_verilog \"$netlist\"" \
        "hierarchy -check -top $top" \
        "proc" \
        "flatten" \
        "rename $top gate" \
        "design -stash gate" \
        "design -copy-from gold -as gold gold" \
        "design -copy-from gate -as gate gate" \
        "equiv_make gold gate equiv" \
        "hierarchy -top equiv" \
        "equiv_simple" \
        "equiv_induct" \
        "equiv_status -assert"] \n]\n
}

# cells as the Liberty's functions
# read_liberty without -lib makes each cell a module of its function, and a flip-flop
# one of its ff group.
proc ::stray_ledger::map::liberty_reads {liberty} {
    return [list "read_liberty \"$liberty\""]
}

# cells as the kit's functional Verilog
# FUNCTIONAL picks each cell's gate-level model, the one without timing checks. The
# flip-flop models put UNIT_DELAY before their primitive, so it is defined empty.
# USE_POWER_PINS stays undefined, so the cells have the mapped netlist's ports.
proc ::stray_ledger::map::kit_reads {verilog primitives} {
    return [list "read_verilog \"$primitives\"" "read_verilog -DFUNCTIONAL -DUNIT_DELAY= \"$verilog\""]
}

# OpenSTA's timing
# Only paths from a flip-flop to a flip-flop are timed, since the ports carry no input
# or output delay.
proc ::stray_ledger::map::timing_script {liberty netlist top clock period} {
    return [join [list \
        "read_liberty [list $liberty]" \
        "read_verilog [list $netlist]" \
        "link_design [list $top]" \
        "set_cmd_units -time ns" \
        "create_clock -name [list $clock] -period $period \[get_ports [list $clock]\]" \
        "report_checks -path_delay max -digits 4"] \n]\n
}

# ------------------------------------------------------------------------------------------
# Proofs
# ------------------------------------------------------------------------------------------

# one proof
# Writes SCRIPT and runs it. UNDER names the cells' models in a failure, and AFTER says
# what passed before. Returns the count of signals proved.
proc ::stray_ledger::map::prove {cmd yosys script text log what top under {after ""}} {
    write_atomic $script $text
    if {[catch {run_yosys $cmd $yosys $script $log "the proof of $what under $under"} msg opts]} {
        set said [expr {[file readable $log] ? [read_text $log] : ""}]

        # signals unproven
        set unproven [unproven $said]
        if {[llength $unproven]} {
            fail "$cmd: the mapped netlist of $what is not proved equal to the RTL under $under$after:\
                  [llength $unproven] signal(s) unproven, [shown $unproven] (log $log)"
        }

        # modules missing
        set missing [missing_modules $said]
        if {[llength $missing]} {
            set names [lmap pair $missing {
                lassign $pair module parent
                expr {$parent eq $top ? "cell $module of the netlist" : "$module, which $parent instantiates"}
            }]
            fail "$cmd: the proof of $what under $under: no file read defines [join $names {; nor }] (log $log)"
        }
        return -options $opts $msg
    }

    # signals compared
    set said [read_text $log]
    if {![regexp -line {^Found ([0-9]+) \$equiv cells in equiv:} $said - equiv] || $equiv == 0
        || ![regexp -line {^\s*Equivalence successfully proven!} $said]} {
        fail "$cmd: Yosys's proof of $what under $under compared no signal (log $log)"
    }
    return $equiv
}

# ------------------------------------------------------------------------------------------
# map_design
# ------------------------------------------------------------------------------------------

proc ::stray_ledger::map_design {args} {
    variable ::stray_ledger::map::unquotable
    set cmd map_design
    set o [parse_options $cmd $args {-liberty required -verilog required -top required -clock required
                                     -period required}]

    # options
    foreach key {liberty verilog} {
        set f [dict get $o $key]
        if {![file isfile $f] || ![file readable $f]} {
            fail "$cmd: -$key file '$f' does not exist or cannot be read"
        }
        dict set o $key [file normalize $f]
        if {[regexp $unquotable [dict get $o $key]]} {
            fail "$cmd: -$key path '[dict get $o $key]' holds a double quote, a backslash or a line break,\
                  which map_design cannot quote in a Yosys script"
        }
    }
    foreach key {top clock} {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $o $key]]} {
            fail "$cmd: -$key '[dict get $o $key]' is not a name of letters, digits and _"
        }
    }
    set period [dict get $o period]
    if {![rc::finite $period] || $period <= 0} { fail "$cmd: -period '$period' is not a time in ns above 0" }
    set top [dict get $o top]

    # kit
    set models [map::kit_files $cmd [need $cmd kit]]

    # tools
    set yosys [which yosys]
    if {$yosys eq ""} { fail "$cmd: yosys is not on PATH; the design cannot be mapped" }
    set sta [which sta]
    if {$sta eq ""} { fail "$cmd: OpenSTA's sta is not on PATH; the mapped design cannot be timed" }

    # folder and the Liberty's copy
    # Yosys keeps ABC's form of a Liberty in a cache under its path, and serves it while
    # it is no older than the file to the second: a file rewritten in that second, or
    # copied with its old time, would be mapped with the old cells. The copy's name
    # carries its content's hash.
    set hash [file_hash [dict get $o liberty]]
    set dir [out_dir map ${top}_[string range $hash 0 11]]
    if {[regexp $unquotable $dir]} {
        fail "$cmd: the results folder '$dir' holds a double quote, a backslash or a line break,\
              which map_design cannot quote in a Yosys script"
    }
    set liberty [file join $dir liberty_[string range $hash 0 31].lib]
    file copy -force [dict get $o liberty] $liberty
    set netlist [file join $dir $top.mapped.v]
    set logs [dict create map           [file join $dir map.log] \
                          liberty_proof [file join $dir liberty_proof.log] \
                          kit_proof     [file join $dir kit_proof.log] \
                          sta           [file join $dir sta.log]]
    file delete -force $netlist
    set what "$top with [dict get $o liberty]"

    # mapping
    set script [file join $dir map.ys]
    write_atomic $script [map::mapping_script [dict get $o verilog] $top $liberty $netlist]
    set text [map::run_yosys $cmd $yosys $script [dict get $logs map] "the mapping of $what"]
    if {![file readable $netlist]} { fail "$cmd: Yosys wrote no netlist of $what (log [dict get $logs map])" }
    set cells [map::netlist_cells $cmd [read_text $netlist] $netlist]
    set unmapped {}
    dict for {type n} $cells {
        if {[string index $type 0] eq "\$"} { lappend unmapped "$n $type" }
    }
    if {[llength $unmapped]} {
        fail "$cmd: cells of Yosys's own left unmapped in $what: [join $unmapped {, }] (netlist $netlist)"
    }
    if {![dict size $cells]} { fail "$cmd: the mapped netlist of $what holds no cell ($netlist)" }
    set areas [regexp -all -inline -line "^\\s*Chip area for module '\\\\?$top': (\\S+)\\s*$" $text]
    if {[llength $areas] != 2 || ![rc::finite [lindex $areas 1]]} {
        fail "$cmd: Yosys's stat printed no one Liberty area of $top (log [dict get $logs map])"
    }

    # proof under the Liberty's functions
    set equiv [dict create]
    dict set equiv liberty [map::prove $cmd $yosys [file join $dir liberty_proof.ys] \
        [map::proof_script [dict get $o verilog] $top [map::liberty_reads $liberty] $netlist] \
        [dict get $logs liberty_proof] $what $top "the Liberty's own functions"]

    # proof under the kit's Verilog
    dict set equiv kit [map::prove $cmd $yosys [file join $dir kit_proof.ys] \
        [map::proof_script [dict get $o verilog] $top \
             [map::kit_reads [dict get $models verilog] [dict get $models primitives]] $netlist] \
        [dict get $logs kit_proof] $what $top \
        "the kit's Verilog of its cells ([dict get $models verilog], with [dict get $models primitives])" \
        ", though it is under the Liberty's own functions"]

    # timing
    set script [file join $dir timing.tcl]
    write_atomic $script [map::timing_script $liberty $netlist $top [dict get $o clock] $period]
    lassign [run_sta $cmd $sta $script {} [dict get $logs sta] $what] out
    set path [map::worst_path $cmd $out [dict get $logs sta] $what]

    # result
    set count 0
    dict for {type n} $cells { incr count $n }
    set r [dict create top $top liberty [dict get $o liberty] kit_verilog [dict get $models verilog] \
               primitives [dict get $models primitives] netlist $netlist cells $cells cell_count $count \
               area [expr {[lindex $areas 1] * 1e-12}] proved 1 equiv_cells $equiv \
               period [expr {$period * 1e-9}] slack [expr {[dict get $path slack] * 1e-9}] \
               met [dict get $path met] startpoint [dict get $path startpoint] \
               endpoint [dict get $path endpoint] logs $logs]
    puts [format "map_design: %s with %s: %d cells, area %.3f um2, proved equal to the RTL under the Liberty's\
                  functions and the kit's Verilog; worst path %s to %s, slack %.1f ps (%s) at %s ns" \
              $top [dict get $o liberty] $count [lindex $areas 1] \
              [dict get $path startpoint] [dict get $path endpoint] [expr {[dict get $path slack] * 1e3}] \
              [expr {[dict get $path met] ? "met" : "violated"}] $period]
    return $r
}
