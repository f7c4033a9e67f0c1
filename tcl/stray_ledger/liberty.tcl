# liberty.tcl -- a reader of the project's own NLDM Liberty files and their table lookup.
#
# Namespace ::stray_ledger::liberty. The files read here are those the project writes
# from its own ngspice runs (liberty/sky130_tt.lib and the like). The reader turns the
# text into a generic tree of groups; the accessors below pick groups and attributes
# out of it by their Liberty names; table and lookup read an NLDM table and
# interpolate in it. Values stay in the file's units; units gives the factors to SI.
#
# A group is a dict
#
#   type     the group's type: library, cell, pin, timing, cell_rise, ...
#   names    the names in its parentheses, a list (empty for 'timing () {')
#   attrs    simple attributes, name -> value ('name : value ;')
#   complex  complex attributes in file order, a list of {name {arg ...}}
#            ('name (arg, arg) ;')
#   groups   the groups inside it, in file order
#   where    {source S line N} and, inside a cell or a pin, {cell C} and {pin P}: where
#            the group opens. Error messages use it; a group made by hand may lack it.
#
# Quotes are removed from values and arguments; a quoted list such as "1, 2, 3" stays
# one string. An unquoted value of several words is kept as the text of the file.
#
# ---------------------------------------------------------------------------------------
# liberty::parse TEXT ?SOURCE?
# liberty::read_file PATH
#
# Returns the library group. SOURCE names the text in error messages (default
# 'liberty text'); read_file passes PATH. The syntax read:
#
#   /* comment */                       removed, also over several lines
#   \ at the end of a line              joins the next line (also inside a quoted string)
#   name : value ;                      simple attribute; value and ';' on one line
#   name (arg, arg, ...) ;              complex attribute; ';' after ')'
#   type (name, ...) { ... }            group; empty names allowed: 'timing () {'
#
# Fails, naming SOURCE and the line, on: a comment that is not closed, a quoted string
# that is not closed on its line (a '\' at the line's end carries it on), a '\' inside a
# line outside a quoted string, a simple attribute without ';' on its line, a complex attribute without ';' after ')', a '(' without ')', a group without its
# closing brace, a simple attribute given twice in one group, a first group that is not
# a library, text after the library's closing brace. read_file fails on a file it cannot
# read, naming it.
#
# ---------------------------------------------------------------------------------------
# Accessors
#
#   Command                                        Returns
#   liberty::attr GROUP NAME                       the simple attribute NAME, as given
#   liberty::complex GROUP NAME                    the arguments of the first complex
#                                                  attribute NAME, a list
#   liberty::groups GROUP TYPE                     the subgroups of type TYPE, in file
#                                                  order (an empty list when none)
#   liberty::cell LIB CELL                         the cell group named CELL
#   liberty::pin CELL_GROUP PIN                    the pin group that names PIN
#   liberty::timing PIN_GROUP RELATED ?WHEN?       the timing groups whose related_pin
#                                                  holds RELATED and, with WHEN, whose
#                                                  when equals WHEN (WHEN "" picks the
#                                                  groups without a when)
#   liberty::internal_power PIN_GROUP RELATED ?WHEN?
#                                                  the same for internal_power groups
#
# related_pin may hold several pins separated by spaces; a group matches when RELATED is
# one of them. An absent attribute fails, naming the group and the attribute. An absent
# cell fails, naming it and listing the library's cells; an absent pin likewise, listing
# the cell's pins; no timing (internal_power) group fails, naming the pin, the related
# pin and WHEN, and listing the related pins present. A cell named twice fails.
#
# ---------------------------------------------------------------------------------------
# liberty::table GROUP ?TEMPLATES?
#
# GROUP is a table group such as
#
#   cell_rise (delay_tmpl) {
#     index_1 ("0.01, 0.1, 1.5");
#     index_2 ("0.0005, 0.005, 0.05");
#     values ("0.02, 0.05, 0.30", "0.04, 0.07, 0.33", "0.20, 0.24, 0.52");
#   }
#
# Returns a dict {variable_1 NAME variable_2 NAME index_1 {x ...} index_2 {y ...}
# values {{row} ...}} in the file's units. Row i of values belongs to index_1's value i,
# column j to index_2's value j. A one-variable table has variable_2 "", index_2 {} and
# one row of index_1's length.
#
#   Argument    Description
#   GROUP       the table group (cell_rise, rise_transition, rise_power, ...)
#   TEMPLATES   the library group, in which the lu_table_template or power_lut_template
#               named by GROUP's first name is looked up. variable_1 and variable_2 come
#               from the template; index_1 and index_2 from GROUP, or from the template
#               where GROUP has none. Without TEMPLATES the variables are "" and GROUP
#               must hold its indices.
#
# Fails, naming the table's type and its cell and pin where the group's where holds them,
# when: a named template is not in TEMPLATES; an index is absent; index_1 or index_2 is
# not strictly increasing; the number of rows differs from index_1's length; a row's
# length differs from index_2's length; a value or an index value is not a finite
# number.
#
# ---------------------------------------------------------------------------------------
# liberty::lookup TABLE X1 X2 -cell CELL -pin PIN ?-what NAME?
#
# Returns the value of TABLE (as liberty::table returns it) at X1 on index_1 and X2 on
# index_2: linear in each variable between the two neighbouring index values (bilinear;
# linear in the values, not in their logarithms). At a grid point the value is the
# table's own. A one-variable table takes X1 only; X2 is "".
#
#   Option   Description
#   -cell    the cell, for the messages. Required.
#   -pin     the pin, for the messages. Required.
#   -what    the table's name for the messages, e.g. cell_rise. Default table.
#
# A value below the first or above the last index value of its axis, by more than 1e-9
# of the larger magnitude of the axis's two ends, fails with a message that names the
# cell, the pin, the variable (variable_1 or variable_2, e.g. input_net_transition; the
# index name where the table has no variable names), the value and the axis's range.
# Within that margin the value is taken as the axis's end. There is no extrapolation.
# X1 or X2 that is not a number fails; an X2 other than "" for a one-variable table,
# or "" for a two-variable table, fails.
#
# ---------------------------------------------------------------------------------------
# liberty::pin_capacitance LIB CELL PIN EDGE
#   The pin's rise_capacitance (EDGE rise) or fall_capacitance (EDGE fall), as given, in
#   the file's capacitive_load_unit. Another EDGE fails; an absent attribute fails.
#
# liberty::units LIB
#   Returns {time_s F cap_F F voltage_V F power_W F}: the factors that turn the file's
#   time_unit ("1ns"), capacitive_load_unit (1, "pf"), voltage_unit ("1V") and
#   leakage_power_unit ("1nW") into s, F, V and W. Prefixes read: f, p, n, u, m and
#   none, in either case. An unknown unit fails, naming the attribute and its value; an
#   absent one fails, naming it.
#
# liberty::conditions LIB
#   Returns {nom_voltage V nom_temperature C nom_process P}, as given. An absent one
#   fails, naming it.
#
# Example
#
#   set lib [liberty::read_file liberty/sky130_tt.lib]
#   set pin [liberty::pin [liberty::cell $lib sky130_fd_sc_hd__inv_4] Y]
#   set g [lindex [liberty::groups [lindex [liberty::timing $pin A] 0] cell_rise] 0]
#   set t [liberty::table $g $lib]
#   liberty::lookup $t 0.2 0.01 -cell sky130_fd_sc_hd__inv_4 -pin Y -what cell_rise
#   dict get [liberty::units $lib] time_s                 ;# 1e-09 for time_unit "1ns"
#
# Limitations
#
#   - Tables of three variables (variable_3, index_3) and scalar tables fail; only NLDM
#     tables of one or two variables are read.
#   - No CCS, ECSM, bus or bundle groups are given a meaning; they parse as generic
#     groups.
#   - define (...) statements are kept as complex attributes; they do not change how
#     anything is read.
#   - include_file is not followed.
#   - A simple attribute must end with ';' on its own line; files of other writers that
#     leave it out do not parse.
#   - In a quoted string a backslash followed by a character other than a line end
#     stands for that character.

