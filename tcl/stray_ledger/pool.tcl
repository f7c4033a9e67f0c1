# pool.tcl -- runs pooled over the cores: ngspice decks (pool::run) and, under it, the
# runner of every tool run (pool::batch), which fem::run_pool uses for gmsh and getdp.
#
# ---------------------------------------------------------------------------------------
# pool::run DIR JOBS ?-expect NAMES?
#
# Each job of JOBS is a pair {name deck_text}. The deck is written to DIR/name/deck.sp
# and run in that folder as
#
#   ngspice -b deck.sp -o run.log
#
# started by pool::batch's wrapper shell, which waits for ngspice and reports its exit status
# (ngspice -o lets go of its output pipe at once, so the pipe alone cannot tell when a
# run has ended); one thread a run: the environment sets OMP_NUM_THREADS=1 and the run folder holds a
# .spiceinit with 'set num_threads=1', which ngspice reads from its working folder.
# At most SL_JOBS runs are under way at once (default: the cores this process may use, by
# nproc without OMP_NUM_THREADS and OMP_THREAD_LIMIT; see jobs_limit). The runs
# are driven by Tcl's own event loop over 'open |' pipes; no threads package is used.
#
# Options
#
#   DIR      the step's folder; each job gets its own folder DIR/name, emptied first.
#   JOBS     a list of {name deck_text}. A name is letters, digits, '_', '.', '+' and
#            '-', and names are unique.
#   -expect  measurement names that every run must print (lower case, as ngspice
#            prints them).
#
# Returns a dict: name -> dict of measurements. A measurement is each 'name = number'
# line of run.log: those that the deck's .meas statements print and those that the
# deck's control section echoes. Names are lower case; values are doubles.
#
# A run fails the whole call, with the deck's path in the message, when
#   - ngspice exits with a non-zero status or is killed;
#   - run.log holds an error line (a line that starts with 'Error' or 'Fatal', or says
#     'timestep too small' or 'aborted');
#   - a measurement failed (ngspice's 'failed' or 'out of interval'), or printed a value
#     that is not a finite number (nan, inf, or an empty echo);
#   - a name in -expect is absent.
# No value is ever defaulted. On the first failure the runs still under way are killed
# (SIGKILL to each ngspice by its process id) and reaped, so no ngspice process is left
# behind.
#
# Progress goes to standard error: runs done of total, and the slowest run so far.
#
# Example
#
#   set r [pool::run out/rc {{a $deck_a} {b $deck_b}} -expect {tdel}]
#   dict get $r a tdel
#
# Limitations
#
#   - A run is not limited in time; a deck that never ends holds its slot.
#   - The first failing run ends the call; the other runs' results are discarded.
#
# ---------------------------------------------------------------------------------------
# pool::batch DIR RUNS LIMIT -check CHECK ?-label TEXT? ?-session 0|1?
#
# The runner under pool::run (ngspice) and fem::run_pool (gmsh and getdp). Each run is a
# folder and an argv. A wrapper shell, started with 'open |' and read under fileevent,
# runs the tool in the folder, prints its process id, waits for it and prints its exit
# status:
#
#   cd FOLDER || exit 97
#   OMP_NUM_THREADS=1 [/usr/bin/time -v -o time.txt] ARGV [> LOG 2>&1] < /dev/null &
#   echo "pool-pid $!"; wait $!; echo "pool-status $?"
#
# The wrapper holds the pipe until the tool has ended, so the pipe's end is the run's end.
# At most LIMIT runs are under way at once; the next run starts when one ends. When a run
# has ended, the check proc of its kind turns it into a result or an error message.
#
#   Argument   Description
#   DIR        The step's folder; its tail names the step in the progress lines.
#   RUNS       A list of dicts, one a run:
#                name    the run's key in the result; names are unique
#                folder  the folder the tool runs in, made and filled by the caller
#                argv    the tool and its arguments; the tool is looked up on PATH
#                log     optional: a file of the folder that takes the tool's standard
#                        output and error; without it they come back on the pipe
#                time    optional, 0 or 1: 1 runs the tool under /usr/bin/time -v, which
#                        writes time.txt in the folder
#   LIMIT      Runs at once: an integer of at least 1.
#   -check     A command prefix, called as CHECK RUN END for each run that has ended or
#              could not start; it returns {ok RESULT} or {error MESSAGE}. Required.
#   -label     The first word of the progress lines. Default pool.
#   -session   1: each wrapper starts in its own session (/usr/bin/setsid), and a run is
#              ended by killing its process group: the tool and every child of it.
#              0: the wrapper stays in the caller's process group, and a run is ended by
#              killing the tool by the process id the wrapper printed. Default 0.
#
# END is a dict with the keys
#   status   "" when the tool exited with status 0; otherwise one of
#              TOOL exited with status N          TOOL was killed by signal N
#              the run folder could not be entered
#              the wrapper shell exited with status N
#              the wrapper shell was killed by SIGNAME
#              the wrapper shell ended without TOOL's exit status
#              TOOL failed: MESSAGE
#            where TOOL is the last part of argv's first word.
#   output   the text that came back on the pipe: the wrapper's pool-pid and pool-status
#            lines, and the tool's output when the run has no log.
#   seconds  the run's wall-clock time in s, from its start to the pipe's end.
#   time     only for a run with time 1: {seconds S peak_kb K} read from time.txt (elapsed
#            time in s, maximum resident set size in kB), or {error MESSAGE} when time.txt
#            is missing or lacks either figure.
# For a run that could not start, END is {start_error MESSAGE} alone.
#
# Returns a dict: name -> RESULT, in the order of RUNS. The first run whose check returns
# an error (or raises one) ends the call with that message: no further run starts, the
# runs still under way are killed as -session says and reaped, and the other results are
# discarded. Errors are kept in the call's state, never raised in the event loop; the
# state lives in a namespace variable of its own, so a check may itself call pool::batch.
#
# Progress goes to standard error, one line a finished run:
#   LABEL: TAIL: D of T runs done; slowest so far NAME, S s
#
# Example
#
#   set runs [list [dict create name a folder out/a argv {ngspice -b deck.sp -o run.log}]]
#   set r [pool::batch out $runs 2 -check [list ::my_check]]
#
# Limitations
#
#   - A run is not limited in time; a run that never ends holds its slot.
#   - With -session 0 only the tool's own process is killed; a child it started is not.
#   - With -session 1 the runs under way go on in their own sessions if the calling Tcl
#     process is killed.
#   - /bin/sh and /bin/kill are used by absolute path, and /usr/bin/setsid and
#     /usr/bin/time where asked; a missing one fails the call before any run starts.

