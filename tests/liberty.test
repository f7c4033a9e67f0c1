source [file join [file dirname [info script]] common.tcl]
if {[info commands ::stray_ledger::liberty::read_file] eq ""} {
    source [file join $::sl_root tcl stray_ledger liberty.tcl]
}

# The Liberty reader and table lookup on hand-made Liberty text; no kit file, no ngspice.
# The cell_rise table: rows on input_net_transition {0.01 0.1 1.0} ns, columns on
# total_output_net_capacitance {0.001 0.01 0.1} pF. Its four corners differ, and it is no
# plane: a plane through 0.02, 0.05 and 0.04 would put 0.07 where the table has 0.08.
# The rows of values are joined by backslash-newline, written @ here (Tcl would
# join them itself inside braces).
set hand [string map [list " @\n" " \\\n"] {library (hand_lib) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, "pf") ;
  nom_process : 1.0 ;
  nom_temperature : 25.0 ;
  nom_voltage : 1.80 ;
  /* one template,
     two variables */
  lu_table_template (tmpl_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1, 1.0") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  cell (hand_inv) {
    area : 3.75 ;
    pin (A) {
      direction : input ;
      rise_capacitance : 0.0021 ;
      fall_capacitance : 0.0019 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (tmpl_3x3) {
          values ("0.02, 0.05, 0.30", @
                  "0.04, 0.08, 0.34", @
                  "0.20, 0.26, 0.60") ;
        }
        fall_transition (tmpl_3x3) {
          index_1 ("0.02, 0.2, 2.0") ;
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ;
        }
      }
    }
  }
}
}]
set lib [::stray_ledger::liberty::parse $hand hand.lib]
set inv [::stray_ledger::liberty::cell $lib hand_inv]
set pinY [::stray_ledger::liberty::pin $inv Y]
set tim [lindex [::stray_ledger::liberty::timing $pinY A] 0]
set rise [::stray_ledger::liberty::table [lindex [::stray_ledger::liberty::groups $tim cell_rise] 0] $lib]

# look X1 X2: the cell_rise table at X1 ns, X2 pF.
proc look {x1 x2} {
    ::stray_ledger::liberty::lookup $::rise $x1 $x2 -cell hand_inv -pin Y -what cell_rise
}
# near A B: 1 when A and B agree to 1e-12 relative.
proc near {a b} { expr {abs($a - $b) <= 1e-12 * abs($b)} }

# lib_with BODY: a library of one template and one table group whose body is BODY.
proc lib_with {body} {
    return "library (g) {
  lu_table_template (t2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 (\"0.1, 0.2\") ;
    index_2 (\"0.01, 0.02, 0.03\") ;
  }
  cell (c1) { pin (Z) { timing () { related_pin : \"A\" ; cell_fall (t2) {
    $body
  } } } }
}"
}
proc table_of {body} {
    set l [::stray_ledger::liberty::parse [lib_with $body] g.lib]
    set t [lindex [::stray_ledger::liberty::timing [::stray_ledger::liberty::pin [::stray_ledger::liberty::cell $l c1] Z] A] 0]
    ::stray_ledger::liberty::table [lindex [::stray_ledger::liberty::groups $t cell_fall] 0] $l
}

# --- parse and accessors
test liberty-1.1 {the library parses: its name, a simple attribute unquoted, a complex one as its arguments} -body {
    list [dict get $lib type] [dict get $lib names] [::stray_ledger::liberty::attr $lib time_unit] \
        [::stray_ledger::liberty::complex $lib capacitive_load_unit]
} -result {library hand_lib 1ns {1 pf}}

test liberty-1.2 {cell, pin and timing return the groups: area as given, the quoted function, the timing group's empty names} -body {
    list [::stray_ledger::liberty::attr $inv area] [::stray_ledger::liberty::attr $pinY function] \
        [dict get $tim names] [::stray_ledger::liberty::attr $tim timing_sense] \
        [llength [::stray_ledger::liberty::groups $inv pin]] [llength [::stray_ledger::liberty::groups $inv timing]]
} -result {3.75 !A {} negative_unate 2 0}

test liberty-1.3 {timing with WHEN: "" picks the groups without when; another WHEN fails, naming it} -body {
    set a [llength [::stray_ledger::liberty::timing $pinY A ""]]
    catch {::stray_ledger::liberty::timing $pinY A "B"} msg
    list $a $msg
} -result {1 {liberty::timing: pin (Y) of cell hand_inv (hand.lib line 25) has no timing group with related_pin A and when 'B'; related pins: A}}

