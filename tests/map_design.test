# ==========================================================================================
# map_design.test  tests of counter8's mapping and timing
# ==========================================================================================

source [file join [file dirname [info script]] common.tcl]

set dir        [file join $::env(SL_OUT) map_design]
set library    [file join $::sl_root liberty sky130_tt.lib]
set counter    [file join $::sl_root tests cases counter8.v]
set primitives [file join $::sl_root liberty sky130_fd_sc_hd_udp.v]
set kit_folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
file delete -force $dir
file mkdir $dir

# ------------------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------------------

# counter8 mapped with LIB
proc map_counter {lib args} {
    map_design -liberty $lib -verilog $::counter -top counter8 -clock clock -period 10 {*}$args
}

# file NAME in the test's folder, holding TEXT
proc write_case {name text} {
    set path [file join $::dir $name]
    ::stray_ledger::write_atomic $path $text
    return $path
}

# library text without one cell's group
proc drop_cell {text cell} {
    set start [string first "    cell (\"$cell\") \{" $text]
    if {$start < 0} { error "drop_cell: no cell $cell in the library" }
    set depth 0
    for {set i [string first "\{" $text $start]} {$i < [string length $text]} {incr i} {
        set c [string index $text $i]
        if {$c eq "\{"} { incr depth }
        if {$c eq "\}" && [incr depth -1] == 0} { break }
    }
    return [string replace $text $start [expr {$i + 1}] ""]
}

# BODY with PATH set to FOLDERS
proc with_path {folders body} {
    set path $::env(PATH)
    set ::env(PATH) [join $folders :]
    set code [catch {uplevel 1 $body} res]
    set ::env(PATH) $path
    return -code $code $res
}

# PATH's folders without TOOL, and a folder of links to the tools KEPT
# The tools kept may share a folder with TOOL.
proc path_without {tool kept} {
    set links [file join $::dir without_$tool]
    file delete -force $links
    file mkdir $links
    foreach k $kept {
        file link -symbolic [file join $links $k] [::stray_ledger::which $k]
    }
    set out [list $links]
    foreach d [split $::env(PATH) :] {
        if {$d ne "" && ![file exists [file join $d $tool]]} { lappend out $d }
    }
    return $out
}

# BODY with a shell script in TOOL's place on PATH
proc with_stand_in {tool script body} {
    set bin [file join $::dir stand_in_$tool]
    file mkdir $bin
    ::stray_ledger::write_atomic $bin/$tool "#!/bin/sh\n$script\n"
    file attributes $bin/$tool -permissions 0755
    with_path [concat [list $bin] [split $::env(PATH) :]] [list uplevel 1 $body]
}