namespace eval ::stray_ledger::pool {
    namespace path ::stray_ledger
    variable calls 0
}

# jobs_limit: SL_JOBS, or, when SL_JOBS is unset, the cores this process may use. Those
# are counted by nproc with OMP_NUM_THREADS and OMP_THREAD_LIMIT taken out of its
# environment: coreutils' nproc honours both, and signoff sets OMP_NUM_THREADS=1 for its
# benches, so a plain nproc there prints 1 on an 8-core machine (review R6). Each ngspice
# run still keeps one thread (OMP_NUM_THREADS=1 in its own environment, below). A value
# that is not a positive integer fails, naming it.
proc ::stray_ledger::pool::jobs_limit {} {
    if {[info exists ::env(SL_JOBS)] && $::env(SL_JOBS) ne ""} {
        set n $::env(SL_JOBS)
        if {![string is integer -strict $n] || $n < 1} {
            fail "pool::run: SL_JOBS is '$n'; it must be a positive integer"
        }
        return $n
    }
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n] ||
        ![string is integer -strict [string trim $n]]} {
        fail "pool::run: SL_JOBS is not set and nproc failed: $n"
    }
    return [string trim $n]
}

# is_finite TEXT: TEXT is a decimal number as ngspice prints one (no nan, no inf).
proc ::stray_ledger::pool::is_finite {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# parse_log TEXT: a dict {values {name text ...} failed {name reason ...} errors {line ...}}.
# values holds every 'name = value' line (value as printed, possibly not a number) whose
# rest, if any, is 'key= value' pairs as .meas prints them (targ=, trig=, from=, to=, at=).
proc ::stray_ledger::pool::parse_log {text} {
    set values [dict create]
    set failed [dict create]
    set errors {}
    set lines [split $text \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.#\[\]]*)\s*=\s*(\S*)((?:\s+[A-Za-z]+=\s*\S+)*)\s*$} \
                 $line -> name value rest]} {
            set name [string tolower $name]
            if {[dict exists $values $name] && [dict get $values $name] ne $value} {
                dict set failed $name "is printed twice, as [dict get $values $name] and $value"
            }
            dict set values $name $value
            continue
        }
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)\s+(.*)$} $line -> name why]} {
            dict set failed [string tolower $name] "failed ([string trim $why])"
        } elseif {[regexp -nocase {^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*failed!\s*$} $line -> name]} {
            if {![dict exists $failed [string tolower $name]]} {
                dict set failed [string tolower $name] "failed"
            }
        }
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|aborted} $line]} {
            # ngspice explains an error on the lines after it: keep up to two of them.
            set block [string trim $line]
            for {set j [expr {$i + 1}]} {$j <= $i + 2 && $j < $n} {incr j} {
                set next [string trim [lindex $lines $j]]
                if {$next eq "" || [regexp -nocase {^(error|fatal|warning)} $next]} { break }
                append block " / " $next
            }
            lappend errors $block
        }
    }
    return [dict create values $values failed $failed errors $errors]
}