test liberty-1.4 {pin_capacitance by edge, in the file's capacitive_load_unit} -body {
    list [::stray_ledger::liberty::pin_capacitance $lib hand_inv A rise] \
        [::stray_ledger::liberty::pin_capacitance $lib hand_inv A fall]
} -result {0.0021 0.0019}

test liberty-1.5 {units: 1ns, 1 pf, 1V, 1nW as factors to s, F, V, W} -body {
    set u [::stray_ledger::liberty::units $lib]
    list [expr {[dict get $u time_s] == 1e-9}] [expr {[dict get $u cap_F] == 1e-12}] \
        [expr {[dict get $u voltage_V] == 1.0}] [expr {[dict get $u power_W] == 1e-9}]
} -result {1 1 1 1}

test liberty-1.6 {conditions as given} -body {
    ::stray_ledger::liberty::conditions $lib
} -result {nom_voltage 1.80 nom_temperature 25.0 nom_process 1.0}

test liberty-1.7 {table: variables and indices from the template, rows from values} -body {
    set rise
} -result {variable_1 input_net_transition index_1 {0.01 0.1 1.0} variable_2 total_output_net_capacitance index_2 {0.001 0.01 0.1} values {{0.02 0.05 0.30} {0.04 0.08 0.34} {0.20 0.26 0.60}}}

test liberty-1.8 {table: the group's own index_1 stands over the template's; index_2 comes from the template; lines joined by backslash still count} -body {
    set g [lindex [::stray_ledger::liberty::groups $tim fall_transition] 0]
    set t [::stray_ledger::liberty::table $g $lib]
    list [dict get $t index_1] [dict get $t index_2] [dict get $g where line]
} -result {{0.02 0.2 2.0} {0.001 0.01 0.1} 36}

test liberty-1.9 {a one-variable power table under internal_power: variable_2 "", one row} -body {
    set l [::stray_ledger::liberty::parse {library (p) {
  power_lut_template (pwr_3) { variable_1 : input_transition_time ; index_1 ("0.01, 0.1, 1.0") ; }
  cell (c1) { pin (Z) { internal_power () { related_pin : "A" ; rise_power (pwr_3) { values ("0.5, 0.6, 0.9") ; } } } }
}} p.lib]
    set ip [lindex [::stray_ledger::liberty::internal_power [::stray_ledger::liberty::pin [::stray_ledger::liberty::cell $l c1] Z] A] 0]
    set t [::stray_ledger::liberty::table [lindex [::stray_ledger::liberty::groups $ip rise_power] 0] $l]
    list $t [::stray_ledger::liberty::lookup $t 0.55 "" -cell c1 -pin Z -what rise_power]
} -result {{variable_1 input_transition_time index_1 {0.01 0.1 1.0} variable_2 {} index_2 {} values {{0.5 0.6 0.9}}} 0.75}

# --- lookup
test liberty-2.1 {lookup at a grid point gives the table's value exactly} -body {
    look 0.1 0.01
} -result 0.08

test liberty-2.2 {lookup off the grid in both axes at once, first interval: bilinear, one third along each} -body {
    # tx = (0.04 - 0.01) / (0.1 - 0.01) = 1/3; ty = (0.004 - 0.001) / (0.01 - 0.001) = 1/3
    set want [expr {(2.0/3) * ((2.0/3) * 0.02 + (1.0/3) * 0.05) + (1.0/3) * ((2.0/3) * 0.04 + (1.0/3) * 0.08)}]
    # the plane through 0.02, 0.05, 0.04 would give 0.02 + 0.03/3 + 0.02/3 = 0.036667
    list [near [look 0.04 0.004] $want] [format %.6f $want]
} -result {1 0.037778}

test liberty-2.3 {lookup in the last interval of each axis: half along index_1, two thirds along index_2} -body {
    # tx = (0.55 - 0.1) / (1.0 - 0.1) = 1/2; ty = (0.07 - 0.01) / (0.1 - 0.01) = 2/3
    set want [expr {0.5 * ((1.0/3) * 0.08 + (2.0/3) * 0.34) + 0.5 * ((1.0/3) * 0.26 + (2.0/3) * 0.60)}]
    list [near [look 0.55 0.07] $want] [format %.6f $want]
} -result {1 0.370000}

test liberty-2.4 {lookup at the four corners gives the corners exactly} -body {
    list [look 0.01 0.001] [look 0.01 0.1] [look 1.0 0.001] [look 1.0 0.1]
} -result {0.02 0.3 0.2 0.6}