namespace eval ::stray_ledger::liberty {
    namespace path ::stray_ledger
    # The parse in progress: its text, source name, tokens and position.
    variable ptext ""
    variable psource ""
    variable ptoks {}
    variable ppos 0
    # The tokens of a Liberty text (see tokens).
    variable token_re {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\[ \t]*\r?\n|\\.)*"|\\[ \t]*\r?\n|\n|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}
    # Unit prefixes read by units.
    variable prefixes {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# ---------------------------------------------------------------------------------------
# tokens TEXT SOURCE: the tokens of TEXT, each {kind value line newline start end}. kind
# is word, string or one of { } ( ) : ; , and value its text (a string's without quotes
# and joins); line is the line it starts on; newline is 1 when a line end (not one joined
# by '\') comes before it; start and end are character offsets (end one past the last).
# token_re splits the text in one pass; of its branches the longest match wins: a
# comment, a quoted string, '\' with its line end, a line end, a punctuation character,
# a word, and any other single character (a lone '"', a '\' inside a line, the '/' of a
# comment that is not closed), which fails.
proc ::stray_ledger::liberty::tokens {text source} {
    variable token_re
    set toks {}
    set line 1
    set nl 1
    foreach span [regexp -all -inline -indices $token_re $text] {
        lassign $span a b
        set s [string range $text $a $b]
        set c [string index $s 0]
        if {$c eq "\n"} {
            incr line
            set nl 1
        } elseif {$c eq "\\"} {
            if {$s eq "\\"} { fail "liberty::parse: $source line $line: a '\\' that does not end its line" }
            incr line
        } elseif {$c eq "\""} {
            if {$s eq "\""} {
                fail "liberty::parse: $source line $line: a quoted string that is not closed on its line"
            }
            set body [regsub -all {\\[ \t]*\r?\n} [string range $s 1 end-1] ""]
            set body [regsub -all {\\(.)} $body {\1}]
            lappend toks [list string $body $line $nl $a [expr {$b + 1}]]
            incr line [regexp -all "\n" $s]
            set nl 0
        } elseif {$c eq "/" && [string index $s 1] eq "*"} {
            set k [regexp -all "\n" $s]
            if {$k} { incr line $k; set nl 1 }
        } elseif {$s eq "/" && [string index $text $b+1] eq "*"} {
            fail "liberty::parse: $source line $line: a comment that is not closed"
        } elseif {$c in {"\{" "\}" ( ) : ; ,}} {
            lappend toks [list $c $c $line $nl $a [expr {$b + 1}]]
            set nl 0
        } else {
            lappend toks [list word $s $line $nl $a [expr {$b + 1}]]
            set nl 0
        }
    }
    return $toks
}

proc ::stray_ledger::liberty::perr {line msg} {
    variable psource
    fail "liberty::parse: $psource line $line: $msg"
}

# The value of the tokens from index A to B (inclusive): a single token's value, or the
# text of the file they span.
proc ::stray_ledger::liberty::span_value {a b} {
    variable ptoks
    variable ptext
    if {$b < $a} { return "" }
    if {$a == $b} { return [lindex $ptoks $a 1] }
    return [string range $ptext [lindex $ptoks $a 4] [expr {[lindex $ptoks $b 5] - 1}]]
}

# One statement at ppos, added to the group held in the caller's variable GVAR.
proc ::stray_ledger::liberty::statement {gvar ctx} {
    variable ptoks
    variable ppos
    upvar 1 $gvar g
    lassign [lindex $ptoks $ppos] kind name line
    if {$kind ne "word"} { perr $line "expected an attribute or a group, found '$name'" }
    incr ppos
    set next [lindex $ptoks $ppos]
    if {![llength $next]} { perr $line "'$name' is not followed by ':' or '('" }
    lassign $next k2 v2 l2
    if {$k2 eq ":"} {
        incr ppos
        set a $ppos
        while 1 {
            set t [lindex $ptoks $ppos]
            if {![llength $t] || [lindex $t 3] || [lindex $t 0] in {"\{" "\}"}} {
                perr $line "attribute '$name' has no ';' at the end of its line"
            }
            if {[lindex $t 0] eq ";"} break
            incr ppos
        }
        if {$ppos == $a} { perr $line "attribute '$name' has no value" }
        set value [span_value $a [expr {$ppos - 1}]]
        incr ppos
        if {[dict exists $g attrs $name]} { perr $line "attribute '$name' is given twice in [describe $g]" }
        dict set g attrs $name $value
        return
    }
    if {$k2 ne "("} { perr $line "'$name' is followed by '$v2', not ':' or '('" }
    incr ppos
    set args {}
    set a $ppos
    while 1 {
        set t [lindex $ptoks $ppos]
        if {![llength $t] || [lindex $t 0] in {"\{" "\}" ";"}} {
            perr $l2 "the '(' after '$name' has no ')'"
        }
        if {[lindex $t 0] in {, )}} {
            lappend args [span_value $a [expr {$ppos - 1}]]
            set a [expr {$ppos + 1}]
            if {[lindex $t 0] eq ")"} break
        }
        incr ppos
    }
    if {$args eq {{}}} { set args {} }
    set close [lindex $ptoks $ppos]
    incr ppos
    set t [lindex $ptoks $ppos]
    if {[lindex $t 0] eq ";"} {
        incr ppos
        dict lappend g complex [list $name $args]
        return
    }
    if {[lindex $t 0] ne "\{"} {
        perr [lindex $close 2] "complex attribute '$name' has no ';' after ')'"
    }
    incr ppos
    set sub [dict create type $name names $args attrs {} complex {} groups {}]
    if {$name eq "cell"} { dict set ctx cell [join $args ", "] }
    if {$name eq "pin"} { dict set ctx pin [join $args ", "] }
    variable psource
    dict set sub where [dict merge [dict create source $psource line $line] $ctx]
    while 1 {
        set t [lindex $ptoks $ppos]
        if {![llength $t]} { perr $line "[describe $sub] has no closing brace" }
        if {[lindex $t 0] eq "\}"} { incr ppos; break }
        statement sub $ctx
    }
    dict lappend g groups $sub
}

proc ::stray_ledger::liberty::parse {text {source "liberty text"}} {
    variable ptext $text
    variable psource $source
    variable ptoks [tokens $text $source]
    variable ppos 0
    if {![llength $ptoks]} { fail "liberty::parse: $source holds no library group" }
    set top [dict create groups {}]
    statement top {}
    set lib [lindex [dget $top groups {}] 0]
    if {![llength $lib] || [dict get $lib type] ne "library"} {
        set t [lindex $ptoks 0]
        fail "liberty::parse: $source line [lindex $t 2]: the file must open with a library group, not '[lindex $t 1]'"
    }
    if {$ppos < [llength $ptoks]} {
        set t [lindex $ptoks $ppos]
        fail "liberty::parse: $source line [lindex $t 2]: text after the library's closing brace: '[lindex $t 1]'"
    }
    set ptext ""
    set ptoks {}
    return $lib
}

proc ::stray_ledger::liberty::read_file {path} {
    if {[catch {read_text $path} text]} {
        fail "liberty::read_file: cannot read $path: $text"
    }
    return [parse $text $path]
}

# ---------------------------------------------------------------------------------------
# describe GROUP: 'TYPE (NAMES) of pin P of cell C (SOURCE line N)', from what is known.
proc ::stray_ledger::liberty::describe {g} {
    set s "[dget $g type group] ([join [dget $g names {}] {, }])"
    set w [dget $g where {}]
    foreach key {pin cell} {
        if {[dict exists $w $key] && !([dget $g type ""] eq $key)} {
            append s " of $key [dict get $w $key]"
        }
    }
    if {[dict exists $w line]} { append s " ([dict get $w source] line [dict get $w line])" }
    return $s
}

proc ::stray_ledger::liberty::attr {g name} {
    if {![dict exists $g attrs $name]} {
        fail "liberty::attr: [describe $g] has no attribute '$name'"
    }
    return [dict get $g attrs $name]
}

proc ::stray_ledger::liberty::complex {g name} {
    foreach c [dget $g complex {}] {
        if {[lindex $c 0] eq $name} { return [lindex $c 1] }
    }
    fail "liberty::complex: [describe $g] has no complex attribute '$name'"
}

proc ::stray_ledger::liberty::has_complex {g name} {
    foreach c [dget $g complex {}] {
        if {[lindex $c 0] eq $name} { return 1 }
    }
    return 0
}

proc ::stray_ledger::liberty::groups {g type} {
    set out {}
    foreach s [dget $g groups {}] {
        if {[dict get $s type] eq $type} { lappend out $s }
    }
    return $out
}

proc ::stray_ledger::liberty::cell {lib name} {
    set found {}
    set names {}
    foreach c [groups $lib cell] {
        lappend names [join [dict get $c names] ", "]
        if {[lindex [dict get $c names] 0] eq $name} { lappend found $c }
    }
    if {[llength $found] > 1} { fail "liberty::cell: cell $name is given [llength $found] times in [describe $lib]" }
    if {![llength $found]} {
        fail "liberty::cell: no cell $name in [describe $lib]; cells: [join $names {, }]"
    }
    return [lindex $found 0]
}

proc ::stray_ledger::liberty::pin {cellg name} {
    set names {}
    foreach p [groups $cellg pin] {
        if {$name in [dict get $p names]} { return $p }
        lappend names {*}[dict get $p names]
    }
    fail "liberty::pin: no pin $name in [describe $cellg]; pins: [join $names {, }]"
}

# related GROUP TYPE CMD RELATED WHEN?: the subgroups of TYPE of the pin GROUP whose
# related_pin holds RELATED and, when WHEN is given (a list of one), whose when equals it.
proc ::stray_ledger::liberty::related {pin type cmd rel when} {
    set out {}
    set present {}
    foreach g [groups $pin $type] {
        set pins [dget $g attrs related_pin ""]
        foreach p $pins { if {$p ni $present} { lappend present $p } }
        if {$rel ni $pins} continue
        if {[llength $when] && [dget $g attrs when ""] ne [lindex $when 0]} continue
        lappend out $g
    }
    if {![llength $out]} {
        set w [expr {[llength $when] ? " and when '[lindex $when 0]'" : ""}]
        set have [expr {[llength $present] ? [join $present {, }] : "none"}]
        fail "liberty::$cmd: [describe $pin] has no $type group with related_pin $rel$w; related pins: $have"
    }
    return $out
}

proc ::stray_ledger::liberty::timing {pin rel args} {
    if {[llength $args] > 1} { fail "liberty::timing: usage: liberty::timing PIN_GROUP RELATED ?WHEN?" }
    return [related $pin timing timing $rel $args]
}

proc ::stray_ledger::liberty::internal_power {pin rel args} {
    if {[llength $args] > 1} { fail "liberty::internal_power: usage: liberty::internal_power PIN_GROUP RELATED ?WHEN?" }
    return [related $pin internal_power internal_power $rel $args]
}

# ---------------------------------------------------------------------------------------
# number TEXT: 1 when TEXT is a finite decimal number.
proc ::stray_ledger::liberty::number {v} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $v]} { return 0 }
    return [expr {abs(double($v)) < Inf}]
}