# check_run NAME DECK LOGTEXT STATUS EXPECT: the run's measurements as doubles, or a
# failure message (as {error MESSAGE}).
proc ::stray_ledger::pool::check_run {name deck logtext status expect} {
    set why {}
    if {$status ne ""} { lappend why $status }
    set p [parse_log $logtext]
    set values [dict get $p values]
    set failed [dict get $p failed]
    foreach want $expect {
        set w [string tolower $want]
        if {[dict exists $failed $w]} { continue }
        if {![dict exists $values $w]} {
            dict set failed $w "is absent from run.log"
        }
    }
    set meas [dict create]
    dict for {k v} $values {
        if {[string equal -nocase $v failed]} {
            if {![dict exists $failed $k]} { dict set failed $k "failed" }
        } elseif {![is_finite $v]} {
            dict set failed $k "is '$v', not a finite number"
        } elseif {![dict exists $failed $k]} {
            dict set meas $k [expr {double($v)}]
        }
    }
    dict for {k v} $failed {
        lappend why "measurement '$k' $v"
    }
    set errs [dict get $p errors]
    if {[llength $errs]} {
        set shown [lrange $errs 0 2]
        set more [expr {[llength $errs] > 3 ? " (and [expr {[llength $errs] - 3}] more)" : ""}]
        lappend why "run.log has error lines: [join $shown { | }]$more"
    }
    if {[llength $why]} {
        return [list error "pool::run: run '$name' failed (deck $deck): [join $why {; }]"]
    }
    return [list ok $meas]
}


