# ==========================================================================================
# markdown.tcl  paragraphs and commit of the generated reports
# ==========================================================================================

# paragraph of TEXT, wrapped at 110 columns
proc paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length $line] + 1 + [string length $word] > 110} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

# commit of the checkout
# It carries +changes where a tracked file other than a report differs from the commit.
proc report_commit {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no -- . {:(exclude)reports/*.md}]] ne ""} {
        append commit "+changes"
    }
    return $commit
}