# numbers WHAT ARGS: the numbers of a complex attribute's arguments, split at commas
# and spaces.
proc ::stray_ledger::liberty::numbers {what name arglist} {
    set out {}
    foreach a $arglist {
        foreach v [split $a ", \t\n\r"] {
            if {$v eq ""} continue
            if {![number $v]} { fail "liberty::table: $what: '$v' in $name is not a finite number" }
            lappend out $v
        }
    }
    return $out
}

proc ::stray_ledger::liberty::table {g {templates ""}} {
    set what [describe $g]
    set tmpl {}
    set tname [lindex [dget $g names {}] 0]
    if {$tname ne "" && $templates ne ""} {
        foreach type {lu_table_template power_lut_template} {
            foreach t [groups $templates $type] {
                if {[lindex [dict get $t names] 0] eq $tname} { set tmpl $t }
            }
        }
        if {![llength $tmpl]} {
            fail "liberty::table: $what: no lu_table_template or power_lut_template $tname in [describe $templates]"
        }
    }
    foreach k {variable_3 index_3} {
        if {[dict exists $g attrs $k] || [has_complex $g $k]
                || ([llength $tmpl] && ([dict exists $tmpl attrs $k] || [has_complex $tmpl $k]))} {
            fail "liberty::table: $what: tables of three variables are not read"
        }
    }
    set out [dict create]
    foreach n {1 2} {
        set var [expr {[llength $tmpl] ? [dget $tmpl attrs variable_$n ""] : ""}]
        if {[has_complex $g index_$n]} {
            set idx [numbers $what index_$n [complex $g index_$n]]
        } elseif {[llength $tmpl] && [has_complex $tmpl index_$n]} {
            set idx [numbers "$what, template $tname" index_$n [complex $tmpl index_$n]]
        } elseif {$n == 1 || $var ne ""} {
            set where [expr {[llength $tmpl] ? "nor in template $tname" : "and no library was given to find its template"}]
            fail "liberty::table: $what: index_$n is not in the table $where"
        } else {
            set idx {}
        }
        if {$n == 1 && ![llength $idx]} { fail "liberty::table: $what: index_1 is empty" }
        for {set i 1} {$i < [llength $idx]} {incr i} {
            if {!([lindex $idx $i] > [lindex $idx $i-1])} {
                fail "liberty::table: $what: index_$n is not strictly increasing: [join $idx {, }]"
            }
        }
        dict set out variable_$n $var
        dict set out index_$n $idx
    }
    if {![has_complex $g values]} { fail "liberty::table: $what has no values" }
    set rows {}
    foreach a [complex $g values] {
        lappend rows [numbers $what values [list $a]]
    }
    set n1 [llength [dict get $out index_1]]
    set n2 [llength [dict get $out index_2]]
    if {$n2 == 0} {
        if {[llength $rows] != 1} {
            fail "liberty::table: $what: values has [llength $rows] rows; a one-variable table has one row"
        }
        if {[llength [lindex $rows 0]] != $n1} {
            fail "liberty::table: $what: the row of values has [llength [lindex $rows 0]] values, index_1 has $n1"
        }
    } else {
        if {[llength $rows] != $n1} {
            fail "liberty::table: $what: values has [llength $rows] rows, index_1 has $n1 values"
        }
        set i 0
        foreach r $rows {
            incr i
            if {[llength $r] != $n2} {
                fail "liberty::table: $what: row $i of values has [llength $r] values, index_2 has $n2"
            }
        }
    }
    dict set out values $rows
    return $out
}