proc ::stray_ledger::pool::run {dir jobs args} {
    set o [parse_options pool::run $args {-expect {}}]
    set expect [dict get $o expect]
    if {[catch {llength $jobs}]} { fail "pool::run: JOBS is not a list" }
    if {![llength $jobs]} { fail "pool::run: JOBS is empty" }
    set names {}
    foreach job $jobs {
        if {[catch {llength $job} n] || $n != 2} {
            fail "pool::run: a job must be {name deck_text}; got '[string range $job 0 60]'"
        }
        set name [lindex $job 0]
        if {![regexp {^[A-Za-z0-9_.+-]+$} $name] || $name in {. ..}} {
            fail "pool::run: job name '$name' is not a folder name (letters, digits, _ . + -)"
        }
        if {$name in $names} { fail "pool::run: job name '$name' is given twice" }
        lappend names $name
    }
    foreach tool {ngspice sh kill} {
        if {[auto_execok $tool] eq ""} { fail "pool::run: $tool is not on PATH" }
    }
    set limit [jobs_limit]
    set dir [file normalize $dir]
    file mkdir $dir

    # Each run folder is emptied, then holds the deck and the .spiceinit.
    set runs {}
    foreach job $jobs {
        lassign $job name text
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        write_atomic [file join $folder .spiceinit] "* written by pool::run: one thread a run\nset num_threads=1\n"
        write_atomic [file join $folder deck.sp] $text
        lappend runs [dict create name $name folder $folder argv {ngspice -b deck.sp -o run.log}]
    }
    return [batch $dir $runs $limit -check [list [namespace current]::check_ngspice $expect]]
}

# tally: dict {runs N seconds S}: the ngspice runs that pool::run has ended in this
# process, and the sum of their wall-clock times (each run holds one core, so this is
# their cost in core-seconds). characterise reports each cell's cost from it.
namespace eval ::stray_ledger::pool {
    variable tally_runs 0
    variable tally_seconds 0.0
}
proc ::stray_ledger::pool::tally {} {
    variable tally_runs
    variable tally_seconds
    return [dict create runs $tally_runs seconds $tally_seconds]
}

# check_ngspice EXPECT RUN END: pool::batch's check of an ngspice run: its measurements,
# or the failure message naming the deck.
proc ::stray_ledger::pool::check_ngspice {expect run end} {
    variable tally_runs
    variable tally_seconds
    if {[dict exists $end seconds]} {
        incr tally_runs
        set tally_seconds [expr {$tally_seconds + [dict get $end seconds]}]
    }
    set name [dict get $run name]
    set folder [dict get $run folder]
    set deck [file join $folder deck.sp]
    if {[dict exists $end start_error]} {
        return [list error "pool::run: run '$name' could not start ngspice (deck $deck): [dict get $end start_error]"]
    }
    set status [dict get $end status]
    set log [file join $folder run.log]
    if {[file readable $log]} {
        set text [read_text $log]
    } else {
        set text ""
        if {$status eq ""} { set status "ngspice wrote no run.log" }
        append status " (ngspice said: [string trim [string range [dict get $end output] 0 400]])"
    }
    return [check_run $name $deck $text $status $expect]
}

# ---- pool::batch --------------------------------------------------------------------------

# The wrapper: sh -c WRAPPER sh FOLDER LOG TIMEFILE ARGV...; LOG and TIMEFILE may be "".
namespace eval ::stray_ledger::pool {
    variable wrapper {cd "$1" || exit 97
log=$2
timing=$3
shift 3
if [ -n "$timing" ]; then set -- /usr/bin/time -v -o "$timing" "$@"; fi
if [ -n "$log" ]; then
    OMP_NUM_THREADS=1 "$@" > "$log" 2>&1 < /dev/null &
else
    OMP_NUM_THREADS=1 "$@" < /dev/null &
fi
echo "pool-pid $!"
wait $!
echo "pool-status $?"}
}

