# ==========================================================================================
# path.tcl  OpenSTA's timing of a structure's paths
# ==========================================================================================

# ------------------------------------------------------------------------------------------
# Inputs and design
# ------------------------------------------------------------------------------------------

foreach v {SL_LIBERTY SL_VERILOG SL_TOP SL_SPEF SL_CALC SL_SLEWS SL_PATHS} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        error "sta/path.tcl: environment variable $v is not set"
    }
}
set calc $::env(SL_CALC)
if {$calc ni {dmp_ceff_elmore arnoldi}} {
    error "sta/path.tcl: SL_CALC '$calc' is not dmp_ceff_elmore or arnoldi"
}

read_liberty $::env(SL_LIBERTY)
read_verilog $::env(SL_VERILOG)
link_design $::env(SL_TOP)
read_spef $::env(SL_SPEF)
set_delay_calculator $calc

# ------------------------------------------------------------------------------------------
# Pins and timing edges
# ------------------------------------------------------------------------------------------

proc path_pin {name} {
    set p [get_pins -quiet $name]
    if {[llength $p] != 1} { error "sta/path.tcl: pin $name is not in the linked design $::env(SL_TOP)" }
    return $p
}

# property of the one edge
proc edge_prop {from to prop} {
    set es [get_timing_edges -from $from -to $to]
    if {[llength $es] != 1} {
        error "sta/path.tcl: [llength $es] timing edges from [get_full_name $from] to [get_full_name $to], not one"
    }
    return [sta::time_ui_sta [get_property [lindex $es 0] $prop]]
}

proc si {v} { return [sta::time_ui_sta $v] }

# ------------------------------------------------------------------------------------------
# report_dcalc
# ------------------------------------------------------------------------------------------

# report_dcalc's text of one arc
proc dcalc_text {from to} {
    sta::redirect_string_begin
    set rc [catch {report_dcalc -from $from -to $to -digits 6 -max} msg]
    set text [sta::redirect_string_end]
    if {$rc} { error "sta/path.tcl: report_dcalc from [get_full_name $from] to [get_full_name $to]: $msg" }
    return $text
}

# driver arc, per output edge
#
# Each edge gives {EDGE DELAY SLEW WAVEFORM_SLEW} in s. SLEW is the table's slew at Ceff and
# WAVEFORM_SLEW the slew the graph keeps at the pin, "" where report_dcalc prints none.
proc dcalc {from to} {
    set text [dcalc_text $from $to]
    set out {}
    set cur {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line - e]} {
            if {[llength $cur]} { lappend out $cur }
            set cur [list [expr {$e eq "^" ? "rise" : "fall"}]]
        } elseif {[regexp {^Delay = ([-0-9.eE+]+)$} $line - v]} {
            if {[llength $cur] != 1} { error "sta/path.tcl: report_dcalc gave a Delay out of place:\n$text" }
            lappend cur [si $v]
        } elseif {[regexp {^Slew = ([-0-9.eE+]+)$} $line - v]} {
            if {[llength $cur] != 2} { error "sta/path.tcl: report_dcalc gave a Slew out of place:\n$text" }
            lappend cur [si $v] ""
        } elseif {[regexp {^Driver waveform slew = ([-0-9.eE+]+)$} $line - v]} {
            if {[llength $cur] != 4} { error "sta/path.tcl: report_dcalc gave a driver waveform slew out of place:\n$text" }
            lset cur 3 [si $v]
        }
    }
    if {[llength $cur]} { lappend out $cur }
    if {[llength $out] != 2 || [llength [lindex $out 0]] != 4 || [llength [lindex $out 1]] != 4} {
        error "sta/path.tcl: report_dcalc from [get_full_name $from] to [get_full_name $to] gave [llength $out] arcs, not 2 with a Delay and a Slew each:\n$text"
    }
    return $out
}

# wire arc, characters per output edge
#
# OpenSTA 3.1.0 prints nothing for a wire arc, as its report_edge_dcalc skips edges of the
# role wire. The counts show that finding in each run.
proc wire_dcalc {from to} {
    set text [dcalc_text $from $to]
    if {[string trim $text] eq ""} { return {rise 0 fall 0} }

    # The Library, Cell, Arc sense and Arc type lines before the first arc belong to both
    # edges, so each edge's count holds them. On a wire arc the driver's edge is the from edge.
    set preamble {}
    set parts [dict create]
    set edge ""
    foreach line [split $text \n] {
        if {[regexp {^\S+ ([\^v]) -> \S+ [\^v]$} [string trim $line] - e]} {
            set edge [expr {$e eq "^" ? "rise" : "fall"}]
            if {[dict exists $parts $edge]} {
                error "sta/path.tcl: report_dcalc from [get_full_name $from] to [get_full_name $to] gave two arcs of the $edge edge:\n$text"
            }
            dict set parts $edge {}
        }
        if {$edge ne ""} {
            dict lappend parts $edge $line
        } elseif {[string trim $line] eq "" || [regexp {^(Library|Cell|Arc sense|Arc type): } [string trim $line]]} {
            lappend preamble $line
        } else {
            error "sta/path.tcl: report_dcalc from [get_full_name $from] to [get_full_name $to] gave '$line' before its first arc:\n$text"
        }
    }
    set counts {}
    foreach edge {rise fall} {
        if {![dict exists $parts $edge]} {
            error "sta/path.tcl: report_dcalc from [get_full_name $from] to [get_full_name $to] gave no arc of the $edge edge:\n$text"
        }
        dict set counts $edge [string length [string trim [join [list {*}$preamble {*}[dict get $parts $edge]] \n]]]
    }
    return $counts
}

# ------------------------------------------------------------------------------------------
# Figures per slew, net and edge
# ------------------------------------------------------------------------------------------

puts "sl_path begin $calc"
foreach s $::env(SL_SLEWS) {
    lassign $s sid slew
    set_input_transition [sta::time_sta_ui $slew] [all_inputs]
    foreach entry $::env(SL_PATHS) {
        if {[llength $entry] != 5} {
            error "sta/path.tcl: SL_PATHS element '$entry' is not {NET PORT DRIVER_IN DRIVER_OUT {LOAD_PIN ...}}"
        }
        lassign $entry net port din dout loads
        set a [path_pin $din]
        set y [path_pin $dout]
        foreach edge {rise fall} {
            puts "sl_path driver $sid $net $edge [edge_prop $a $y delay_max_$edge] [si [get_property $y slew_max_$edge]]"
            set pi [sta::find_pi_elmore $y $edge max]
            puts "sl_path pi $sid $net $edge [expr {[llength $pi] ? [join $pi { }] : "none"}]"
            foreach l $loads {
                set lp [path_pin $l]
                puts "sl_path load $sid $net $edge $l [edge_prop $y $lp delay_max_$edge] [si [get_property $lp slew_max_$edge]]\
                      [si [get_property $lp arrival_max_$edge]] [sta::find_elmore $y $lp $edge max]"
            }
        }

        # Under arnoldi report_dcalc prints the table at the total capacitance, not the
        # delay the graph uses (design review D3), so it is read under dmp_ceff_elmore only.
        if {$calc eq "dmp_ceff_elmore"} {
            foreach l $loads {
                set counts [wire_dcalc $y [path_pin $l]]
                foreach edge {rise fall} {
                    puts "sl_path wire_dcalc $sid $net $edge $l [dict get $counts $edge]"
                }
            }
            foreach r [dcalc $a $y] {
                lassign $r e d sl ws
                puts "sl_path dcalc $sid $net $e $d $sl [expr {$ws eq "" ? "none" : $ws}]"
            }
        }
    }
}
puts "sl_path end"