# stand-in yosys
# It writes LOG_TEXT to the log that -l names and NETLIST_TEXT to the file that the
# script's write_verilog names, then exits with STATUS.
proc yosys_script {log_text netlist_text status} {
    return [join [list \
        {while [ $# -gt 0 ]; do case $1 in -l) log=$2; shift;; -s) script=$2; shift;; esac; shift; done} \
        "cat > \"\$log\" <<'EOF'\n$log_text\nEOF" \
        {netlist=$(sed -n 's/^write_verilog .* "\(.*\)"$/\1/p' "$script")} \
        "cat > \"\$netlist\" <<'EOF'\n$netlist_text\nEOF" \
        "exit $status"] \n]
}

# a copy of the committed library with tests/faults/nand2_as_and2.patch applied
proc patched_library {} {
    set copy [file join $::dir nand2_as_and2]
    file delete -force $copy
    file mkdir [file join $copy liberty]
    file copy $::library [file join $copy liberty sky130_tt.lib]
    exec patch -p1 -s -d $copy -i [file join $::sl_root tests faults nand2_as_and2.patch]
    return [file join $copy liberty sky130_tt.lib]
}

# proof of NETLIST under the kit's Verilog with PRIMITIVES, in folder NAME
proc kit_proof {name netlist primitives} {
    set path [write_case $name/counter8.mapped.v $netlist]
    set folder [file dirname $path]
    set reads [::stray_ledger::map::kit_reads [file join $::kit_folder sky130_fd_sc_hd.v] $primitives]
    ::stray_ledger::map::prove map_design [::stray_ledger::which yosys] [file join $folder kit_proof.ys] \
        [::stray_ledger::map::proof_script $::counter counter8 $reads $path] [file join $folder kit_proof.log] \
        "counter8 by hand" counter8 "the kit's Verilog"
}

# the primitives file with TEXT in place of FROM, which must be there
proc primitives_copy {name from text} {
    set product [::stray_ledger::read_text $::primitives]
    if {[string first $from $product] < 0} { error "primitives_copy: '$from' is not in [file tail $::primitives]" }
    return [write_case $name [string map [list $from $text] $product]]
}

# ------------------------------------------------------------------------------------------
# Tables of the kit's primitives
# ------------------------------------------------------------------------------------------

# primitive NAME in TEXT
# Returns {ports {OUTPUT INPUT ...} rows {{INPUTS STATE NEXT} ...} sequential 0|1},
# INPUTS one symbol a port, STATE empty in a combinational table. A row it cannot read
# fails, naming it.
proc primitive_table {text name} {
    set start [string first "primitive $name (" $text]
    if {$start < 0} { error "no primitive $name in the kit's primitives.v" }
    set body [string range $text $start [string first endprimitive $text $start]]
    if {![regexp {^[^(]*\(([^)]*)\)} $body - ports] || ![regexp {\mtable\M(.*)\mendtable\M} $body - table]} {
        error "primitive $name has no port list or no table"
    }
    set ports [lmap port [split $ports ,] { string trim $port }]
    set rows {}
    foreach line [split $table \n] {
        regsub {//.*} $line "" line
        set line [string map {" " "" "\t" ""} $line]
        if {$line eq ""} { continue }
        if {![regexp {^([^:;]+):([^:;]+)(?::([^:;]+))?;$} $line - inputs state next]} {
            error "primitive $name: table row '$line' is not INPUTS : OUTPUT ; or INPUTS : STATE : NEXT ;"
        }
        if {$next eq ""} { set next $state; set state "" }
        set symbols [regexp -all -inline {\([01x?b]{2}\)|[01x?b*rf]} $inputs]
        set edges   [regexp -all {[(*rf]} $inputs]
        if {[join $symbols ""] ne $inputs || [llength $symbols] != [llength $ports] - 1
            || ![regexp {^[01x?b]?$} $state] || ![regexp {^[01x-]$} $next]
            || ($state eq "" && ($edges || $next eq "-")) || $edges > 1} {
            error "primitive $name: table row '$line' is not one this reader takes"
        }
        lappend rows [list $symbols $state $next]
    }
    set kinds [lsort -unique [lmap row $rows { expr {[lindex $row 1] ne ""} }]]
    if {[llength $kinds] != 1} { error "primitive $name: its table has no row, or rows both with and without a state" }
    return [dict create ports $ports rows $rows sequential $kinds]
}

# values of a level symbol in two-valued logic
proc levels {symbol} {
    return [dict get {0 0 1 1 ? {0 1} b {0 1} x {}} $symbol]
}

# {BEFORE AFTER} pairs of a symbol in two-valued logic
proc transitions {symbol} {
    set symbol [string map {* (??) r (01) f (10)} $symbol]
    if {![regexp {^\((.)(.)\)$} $symbol - from to]} {
        return [lmap value [levels $symbol] { list $value $value }]
    }
    set out {}
    foreach a [levels $from] {
        foreach b [levels $to] {
            if {$a != $b} { lappend out [list $a $b] }
        }
    }
    return [expr {"x" in [list $from $to] ? {} : $out}]
}

# two-valued cases of a row
# Returns {{PORT {BEFORE AFTER} ...} STATE NEXT} for each way of taking ? and b, or
# nothing for a row that holds an x, which two-valued logic has no value for.
proc row_cases {ports row} {
    lassign $row inputs state next
    set cases [list {}]
    foreach port [lrange $ports 1 end] symbol $inputs {
        set pairs [transitions $symbol]
        set cases [concat {*}[lmap case $cases { lmap pair $pairs { concat $case [list $port $pair] } }]]
    }
    set states [expr {$state eq "" ? {{}} : [levels $state]}]
    set out {}
    foreach case $cases {
        foreach s $states {
            set n [expr {$next eq "-" ? $s : $next}]
            if {$n eq "x" || $n eq ""} { return {} }
            lappend out [list $case $s $n]
        }
    }
    return $out
}

# the modules of FILE against their primitives' tables
# Each module is instantiated by position, as the kit's cells do, and each case of a row
# is two sat commands in one Yosys run: the row's output must be reachable, and its
# opposite not, so that a case whose inputs cannot be set does not pass unseen.
# A flip-flop goes through clk2fflogic, so that a case's two steps carry a clock edge.
# Returns {MODULE {rows N checked N x N failed {ROW ...}} ...}, rows numbered from 1.
proc check_primitives {file} {
    set kit [::stray_ledger::read_text [file join $::kit_folder primitives.v]]
    set out [dict create]
    foreach {- name} [regexp -all -inline -line {^module\s+(\S+)\s*\(} [::stray_ledger::read_text $file]] {
        set table [primitive_table $kit $name]
        set ports [dict get $table ports]
        set sequential [dict get $table sequential]
        set output [lindex $ports 0]

        # wrapper and script
        set stem primitives/[file rootname [file tail $file]]/[string map {$ _} $name]
        set wrapper [write_case $stem.v [join [list \
            "module udp_check ([join $ports {, }]);" \
            "    output $output;" \
            {*}[lmap port [lrange $ports 1 end] { string cat "    input  " $port ";" }] \
            "    $name cell ([join $ports {, }]);" \
            endmodule] \n]\n]
        set lines [list "read_verilog \"$file\"" "read_verilog \"$wrapper\"" \
                       "hierarchy -check -top udp_check" proc flatten]
        if {$sequential} { lappend lines clk2fflogic }
        set row 0
        set counts [dict create rows 0 checked 0 x 0]
        set expected {}
        foreach r [dict get $table rows] {
            incr row
            dict incr counts rows
            set cases [row_cases $ports $r]
            if {![llength $cases]} { dict incr counts x; continue }
            dict incr counts checked
            set c 0
            foreach case $cases {
                lassign $case values state next
                incr c
                set sets {}
                foreach {port pair} $values {
                    append sets [expr {$sequential ? " -set-at 1 $port [lindex $pair 0] -set-at 2 $port [lindex $pair 1]"
                                                   : " -set $port [lindex $pair 0]"}]
                }
                if {$sequential} { append sets " -set-at 1 $output $state" }
                foreach {kind value} [list reachable $next other [expr {!$next}]] {
                    lappend lines "log udp_check row $row case $c $kind" \
                        [expr {$sequential ? "sat -seq 2$sets -set-at 2 $output $value" : "sat$sets -set $output $value"}]
                    lappend expected "$row $c $kind"
                }
            }
        }
        set script [write_case $stem.ys "[join $lines \n]\n"]
        set text [::stray_ledger::map::run_yosys udp_check [::stray_ledger::which yosys] $script \
                      [file rootname $script].log "the table of $name"]

        # verdicts
        set found [dict create]
        set now ""
        foreach line [split $text \n] {
            if {[regexp {^udp_check row ([0-9]+) case ([0-9]+) (reachable|other)$} $line - r c kind]} {
                set now "$r $c $kind"
            } elseif {[regexp {^SAT solving finished - (model found|no model found)} $line - verdict]} {
                if {$now eq "" || [dict exists $found $now]} { error "udp_check: a verdict of sat without its case in $script's log" }
                dict set found $now $verdict
                set now ""
            }
        }
        set failed {}
        foreach key $expected {
            lassign $key r c kind
            if {![dict exists $found $key]} { error "udp_check: no verdict of sat for row $r case $c ($kind) of $name" }
            if {[dict get $found $key] ne [expr {$kind eq "reachable" ? "model found" : "no model found"}]} {
                lappend failed $r
            }
        }
        if {[dict size $found] != [llength $expected]} { error "udp_check: more verdicts than cases for $name" }
        dict set counts failed [lsort -integer -unique $failed]
        dict set out $name $counts
    }
    if {![dict size $out]} { error "udp_check: no module in $file" }
    return $out
}

# ------------------------------------------------------------------------------------------
# Hand-written text
# ------------------------------------------------------------------------------------------

set combinational {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}

# a clean log's lines, as Yosys 0.69 prints them
set clean_log [join [list \
    {ABC: UC Berkeley, ABC 1.01 (compiled Jan  1 1970 00:00:01)} \
    {ABC: abc 01> source <abc-temp-dir>/abc.script} \
    {ABC: + scorr } \
    $combinational \
    {ABC: } \
    {ABC: YOSYS_ABC_DONE } \
    {   Chip area for module '\counter8': 20.019200}] \n]

# a netlist with one cell of Yosys's own
set unmapped_netlist [join [list \
    {module counter8(clock, reset, enable, count);} \
    {  input clock;} \
    {  wire clock;} \
    {  output [7:0] count;} \
    {  \$_DFF_P_ _1_ (} \
    {    .C(clock),} \
    {    .D(enable),} \
    {    .Q(count[0])} \
    {  );} \
    {  sky130_fd_sc_hd__inv_4 _2_ (} \
    {    .A(reset),} \
    {    .Y(count[1])} \
    {  );} \
    {endmodule}] \n]

# a netlist of one CELL, its PINS connected
proc one_cell_netlist {cell args} {
    return [join [list \
        {module counter8(clock, reset, enable, count);} \
        {  input clock;} \
        {  input reset;} \
        {  input enable;} \
        {  output [7:0] count;} \
        "  $cell _1_ (" \
        "    [join $args ",\n    "]" \
        {  );} \
        {endmodule}] \n]\n
}

# a report of report_checks, cut to the lines read
set report [join [list \
    {Startpoint: _90_ (rising edge-triggered flip-flop clocked by clock)} \
    {Endpoint: _97_ (rising edge-triggered flip-flop clocked by clock)} \
    {             8.4201   slack (MET)} \
    {} \
    {Startpoint: reset (input port clocked by clock)} \
    {Endpoint: _91_ (rising edge-triggered flip-flop clocked by clock)} \
    {            -0.2500   slack (VIOLATED)}] \n]

# ------------------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------------------

test map_design-0 {without a kit in the session, map_design fails before any tool runs} -body {
    map_counter $library
} -returnCodes error -result {map_design: no kit in the session; run read_kit first}

read_kit -pdk sky130A -corner tt

# ------------------------------------------------------------------------------------------
# The committed library
# ------------------------------------------------------------------------------------------

test map_design-1 {the committed library maps counter8: Liberty cells alone, nand2_1 and 8 dfxtp_1 among them, proved equal to the RTL on its 8 outputs under both proofs, and a path timed} -body {
    set r [map_counter $library]
    set cells [dict get $r cells]
    set foreign [lsearch -all -inline -not -glob [dict keys $cells] sky130_fd_sc_hd__*]
    list $foreign [dict exists $cells sky130_fd_sc_hd__nand2_1] [::stray_ledger::dget $cells sky130_fd_sc_hd__dfxtp_1 0] \
        [dict get $r proved] [dict get $r equiv_cells] [expr {[dict get $r area] > 0}] \
        [::stray_ledger::rc::finite [dict get $r slack]] [dict get $r met] \
        [expr {[dict get $r kit_verilog] eq [file join $kit_folder sky130_fd_sc_hd.v]}] \
        [expr {[dict get $r primitives] eq $primitives}]
} -result {{} 1 8 1 {liberty 8 kit 8} 1 1 1 1 1} -match glob -output {map_design: counter8 with * cells, area *, proved equal to the RTL under the Liberty's functions and the kit's Verilog; worst path * to *, slack * ps (met) at 10 ns*}

test map_design-1b {a Liberty in a folder whose name holds a space, a # and a ; maps as well} -setup {
    set odd [write_case "odd #;folder/sky130_tt.lib" [::stray_ledger::read_text $library]]
} -body {
    dict get [map_counter $odd] proved
} -result 1 -match glob -output {map_design: counter8 with */odd #;folder/sky130_tt.lib: *}

test map_design-2 {map_counter.tcl maps with each library named: the committed one passes with its summary line, a garbled copy fails, and the exit status is 1} -setup {
    set garbled [write_case garbled_run/sky130_tt.lib [string range [::stray_ledger::read_text $library] 0 4999]]
} -body {
    set code [catch {exec [info nameofexecutable] [file join $::sl_root bin stray-ledger] \
                         [file join $::sl_root liberty map_counter.tcl] $library $garbled 2>@1} out]
    list $code [regexp -all -line {^map_design: counter8 with .* proved equal to the RTL} $out] \
        [expr {[string first "map_counter.tcl: $garbled FAILED: " $out] >= 0}]
} -result {1 1 1}

test map_design-2b {map_counter.tcl with no library named fails} -body {
    catch {exec [info nameofexecutable] [file join $::sl_root bin stray-ledger] \
               [file join $::sl_root liberty map_counter.tcl] 2>@1} out
    regexp {no Liberty named} $out
} -result 1

# ------------------------------------------------------------------------------------------
# Planted function and missing flip-flop
# ------------------------------------------------------------------------------------------

test map_design-3 {nand2_1 written as A & B by tests/faults/nand2_as_and2.patch in a copy: the proof under the copy's own functions passes on 8 signals, and the proof under the kit's Verilog then fails, naming the signals} -setup {
    set patched [patched_library]
} -body {
    set lib [::stray_ledger::liberty::read_file $patched]
    set function [::stray_ledger::liberty::attr [::stray_ledger::liberty::pin \
        [::stray_ledger::liberty::cell $lib sky130_fd_sc_hd__nand2_1] Y] function]
    if {$function ne "A & B"} { error "the patch left nand2_1's function '$function'" }
    set code [catch {map_counter $patched} message]
    if {![regexp {\(log (\S+)/kit_proof\.log\)$} $message - folder]} { error "no kit proof's log named: $message" }
    set liberty_log [::stray_ledger::read_text [file join $folder liberty_proof.log]]
    list $code $message [regexp -line {^Found 8 \$equiv cells in equiv:} $liberty_log] \
        [regexp -line {^\s*Equivalence successfully proven!} $liberty_log]
} -match glob -result {1 {map_design: the mapped netlist of counter8 with */nand2_as_and2/liberty/sky130_tt.lib is not proved equal to the RTL under the kit's Verilog of its cells (*/sky130_fd_sc_hd.v, with */liberty/sky130_fd_sc_hd_udp.v), though it is under the Liberty's own functions: 8 signal(s) unproven, count\[*\]; *; and 3 more (log */kit_proof.log)} 1 1}

test map_design-4 {a copy without dfxtp_1 fails: dfflibmap has no flip-flop for counter8's registers} -setup {
    set copy [write_case no_dfxtp/sky130_tt.lib [drop_cell [::stray_ledger::read_text $library] sky130_fd_sc_hd__dfxtp_1]]
} -body {
    list [catch {map_counter $copy} m] [regexp {D flip-flops are not supported|left unmapped} $m] \
        [string first {cell ("sky130_fd_sc_hd__dfxtp_1")} [::stray_ledger::read_text $copy]]
} -result {1 1 -1}

test map_design-5 {a cell of Yosys's own left in the netlist fails, naming its type and count} -body {
    with_stand_in yosys [yosys_script $clean_log $unmapped_netlist 0] {
        map_counter $library
    }
} -returnCodes error -match glob -result {map_design: cells of Yosys's own left unmapped in counter8 with */liberty/sky130_tt.lib: 1 $_DFF_P_ (netlist *)}

# ------------------------------------------------------------------------------------------
# Missing tools and inputs
# ------------------------------------------------------------------------------------------

test map_design-6 {PATH without yosys fails before anything runs} -body {
    with_path [path_without yosys {sta}] { map_counter $library }
} -returnCodes error -result {map_design: yosys is not on PATH; the design cannot be mapped}

test map_design-7 {PATH without sta fails before anything runs} -body {
    with_path [path_without sta {yosys}] { map_counter $library }
} -returnCodes error -result {map_design: OpenSTA's sta is not on PATH; the mapped design cannot be timed}

test map_design-8 {a missing Liberty fails, naming it} -body {
    map_counter [file join $dir none.lib]
} -returnCodes error -match glob -result {map_design: -liberty file '*/none.lib' does not exist or cannot be read}

test map_design-9 {a garbled Liberty, the committed one cut short, fails with Yosys's error} -setup {
    set garbled [write_case garbled/sky130_tt.lib [string range [::stray_ledger::read_text $library] 0 4999]]
} -body {
    map_counter $garbled
} -returnCodes error -match glob -result {map_design: Yosys on the mapping of counter8 with */garbled/sky130_tt.lib: *ERROR: *liberty*}

test map_design-10 {a bad -period, -top or -clock fails, naming it} -body {
    lmap opts {{-period 0} {-period x} {-top "counter 8"} {-clock clock/x}} {
        catch {map_design -liberty $library -verilog $counter -top counter8 -clock clock -period 10 {*}$opts} m
        set m
    }
} -result {{map_design: -period '0' is not a time in ns above 0} {map_design: -period 'x' is not a time in ns above 0} {map_design: -top 'counter 8' is not a name of letters, digits and _} {map_design: -clock 'clock/x' is not a name of letters, digits and _}}

test map_design-10b {a Verilog path with a double quote fails before Yosys runs} -setup {
    set quoted [write_case {quote"d.v} [::stray_ledger::read_text $counter]]
} -body {
    map_design -liberty $library -verilog $quoted -top counter8 -clock clock -period 10
} -returnCodes error -match glob -result {map_design: -verilog path '*/quote"d.v' holds a double quote, a backslash or a line break, which map_design cannot quote in a Yosys script}

# ------------------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------------------

test map_design-11 {a clock port that counter8 lacks: OpenSTA's warning fails the run} -body {
    map_design -liberty $library -verilog $counter -top counter8 -clock clk -period 10
} -returnCodes error -match glob -result {map_design: OpenSTA on counter8 with */liberty/sky130_tt.lib: Warning*port 'clk' not found*(log *sta.log)}

test map_design-12 {a design with no timed path, an inverter between two ports, fails} -setup {
    set through [write_case through.v "module through (input wire clock, input wire a, output wire y);\n    assign y = ~a;\nendmodule\n"]
} -body {
    map_design -liberty $library -verilog $through -top through -clock clock -period 10
} -returnCodes error -match glob -result {map_design: OpenSTA found no timed path in through with */liberty/sky130_tt.lib (log *sta.log)}

test map_design-13 {an Error line of OpenSTA's fails, even with a report and status 0} -body {
    with_stand_in sta "cat <<'EOF'\n$report\nError 511: timing.tcl line 1, report_checks command failed.\nEOF\nexit 0" {
        map_counter $library
    }
} -returnCodes error -match glob -result {map_design: OpenSTA on counter8 with *: Error 511: timing.tcl line 1, report_checks command failed. (log *)}

test map_design-14 {OpenSTA's exit status other than 0 fails, even with a clean report} -body {
    with_stand_in sta "cat <<'EOF'\n$report\nEOF\nexit 3" {
        map_counter $library
    }
} -returnCodes error -match glob -result {map_design: OpenSTA exited with status 3 on counter8 with *}

test map_design-15 {the worst of two reported paths is taken, slack in ns as printed} -body {
    ::stray_ledger::map::worst_path map_design $report hand "hand text"
} -result {slack -0.2500 met 0 startpoint reset endpoint _91_}

test map_design-15b {the same two paths in the other order: the worst is still taken} -body {
    set halves [split [string map [list "\n\nStartpoint: reset" "\x01Startpoint: reset"] $report] \x01]
    set swapped "[lindex $halves 1]\n\n[lindex $halves 0]"
    ::stray_ledger::map::worst_path map_design $swapped hand "hand text"
} -result {slack -0.2500 met 0 startpoint reset endpoint _91_}

test map_design-16 {a report whose slack is not a number, or that has no slack line, fails} -body {
    list [catch {::stray_ledger::map::worst_path map_design [string map {8.4201 nan} $report] hand "hand text"} m] $m \
        [catch {::stray_ledger::map::worst_path map_design "Startpoint: a\nEndpoint: b\n" hand "hand text"} m] $m
} -result {1 {map_design: OpenSTA's slack 'nan' is not a number: '             nan   slack (MET)' (log hand)} 1 {map_design: OpenSTA's report of hand text holds no path with a slack (log hand)}}

# ------------------------------------------------------------------------------------------
# Yosys's log and netlist
# ------------------------------------------------------------------------------------------

test map_design-17 {a log with ABC's "The network is combinational" alone passes} -body {
    ::stray_ledger::map::yosys_log map_design $clean_log hand "hand text"
} -result 1

test map_design-18 {the same log with one more ABC line of an error fails, naming that line only} -body {
    ::stray_ledger::map::yosys_log map_design "$clean_log\nABC: Error: The library has no two-input gate." hand "hand text"
} -returnCodes error -result {map_design: Yosys on hand text: ABC: Error: The library has no two-input gate. (log hand)}

test map_design-19 {Yosys's ERROR line and its Warning line each fail} -body {
    lmap line {{ERROR: Module `\counter9' not found!} {Warning: Replacing memory \count with list of registers.}} {
        catch {::stray_ledger::map::yosys_log map_design "$clean_log\n$line" hand "hand text"} m
        set m
    }
} -result {{map_design: Yosys on hand text: ERROR: Module `\counter9' not found! (log hand)} {map_design: Yosys on hand text: Warning: Replacing memory \count with list of registers. (log hand)}}

test map_design-20 {Yosys's exit status other than 0 fails, even with a clean log and netlist} -body {
    with_stand_in yosys [yosys_script $clean_log $unmapped_netlist 1] {
        map_counter $library
    }
} -returnCodes error -match glob -result {map_design: Yosys exited with status 1 on the mapping of counter8 with * (log *map.log)}

test map_design-21 {the netlist reader counts cells by type, and a line it does not know fails, naming it} -body {
    list [::stray_ledger::map::netlist_cells map_design $unmapped_netlist hand] \
        [catch {::stray_ledger::map::netlist_cells map_design [string map {endmodule "always @(posedge clock)\nendmodule"} $unmapped_netlist] hand} m] $m
} -result {{{$_DFF_P_} 1 sky130_fd_sc_hd__inv_4 1} 1 {map_design: line 14 of the mapped netlist is not one that write_verilog -noexpr writes: 'always @(posedge clock)' (hand)}}

# ------------------------------------------------------------------------------------------
# The kit's Verilog
# ------------------------------------------------------------------------------------------

test map_design-22 {a kit without its cell library's Verilog, and a cell library without the project's primitives file, each fail, naming the file} -setup {
    write_case fake_kit/libs.ref/sky130_fd_sc_xx/verilog/sky130_fd_sc_xx.v "// a cell library's Verilog, empty\n"
} -body {
    list [catch {::stray_ledger::map::kit_files map_design [dict create kit_root [file join $dir no_kit] cell_library sky130_fd_sc_hd]} m] $m \
        [catch {::stray_ledger::map::kit_files map_design [dict create kit_root [file join $dir fake_kit] cell_library sky130_fd_sc_xx]} m] $m
} -match glob -result {1 {map_design: the kit's Verilog of its cells '*/no_kit/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v' does not exist or cannot be read} 1 {map_design: the project's modules of the kit's primitives '*/liberty/sky130_fd_sc_xx_udp.v' does not exist or cannot be read}}

test map_design-23 {a cell of the netlist that the kit's Verilog lacks fails the proof, naming it} -body {
    kit_proof no_cell [one_cell_netlist sky130_fd_sc_hd__nand9_1 {.A(reset)} {.B(enable)} {.Y(count[0])}] $primitives
} -returnCodes error -match glob -result {map_design: the proof of counter8 by hand under the kit's Verilog: no file read defines cell sky130_fd_sc_hd__nand9_1 of the netlist (log */no_cell/kit_proof.log)}

test map_design-24 {a primitive left undefined, the flip-flop taken out of a copy of the primitives file, fails the proof, naming it and the cell} -setup {
    set start [string first "// rising-edge D flip-flop" [::stray_ledger::read_text $primitives]]
    set copy [primitives_copy no_dff/primitives.v [string range [::stray_ledger::read_text $primitives] $start end] ""]
} -body {
    kit_proof no_dff [one_cell_netlist sky130_fd_sc_hd__dfxtp_1 {.CLK(clock)} {.D(enable)} {.Q(count[0])}] $copy
} -returnCodes error -match glob -result {map_design: the proof of counter8 by hand under the kit's Verilog: no file read defines sky130_fd_sc_hd__udp_dff$P, which sky130_fd_sc_hd__dfxtp_1 instantiates (log */no_dff/kit_proof.log)}

test map_design-25 {every cell of the committed library elaborates from the kit's Verilog with the primitives file, with no Yosys warning} -body {
    set cells [lmap {- cell} [regexp -all -inline {cell \("([^"]+)"\)} [::stray_ledger::read_text $library]] { set cell }]
    set index 0
    set wrapper [write_case library_cells.v [join [list "module library_cells ();" \
        {*}[lmap cell $cells { string cat "    $cell cell_" [incr index] " ();" }] endmodule] \n]\n]
    set script [write_case library_cells.ys [join [list "read_verilog \"$primitives\"" \
        "read_verilog -DFUNCTIONAL -DUNIT_DELAY= \"[file join $kit_folder sky130_fd_sc_hd.v]\"" \
        "read_verilog \"$wrapper\"" "hierarchy -check -top library_cells" proc flatten] \n]\n]
    ::stray_ledger::map::run_yosys map_design [::stray_ledger::which yosys] $script [file join $dir library_cells.log] "the library's cells"
    expr {[llength $cells] > 0}
} -result 1

# ------------------------------------------------------------------------------------------
# The kit's primitives
# ------------------------------------------------------------------------------------------

test map_design-26 {each module of the primitives file agrees with every row of its primitive's table in the kit's primitives.v that holds no x} -body {
    check_primitives $primitives
} -result {sky130_fd_sc_hd__udp_mux_2to1 {rows 6 checked 6 x 0 failed {}} sky130_fd_sc_hd__udp_mux_2to1_N {rows 6 checked 6 x 0 failed {}} {sky130_fd_sc_hd__udp_dff$P} {rows 9 checked 4 x 5 failed {}}}

test map_design-27 {a copy whose multiplexer is wrong at A0 1, A1 0, S 0 fails that row alone, and a copy whose flip-flop takes the falling edge fails both rising-edge rows and the falling-edge row} -body {
    set mux [primitives_copy wrong_mux.v {assign X = S ? A1 : A0;} {assign X = S ? A1 : A0 & A1;}]
    set dff [primitives_copy wrong_dff.v {always @(posedge CLK)} {always @(negedge CLK)}]
    list [dict get [check_primitives $mux] sky130_fd_sc_hd__udp_mux_2to1 failed] \
        [dict get [check_primitives $dff] sky130_fd_sc_hd__udp_dff\$P failed]
} -result {4 {1 2 8}}

test map_design-28 {the table reader fails on a module without a primitive of its name, a symbol it does not read, and an edge in a combinational table} -body {
    set extra [write_case extra.v "module sky130_fd_sc_hd__udp_none (Y, A);\n    output Y;\n    input  A;\n    assign Y = A;\nendmodule\n"]
    set table "primitive p (Y, A, B);\n    table\n        ROW\n    endtable\nendprimitive\n"
    list [catch {check_primitives $extra} m] $m \
        [catch {primitive_table [string map {ROW "1 (0q) : ? : 1 ;"} $table] p} m] $m \
        [catch {primitive_table [string map {ROW "1 (01) : 1 ;"} $table] p} m] $m
} -result {1 {no primitive sky130_fd_sc_hd__udp_none in the kit's primitives.v} 1 {primitive p: table row '1(0q):?:1;' is not one this reader takes} 1 {primitive p: table row '1(01):1;' is not one this reader takes}}

cleanupTests