proc ::stray_ledger::pool::batch {dir runs limit args} {
    variable calls
    set o [parse_options pool::batch $args {-check required -label pool -session 0}]
    set session [dict get $o session]
    if {$session ni {0 1}} { fail "pool::batch: -session '$session' must be 0 or 1" }
    if {![string is integer -strict $limit] || $limit < 1} {
        fail "pool::batch: LIMIT '$limit' must be an integer of at least 1"
    }
    set need {/bin/sh dash /bin/kill procps}
    if {$session} { lappend need /usr/bin/setsid util-linux }
    set names [records pool::batch run $runs {name folder argv} name]
    foreach run $runs {
        if {![llength [dict get $run argv]]} { fail "pool::batch: run '[dict get $run name]' has an empty argv" }
        if {[dict exists $run time] && [dict get $run time] ni {0 1}} {
            fail "pool::batch: run '[dict get $run name]' has time '[dict get $run time]'; it must be 0 or 1"
        }
        if {[dict exists $run time] && [dict get $run time] && "/usr/bin/time" ni $need} {
            lappend need /usr/bin/time time
        }
    }
    foreach {p pkg} $need {
        if {![file executable $p]} { fail "pool::batch: $p is missing (Debian package $pkg)" }
    }

    # The call's state lives in its own namespace variable, so that pools may nest.
    set st [namespace current]::call[incr calls]
    upvar #0 $st S
    array set S [list total [llength $runs] done 0 running {} error {} finished 0 \
        slowest_name {} slowest_ms 0 dir $dir check [dict get $o check] \
        label [dict get $o label] session $session]
    set queue $runs
    while {1} {
        while {$S(error) eq "" && [llength $queue] && [llength $S(running)] < $limit} {
            set queue [lassign $queue run]
            start $st $run
        }
        if {$S(error) ne "" || ![llength $S(running)]} { break }
        vwait ${st}(finished)
    }
    set err $S(error)
    if {$err ne ""} {
        # Kill every run still under way and reap it, so none is left behind.
        foreach chan $S(running) { stop $st $chan }
        array unset S
        fail $err
    }
    # The dict in the order of RUNS.
    set out [dict create]
    foreach name $names { dict set out $name $S(result,$name) }
    array unset S
    return $out
}

# start ST RUN: start one run of the call ST.
proc ::stray_ledger::pool::start {st run} {
    variable wrapper
    upvar #0 $st S
    set log [expr {[dict exists $run log] ? [dict get $run log] : ""}]
    set timing [expr {[dict exists $run time] && [dict get $run time] ? "time.txt" : ""}]
    set cmd [list /bin/sh -c $wrapper sh [dict get $run folder] $log $timing {*}[dict get $run argv]]
    if {$S(session)} { set cmd [linsert $cmd 0 /usr/bin/setsid] }
    if {[catch {open |[list {*}$cmd 2>@1] r} chan]} {
        verdict $st $run [dict create start_error $chan]
        set S(finished) 1
        return
    }
    fconfigure $chan -blocking 0
    set S(chan,$chan) [list $run [clock milliseconds] ""]
    lappend S(running) $chan
    fileevent $chan readable [list [namespace current]::readable $st $chan]
}

# tool_pid OUTPUT: the process id the wrapper printed, or "".
proc ::stray_ledger::pool::tool_pid {output} {
    if {[regexp -line {^pool-pid (\d+)$} $output -> p]} { return $p }
    return ""
}

# stop ST CHAN: kill the run (its process group with -session 1, else the tool by its
# process id) and reap the wrapper.
proc ::stray_ledger::pool::stop {st chan} {
    upvar #0 $st S
    lassign $S(chan,$chan) run t0 output
    catch {fileevent $chan readable {}}
    catch {fconfigure $chan -blocking 1}
    if {$S(session)} {
        # The wrapper leads its session: its process id is the group's.
        foreach p [pid $chan] { catch {exec /bin/kill -KILL -- -$p} }
    } else {
        set p [tool_pid $output]
        # The wrapper prints the id first of all; read up to it when it has not come yet.
        while {$p eq "" && ![catch {gets $chan line} n] && $n >= 0} {
            append output $line \n
            set p [tool_pid $output]
        }
        if {$p ne ""} { catch {exec /bin/kill -KILL $p} }
    }
    catch {read $chan}
    catch {close $chan}
}