test liberty-2.5 {a one-variable table: linear in X1, X2 ""; a second value fails} -body {
    set t [dict create variable_1 input_net_transition variable_2 "" index_1 {0.1 0.3} index_2 {} values {{1.0 2.0}}]
    set v [::stray_ledger::liberty::lookup $t 0.15 "" -cell c1 -pin Z]
    catch {::stray_ledger::liberty::lookup $t 0.15 0.01 -cell c1 -pin Z} msg
    list $v $msg
} -result {1.25 {liberty::lookup: cell c1 pin Z table: a one-variable table takes no second value, got '0.01'}}

test liberty-2.6 {a value 1e-10 of the axis's end beyond it is taken as the end} -body {
    look [expr {1.0 * (1 + 1e-10)}] 0.1
} -result 0.6

# --- outside the axes, by 1% of each axis's span (0.99 ns and 0.099 pF)
test liberty-3.1 {below input_net_transition's first value fails} -body {
    look 0.0001 0.01
} -returnCodes error -result {liberty::lookup: cell hand_inv pin Y cell_rise: input_net_transition 0.0001 is outside the table's axis, 0.01 to 1.0; no extrapolation}

test liberty-3.2 {above input_net_transition's last value fails} -body {
    look 1.0099 0.01
} -returnCodes error -result {liberty::lookup: cell hand_inv pin Y cell_rise: input_net_transition 1.0099 is outside the table's axis, 0.01 to 1.0; no extrapolation}

test liberty-3.3 {below total_output_net_capacitance's first value fails} -body {
    look 0.1 0.00001
} -returnCodes error -result {liberty::lookup: cell hand_inv pin Y cell_rise: total_output_net_capacitance 0.00001 is outside the table's axis, 0.001 to 0.1; no extrapolation}

test liberty-3.4 {above total_output_net_capacitance's last value fails} -body {
    look 0.1 0.10099
} -returnCodes error -result {liberty::lookup: cell hand_inv pin Y cell_rise: total_output_net_capacitance 0.10099 is outside the table's axis, 0.001 to 0.1; no extrapolation}

test liberty-3.5 {lookup without -cell fails, naming the option} -body {
    ::stray_ledger::liberty::lookup $rise 0.1 0.01 -pin Y
} -returnCodes error -result {liberty::lookup: option -cell is required}

# --- garbled tables
test liberty-4.1 {a row count other than index_1's length fails, naming the table, cell and pin} -body {
    table_of {values ("1, 2, 3") ;}
} -returnCodes error -result {liberty::table: cell_fall (t2) of pin Z of cell c1 (g.lib line 8): values has 1 rows, index_1 has 2 values}

test liberty-4.2 {a row length other than index_2's length fails} -body {
    table_of {values ("1, 2, 3", "4, 5") ;}
} -returnCodes error -result {liberty::table: cell_fall (t2) of pin Z of cell c1 (g.lib line 8): row 2 of values has 2 values, index_2 has 3}

test liberty-4.3 {a value that is not a number fails, naming it} -body {
    table_of {values ("1, 2, 3", "4, nan, 6") ;}
} -returnCodes error -result {liberty::table: cell_fall (t2) of pin Z of cell c1 (g.lib line 8): 'nan' in values is not a finite number}

test liberty-4.4 {an index that is not strictly increasing fails} -body {
    table_of {index_2 ("0.01, 0.03, 0.03") ; values ("1, 2, 3", "4, 5, 6") ;}
} -returnCodes error -result {liberty::table: cell_fall (t2) of pin Z of cell c1 (g.lib line 8): index_2 is not strictly increasing: 0.01, 0.03, 0.03}

test liberty-4.5 {a table that names a template the library lacks fails, naming it} -body {
    set l [::stray_ledger::liberty::parse "library (g) { cell (c1) { pin (Z) { cell_fall (t9) { values (\"1\") ; } } } }" g.lib]
    ::stray_ledger::liberty::table [lindex [::stray_ledger::liberty::groups [::stray_ledger::liberty::pin [::stray_ledger::liberty::cell $l c1] Z] cell_fall] 0] $l
} -returnCodes error -result {liberty::table: cell_fall (t9) of pin Z of cell c1 (g.lib line 1): no lu_table_template or power_lut_template t9 in library (g) (g.lib line 1)}

# --- garbled syntax and absent names
# braces TEXT: TEXT with < and > as Liberty's braces, so that a test may hold unbalanced ones.
proc braces {text} { string map {< \{ > \}} $text }

test liberty-5.1 {a simple attribute without ';' fails, naming the source and the line} -body {
    ::stray_ledger::liberty::parse "library (g) {\n  time_unit : \"1ns\"\n  voltage_unit : \"1V\" ;\n}" bad.lib
} -returnCodes error -errorCode STRAY_LEDGER -result {liberty::parse: bad.lib line 2: attribute 'time_unit' has no ';' at the end of its line}

test liberty-5.2 {a complex attribute without ';' fails} -body {
    ::stray_ledger::liberty::parse "library (g) {\n  capacitive_load_unit (1, \"pf\")\n  time_unit : \"1ns\" ;\n}" bad.lib
} -returnCodes error -result {liberty::parse: bad.lib line 2: complex attribute 'capacitive_load_unit' has no ';' after ')'}

test liberty-5.3 {a group without its closing brace fails, naming the group and its line} -body {
    ::stray_ledger::liberty::parse [braces "library (g) <\n  cell (c1) <\n    area : 1 ;\n>"] bad.lib
} -returnCodes error -result {liberty::parse: bad.lib line 1: library (g) (bad.lib line 1) has no closing brace}

test liberty-5.4 {a brace too many: text after the library's closing brace fails} -body {
    ::stray_ledger::liberty::parse [braces "library (g) <\n  cell (c1) <\n  >\n>\n>\n"] bad.lib
} -returnCodes error -result "liberty::parse: bad.lib line 5: text after the library's closing brace: '\}'"

test liberty-5.5 {a comment that is not closed fails} -body {
    ::stray_ledger::liberty::parse "library (g) {\n /* open\n}" bad.lib
} -returnCodes error -result {liberty::parse: bad.lib line 2: a comment that is not closed}

test liberty-5.6 {an unknown cell fails, naming it and listing the library's cells} -body {
    ::stray_ledger::liberty::cell $lib nocell
} -returnCodes error -result {liberty::cell: no cell nocell in library (hand_lib) (hand.lib line 1); cells: hand_inv}

test liberty-5.7 {an unknown pin fails, naming it and listing the cell's pins} -body {
    ::stray_ledger::liberty::pin $inv X
} -returnCodes error -result {liberty::pin: no pin X in cell (hand_inv) (hand.lib line 18); pins: A, Y}

test liberty-5.8 {an unknown related pin fails, naming the pin and the related pin} -body {
    ::stray_ledger::liberty::timing $pinY B
} -returnCodes error -result {liberty::timing: pin (Y) of cell hand_inv (hand.lib line 25) has no timing group with related_pin B; related pins: A}

test liberty-5.9 {no internal_power group for a related pin fails} -body {
    ::stray_ledger::liberty::internal_power $pinY A
} -returnCodes error -result {liberty::internal_power: pin (Y) of cell hand_inv (hand.lib line 25) has no internal_power group with related_pin A; related pins: none}

test liberty-5.10 {an absent attribute fails, naming the group and the attribute} -body {
    ::stray_ledger::liberty::attr [::stray_ledger::liberty::pin $inv A] max_capacitance
} -returnCodes error -result {liberty::attr: pin (A) of cell hand_inv (hand.lib line 20) has no attribute 'max_capacitance'}

test liberty-5.11 {a missing file fails, naming it} -body {
    ::stray_ledger::liberty::read_file [file join $::env(SL_OUT) liberty_none.lib]
} -returnCodes error -match glob -result {liberty::read_file: cannot read *liberty_none.lib: *}

test liberty-5.12 {an unknown unit fails, naming the attribute and its value} -body {
    ::stray_ledger::liberty::units [::stray_ledger::liberty::parse {library (g) { time_unit : "1hs" ; }} u.lib]
} -returnCodes error -result {liberty::units: unknown time_unit '1hs'}

test liberty-5.13 {a missing nom_ attribute fails, naming it} -body {
    ::stray_ledger::liberty::conditions [::stray_ledger::liberty::parse {library (g) { nom_voltage : 1.8 ; }} u.lib]
} -returnCodes error -result {liberty::attr: library (g) (u.lib line 1) has no attribute 'nom_temperature'}

test liberty-5.14 {pin_capacitance with an edge other than rise or fall fails} -body {
    ::stray_ledger::liberty::pin_capacitance $lib hand_inv A both
} -returnCodes error -result {liberty::pin_capacitance: EDGE 'both' is not one of rise, fall}

test liberty-5.15 {read_file reads a written file, as parse reads its text} -body {
    set p [file join $::env(SL_OUT) liberty_hand.lib]
    set f [open $p w]; puts -nonewline $f $hand; close $f
    expr {[dict get [::stray_ledger::liberty::read_file $p] attrs] eq [dict get $lib attrs]}
} -result 1

cleanupTests