# locate AXIS X CELL PIN WHAT VAR: {i t}: X lies at fraction t from index i to index i+1.
proc ::stray_ledger::liberty::locate {axis x cell pin what var} {
    set lo [lindex $axis 0]
    set hi [lindex $axis end]
    set tol [expr {1e-9 * max(abs(double($lo)), abs(double($hi)))}]
    if {$x < $lo - $tol || $x > $hi + $tol} {
        fail "liberty::lookup: cell $cell pin $pin $what: $var $x is outside the table's axis, $lo to $hi; no extrapolation"
    }
    set x [expr {min(max(double($x), double($lo)), double($hi))}]
    set n [llength $axis]
    if {$n == 1} { return {0 0.0} }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x <= [lindex $axis $i+1]} break
    }
    set a [lindex $axis $i]
    set b [lindex $axis $i+1]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}

proc ::stray_ledger::liberty::lookup {table x1 x2 args} {
    set o [parse_options liberty::lookup $args {-cell required -pin required -what table}]
    set cell [dict get $o cell]
    set pin [dict get $o pin]
    set what [dict get $o what]
    foreach k {variable_1 variable_2 index_1 index_2 values} {
        if {![dict exists $table $k]} { fail "liberty::lookup: cell $cell pin $pin $what: the table has no $k" }
    }
    set ax1 [dict get $table index_1]
    set ax2 [dict get $table index_2]
    set v1 [dict get $table variable_1]
    set v2 [dict get $table variable_2]
    if {$v1 eq ""} { set v1 index_1 }
    if {$v2 eq ""} { set v2 index_2 }
    set vals [dict get $table values]
    if {![number $x1]} { fail "liberty::lookup: cell $cell pin $pin $what: $v1 '$x1' is not a number" }
    lassign [locate $ax1 $x1 $cell $pin $what $v1] i tx
    set i1 [expr {min($i + 1, [llength $ax1] - 1)}]
    if {![llength $ax2]} {
        if {$x2 ne ""} {
            fail "liberty::lookup: cell $cell pin $pin $what: a one-variable table takes no second value, got '$x2'"
        }
        set row [lindex $vals 0]
        return [expr {(1.0 - $tx) * [lindex $row $i] + $tx * [lindex $row $i1]}]
    }
    if {![number $x2]} { fail "liberty::lookup: cell $cell pin $pin $what: $v2 '$x2' is not a number" }
    lassign [locate $ax2 $x2 $cell $pin $what $v2] j ty
    set j1 [expr {min($j + 1, [llength $ax2] - 1)}]
    set r0 [lindex $vals $i]
    set r1 [lindex $vals $i1]
    set a [expr {(1.0 - $ty) * [lindex $r0 $j] + $ty * [lindex $r0 $j1]}]
    set b [expr {(1.0 - $ty) * [lindex $r1 $j] + $ty * [lindex $r1 $j1]}]
    return [expr {(1.0 - $tx) * $a + $tx * $b}]
}