# readable ST CHAN: drain the pipe; at its end, close it and hand the run to verdict.
proc ::stray_ledger::pool::readable {st chan} {
    upvar #0 $st S
    lassign $S(chan,$chan) run t0 output
    if {[catch {read $chan} data]} { set data "" }
    append output $data
    set S(chan,$chan) [list $run $t0 $output]
    if {![eof $chan]} { return }
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    set tool [file tail [lindex [dict get $run argv] 0]]
    set status ""
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [expr {[lindex $code 2] == 97 ? "the run folder could not be entered"
                                  : "the wrapper shell exited with status [lindex $code 2]"}]
            }
            CHILDKILLED { set status "the wrapper shell was killed by [lindex $code 2]" }
            default     { set status "$tool failed: $msg" }
        }
    } elseif {![regexp -line {^pool-status (\d+)$} $output -> code]} {
        set status "the wrapper shell ended without $tool's exit status"
    } elseif {$code > 128} {
        set status "$tool was killed by signal [expr {$code - 128}]"
    } elseif {$code != 0} {
        set status "$tool exited with status $code"
    }
    set idx [lsearch -exact $S(running) $chan]
    set S(running) [lreplace $S(running) $idx $idx]
    unset S(chan,$chan)
    set ms [expr {[clock milliseconds] - $t0}]
    set end [dict create status $status output $output seconds [expr {$ms / 1000.0}]]
    if {[dict exists $run time] && [dict get $run time]} {
        if {[catch {time_stats [file join [dict get $run folder] time.txt]} t]} {
            set t [dict create error "time.txt could not be read: $t"]
        }
        dict set end time $t
    }
    incr S(done)
    if {$ms > $S(slowest_ms) || $S(slowest_name) eq ""} {
        set S(slowest_ms) $ms
        set S(slowest_name) [dict get $run name]
    }
    puts stderr [format "%s: %s: %d of %d runs done; slowest so far %s, %.1f s" $S(label) \
        [file tail $S(dir)] $S(done) $S(total) $S(slowest_name) [expr {$S(slowest_ms) / 1000.0}]]
    verdict $st $run $end
    set S(finished) 1
}

# verdict ST RUN END: the check of the run's kind; its result, or the call's first error.
proc ::stray_ledger::pool::verdict {st run end} {
    upvar #0 $st S
    if {[catch {{*}$S(check) $run $end} r]} {
        set r [list error $r]
    } elseif {[catch {llength $r} n] || $n != 2 || [lindex $r 0] ni {ok error}} {
        set r [list error "pool::batch: the check of run '[dict get $run name]' returned '[string range $r 0 80]', not {ok RESULT} or {error MESSAGE}"]
    }
    if {[lindex $r 0] eq "error"} {
        if {$S(error) eq ""} { set S(error) [lindex $r 1] }
    } else {
        set S(result,[dict get $run name]) [lindex $r 1]
    }
}

# time_stats PATH: {seconds S peak_kb K} from /usr/bin/time -v's report, or {error ..}.
proc ::stray_ledger::pool::time_stats {path} {
    if {![file readable $path]} { return [dict create error "/usr/bin/time wrote no time.txt"] }
    set t [read_text $path]
    if {![regexp -line {Maximum resident set size \(kbytes\): (\d+)} $t -> kb]} {
        return [dict create error "time.txt has no maximum resident set size"]
    }
    if {![regexp -line {Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)} $t -> el]} {
        return [dict create error "time.txt has no elapsed time"]
    }
    set s 0.0
    foreach part [split $el :] {
        if {![is_finite $part]} { return [dict create error "time.txt has an elapsed time '$el' that is not one"] }
        # scan, not expr: GNU time writes minutes and seconds as 08, which expr reads as octal.
        set s [expr {$s * 60 + [scan $part %g]}]
    }
    return [dict create seconds $s peak_kb $kb]
}