# ---------------------------------------------------------------------------------------
proc ::stray_ledger::liberty::pin_capacitance {lib cell pin edge} {
    if {$edge ni {rise fall}} { fail "liberty::pin_capacitance: EDGE '$edge' is not one of rise, fall" }
    return [attr [pin [cell $lib $cell] $pin] ${edge}_capacitance]
}

# factor ATTR TEXT BASE: the SI factor of a unit such as 1ns (BASE s) or 1nW (BASE w).
proc ::stray_ledger::liberty::factor {name text base} {
    variable prefixes
    if {![regexp {^\s*([0-9.eE+-]*)\s*([A-Za-z]+)\s*$} $text - num unit]} {
        fail "liberty::units: unknown $name '$text'"
    }
    if {$num eq ""} { set num 1 }
    set unit [string tolower $unit]
    set p [string range $unit 0 end-[string length $base]]
    if {![number $num] || $num <= 0 || [string range $unit end-[expr {[string length $base] - 1}] end] ne $base
            || ![dict exists $prefixes $p]} {
        fail "liberty::units: unknown $name '$text'"
    }
    return [expr {$num * [dict get $prefixes $p]}]
}

proc ::stray_ledger::liberty::units {lib} {
    set out [dict create]
    dict set out time_s [factor time_unit [attr $lib time_unit] s]
    if {![has_complex $lib capacitive_load_unit]} {
        fail "liberty::units: [describe $lib] has no capacitive_load_unit"
    }
    set c [complex $lib capacitive_load_unit]
    if {[llength $c] != 2} {
        fail "liberty::units: unknown capacitive_load_unit ([join $c {, }])"
    }
    dict set out cap_F [factor capacitive_load_unit "[lindex $c 0][lindex $c 1]" f]
    dict set out voltage_V [factor voltage_unit [attr $lib voltage_unit] v]
    dict set out power_W [factor leakage_power_unit [attr $lib leakage_power_unit] w]
    return $out
}

proc ::stray_ledger::liberty::conditions {lib} {
    set out [dict create]
    foreach k {nom_voltage nom_temperature nom_process} {
        dict set out $k [attr $lib $k]
    }
    return $out
}
