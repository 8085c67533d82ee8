# eslice: upset-hardened (DICE) register slices for IHP SG13G2, generated
# inside Magic from the kit's device generators.
#
# Public commands (eslice specification, section 2):
#   eslice::leaf  NAME ?-option value ...?
#   eslice::tile  NAME ?-option value ...?
#   eslice::views NAME
#   eslice::check NAME
#
# This file holds the shared plumbing: paths, the kit, running external
# tools so that a failure is never silent, publishing outputs atomically,
# and the verdict lines of the checks.  Numbers live in pitch.tcl only.

namespace eval eslice {
    namespace eval slice {}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pkgdir [file normalize [file dirname [info script]]]
    # name -> dict describing a built cell (kind, options, bbox, pins)
    variable cells
    array set cells {}
    # kind -> list of {id name proc}; filled by checks/*.tcl
    variable checklist
    array set checklist {}
    namespace export leaf tile views check
}

# ---------------------------------------------------------------------------
# Kit and tools
# ---------------------------------------------------------------------------

# The kit is used where it lies: $PDK_ROOT/ihp-sg13g2.  The environment may
# carry another PDK name, so the project sets PDK itself (xschem and the
# kit's ngspice .spiceinit read it).
proc eslice::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "eslice: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory [file join $kit libs.tech magic]]} {
        error "eslice: the kit ihp-sg13g2 is not under PDK_ROOT ($::env(PDK_ROOT))"
    }
    set ::env(PDK) ihp-sg13g2
    return $kit
}

# A file of the kit, which must exist.
proc eslice::kitfile {args} {
    set f [file join [eslice::kit] {*}$args]
    if {![file exists $f]} {
        error "eslice: kit file missing: $f"
    }
    return $f
}

# The Python that has the klayout module (kit run_drc.py / run_lvs.py).
proc eslice::python {} {
    foreach p [list [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}] \
                   /opt/eda/bin/python3 python3] {
        if {$p eq ""} continue
        set exe [auto_execok $p]
        if {$exe ne ""} {return [lindex $exe 0]}
    }
    error "eslice: no Python found (set PYTHON_EXE to a Python with the klayout module)"
}

# A program on PATH, or an error naming it.
proc eslice::tool {name} {
    set exe [auto_execok $name]
    if {$exe eq ""} {error "eslice: required tool '$name' is not on PATH"}
    return [lindex $exe 0]
}

# ---------------------------------------------------------------------------
# Time bounds of external runs
# ---------------------------------------------------------------------------

# Every external run has a bound: a run that lasts far past its measured
# time is ended and is an error naming the tool (eslice specification,
# section 7: a time-out is a FAIL, never a pass).  The one table of
# measured times is bounds.tab beside this file (the characterizer's
# ngspice runs read it too).  A result never depends on a bound: each is
# FACTOR times the longest run measured on this machine, and never below
# FLOOR seconds.  eslice::bounds holds kind -> seconds; a test may lower
# one in its own process.
proc eslice::read_bounds {file} {
    set factor ""
    set floor ""
    set out [dict create]
    set fh [open $file r]
    set text [read $fh]
    close $fh
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            factor {set factor [lindex $w 1]; continue}
            floor  {set floor [lindex $w 1]; continue}
        }
        lassign $w kind measured
        if {![string is double -strict $measured] || $measured <= 0 || $factor eq "" || $floor eq ""} {
            error "eslice: bad line in $file: $l"
        }
        dict set out $kind [expr {max($floor, int(ceil($factor * $measured)))}]
    }
    if {![dict exists $out other]} {error "eslice: $file has no row for 'other'"}
    return $out
}

namespace eval eslice {
    variable bounds [eslice::read_bounds [file join $pkgdir bounds.tab]]
    # Seconds between TERM and KILL for a run past its bound.
    variable kill_after 30
}

# The kind of a run, as bounds.tab names it: the program's name, or for a
# Python program the script's name (run_drc.py, eslice_char.py); `env
# NAME=VALUE ... program` is the program's run.
proc eslice::runkind {cmd} {
    set i 0
    if {[file tail [lindex $cmd 0]] eq "env"} {
        incr i
        while {[string match *=* [lindex $cmd $i]]} {incr i}
    }
    set prog [file tail [lindex $cmd $i]]
    if {[string match python* $prog]} {
        foreach a [lrange $cmd [expr {$i + 1}] end] {
            if {[string match *.py $a]} {return [file tail $a]}
            if {$a eq "-c"} break
        }
        return python
    }
    return $prog
}

proc eslice::bound {kind} {
    variable bounds
    if {[dict exists $bounds $kind]} {return [dict get $bounds $kind]}
    return [dict get $bounds other]
}

# CMD run under its bound: coreutils timeout ends the run's whole process
# group with TERM at the bound and KILL kill_after seconds later.
proc eslice::bounded {cmd} {
    variable kill_after
    set t [auto_execok timeout]
    if {$t eq ""} {error "eslice: required tool 'timeout' (coreutils) is not on PATH"}
    return [list {*}$t --kill-after=$kill_after [eslice::bound [eslice::runkind $cmd]] {*}$cmd]
}

# True when a run of KIND that ended with STATUS after SECS seconds was
# ended by its bound (timeout exits 124 after TERM, 137 after KILL).
proc eslice::timed_out {kind status secs} {
    return [expr {$status in {124 137} && $secs >= [eslice::bound $kind] - 0.5}]
}

# The exit status of an exec that ended with CODE and OPTS (catch), or ""
# when the process did not exit (a signal, or it could not start).  With
# --kill-after, timeout ends its own process group with KILL, itself
# included: that run is a signal here.
proc eslice::exit_status {code opts} {
    if {!$code} {return 0}
    set ec [dict get $opts -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS {return [lindex $ec 2]}
        NONE        {return 0}
    }
    return ""
}

# One line per external run in build/tool_times.log (kind, seconds, exit
# status): the measurements behind bounds.tab.
proc eslice::note_time {kind secs status} {
    variable root
    catch {
        file mkdir [file join $root build]
        set fh [open [file join $root build tool_times.log] a]
        puts $fh [format "%-22s %9.2f %s" $kind $secs $status]
        close $fh
    }
}

# Run an external program under its bound; its stdout and stderr go to
# LOG.  A non-zero exit, a signal, a missing program or a run past its
# bound raises an error naming the program and the log.
# Options: -dir DIR (working folder), -env {NAME VALUE ...},
# -ok {codes} (exit codes taken as success, default {0}; "any" returns
# every exit status), -stdout FILE (stdout to FILE, only stderr to LOG).
proc eslice::run {log args} {
    set dir [pwd]
    set extra {}
    set okcodes {0}
    set stdout ""
    while {[string match -* [lindex $args 0]]} {
        switch -- [lindex $args 0] {
            -dir {set dir [lindex $args 1]}
            -env {set extra [lindex $args 1]}
            -ok  {set okcodes [lindex $args 1]}
            -stdout {set stdout [lindex $args 1]}
            default {error "eslice::run: unknown option [lindex $args 0]"}
        }
        set args [lrange $args 2 end]
    }
    set kind [eslice::runkind $args]
    set name [file tail [lindex $args 0]]
    if {[auto_execok [lindex $args 0]] eq ""} {
        error "eslice: $name could not run: no such program (log $log)"
    }
    file mkdir [file dirname $log]
    # Only the names given are set and then restored: unsetting the whole
    # ::env array would cut it off from the process environment.
    set saved {}
    foreach {k v} $extra {
        if {[info exists ::env($k)]} {dict set saved $k [list 1 $::env($k)]} else {dict set saved $k [list 0 {}]}
        set ::env($k) $v
    }
    set here [pwd]
    set t0 [eslice::clock_ms]
    set code [catch {
        cd $dir
        if {$stdout eq ""} {
            exec {*}[eslice::bounded $args] >& $log
        } else {
            exec {*}[eslice::bounded $args] > $stdout 2> $log
        }
    } msg opts]
    set secs [expr {([eslice::clock_ms] - $t0) / 1000.0}]
    cd $here
    dict for {k sv} $saved {
        lassign $sv had old
        if {$had} {set ::env($k) $old} else {unset -nocomplain ::env($k)}
    }
    set status [eslice::exit_status $code $opts]
    if {$status eq ""} {
        eslice::note_time $kind $secs killed
        if {$secs >= [eslice::bound $kind] - 0.5} {
            error "eslice: $kind timed out after [eslice::bound $kind] s (log $log)"
        }
        error "eslice: $name could not run: $msg (log $log)"
    }
    eslice::note_time $kind $secs $status
    if {[eslice::timed_out $kind $status $secs]} {
        error "eslice: $kind timed out after [eslice::bound $kind] s (log $log)"
    }
    if {$okcodes ne "any" && $status ni $okcodes} {
        error "eslice: $name exited $status (log $log)"
    }
    return $status
}

# Run ngspice in batch on DIR/DECK (one thread: the kit's .spiceinit
# copied beside the deck with num_threads=1; PDK given to the process, as
# the kit's .spiceinit reads it).  Returns the text of DIR/TAG.log; a
# failed run, or a log line that reports an error, is an error naming WHAT.
proc eslice::ngspice {what dir deck tag} {
    set init [eslice::kitfile libs.tech ngspice .spiceinit]
    eslice::spit [file join $dir .spiceinit] "[eslice::slurp $init]\nset num_threads=1\n"
    set log [file join $dir $tag.log]
    eslice::run $log -dir $dir -env {PDK ihp-sg13g2} [eslice::tool ngspice] -b $deck
    set text [eslice::slurp $log]
    foreach l [split $text \n] {
        if {[regexp -nocase {error|warning|failed|abort|fatal|singular|timestep too small|could not|cannot|can't|not found|no such|unknown|undefined} $l]} {
            error "$what: ngspice reported: [string trim $l] (log $log)"
        }
    }
    return $text
}

# The values of ngspice measures NAMES ("name = value" lines) in TEXT, as a
# dict; a missing or non-numeric one, or one that appears more than once,
# is an error naming WHAT.  TEXT may be a part of a log; a whole log of a
# deck with a transient is read line by line by eslice::ngspice_log.
proc eslice::measures {what text names} {
    set vals {}
    foreach name $names {
        set hits [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
        if {[llength $hits] > 2} {error "$what: measure $name appears [expr {[llength $hits] / 2}] times"}
        set v [lindex $hits 1]
        if {[llength $hits] == 0 || ![string is double -strict $v]} {
            error "$what: no measure $name"
        }
        dict set vals $name $v
    }
    return $vals
}

# Read the log of an ngspice batch run of a deck with a transient and
# .meas lines (checks 7.3 and 7.6): every line must be one ngspice prints
# on a clean run of such a deck
# (banner notes, the circuit title, the analysis and solver lines, the
# initial solution table, progress, the measure lines, the run statistics).
# Any other line (a warning, a note not known here, a garbled or cut line)
# is an error naming its number.  Each of NAMES must have exactly one
# measure line with a number, and no other measure may appear.  Returns a
# dict name -> value.  WHAT names the run in errors.
proc eslice::ngspice_log {what text names} {
    set known {
        {^Note: No compatibility mode selected!$}
        {^Circuit: \*.*$}
        {^Doing analysis at TEMP = -?[0-9.]+ and TNOM = -?[0-9.]+$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Initial Transient Solution$}
        {^-+$}
        {^No\. of Data Rows : [1-9][0-9]*$}
        {^\s*Measurements for Transient Analysis$}
        {^Total analysis time \(seconds\) = [0-9.]+$}
        {^Total elapsed time \(seconds\) = [0-9.]+\s*$}
        {^Total DRAM available = [0-9.]+ [KMG]B\.$}
        {^DRAM currently available = [0-9.]+ [KMG]B\.$}
        {^Maximum ngspice program size = +[0-9.]+ [KMG]B\.$}
        {^Current ngspice program size = +[0-9.]+ [KMG]B\.$}
        {^Shared ngspice pages = +[0-9.]+ [KMG]B\.$}
        {^Text \(code\) pages = +[0-9.]+ [KMG]B\.$}
        {^Stack = [0-9]+ bytes\.$}
        {^Library pages = +[0-9.]+ [KMG]B\.$}
    }
    set vals [dict create]
    set table 0
    set rows 0
    set n 0
    foreach l [split $text \n] {
        incr n
        set l [string trimright $l]
        if {$l eq ""} {set table 0; continue}
        # Progress: "Reference value : <time>" pieces joined by carriage returns.
        if {[string first "Reference value" $l] >= 0} {
            foreach piece [split $l \r] {
                if {[string trim $piece] ne ""
                        && ![regexp {^\s*Reference value :\s+\S+$} $piece]} {
                    error "$what: unparsed line $n of the ngspice log: [string trim $piece]"
                }
            }
            continue
        }
        if {[regexp {^Node\s+Voltage$} $l]} {set table 1; continue}
        if {$table} {
            if {[regexp {^----\s+-------$} $l]} continue
            if {[regexp {^(\S+)\s+(\S+)$} $l -> node v] && [string is double -strict $v]} continue
            error "$what: unparsed line $n in the initial solution of the ngspice log: $l"
        }
        # A measure: "name = value", a TRIG/TARG measure followed by its
        # two times.
        if {[regexp {^(\S+)\s+=\s+(\S+)(?:\s+targ=\s+\S+\s+trig=\s+\S+)?$} $l -> name v]
                && ![regexp {^(Total|Stack)$} $name]} {
            if {$name ni $names} {error "$what: ngspice log line $n measures '$name', not one of the deck's"}
            if {[dict exists $vals $name]} {error "$what: measure $name twice in the ngspice log (line $n)"}
            if {![string is double -strict $v]} {error "$what: measure $name is '$v', not a number (line $n)"}
            dict set vals $name $v
            continue
        }
        set ok 0
        foreach re $known {
            if {[regexp $re $l]} {set ok 1; break}
        }
        if {!$ok} {error "$what: unparsed line $n of the ngspice log: $l"}
        if {[regexp {^No\. of Data Rows : (\d+)$} $l -> k]} {set rows $k}
    }
    if {$rows == 0} {error "$what: the ngspice log gives no count of data rows (the transient did not run)"}
    foreach name $names {
        if {![dict exists $vals $name]} {error "$what: no measure $name in the ngspice log (a missing sample)"}
    }
    return $vals
}

# Read a whole text file; a missing file is an error.
proc eslice::slurp {f} {
    if {![file readable $f]} {error "eslice: cannot read $f"}
    set fh [open $f r]
    set t [read $fh]
    close $fh
    return $t
}

proc eslice::spit {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
}

# ---------------------------------------------------------------------------
# Folders and atomic outputs
# ---------------------------------------------------------------------------

proc eslice::builddir {cell args} {
    variable root
    set d [file join $root build $cell {*}$args]
    file mkdir $d
    return $d
}

# Outputs are written under a temporary name and renamed into place only
# when all of them are complete (eslice specification, section 2).
# staging returns a fresh folder; publish moves each file of it to DEST.
proc eslice::staging {cell} {
    variable root
    set d [file join $root build .staging ${cell}.[pid].[clock_ms]]
    file delete -force $d
    file mkdir $d
    return $d
}

proc eslice::publish {stage dest} {
    file mkdir $dest
    foreach f [glob -nocomplain -directory $stage *] {
        set target [file join $dest [file tail $f]]
        file delete -force $target
        file rename $f $target
    }
    file delete -force $stage
}

proc eslice::clock_ms {} {
    # Magic renames Tcl's clock command to orig_clock.
    if {[info commands ::orig_clock] ne ""} {return [::orig_clock milliseconds]}
    return [::clock milliseconds]
}

# Load the built layout of CELL (build/CELL/CELL.mag) into Magic as the
# edit cell, replacing any cell of that name already in memory (a cell just
# drawn in this session was saved from a staging folder).  A cell in
# memory that uses CELL (a tile of this session) is dropped first, as
# Magic keeps a used cell: what is loaded is the file.
proc eslice::load_built {cell} {
    set path [file join $eslice::root build $cell $cell]
    if {![file exists $path.mag]} {error "eslice: no layout $path.mag; build $cell first"}
    eslice::forget_users $cell
    load eslice_scratch -silent
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        cellname delete $cell
    }
    load $path -silent
    if {[cellname list self] ne $cell} {
        error "eslice: loading $path.mag gave cell '[cellname list self]'"
    }
    select top cell
    return $cell
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

# A number given to an option: a finite decimal number, written with
# digits (no leading zero: Tcl reads 010 as octal 8), an optional sign,
# point and exponent.  Tcl's own number reading also takes NaN, Inf, hex,
# binary and octal forms, padding and values that overflow to infinity;
# none of those is a width or a count.
proc eslice::is_decimal {v} {
    if {![regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $v]} {
        return 0
    }
    return [expr {![string match -nocase *inf* [expr {double($v)}]]}]
}

# Parse "-name value" pairs against a dict of defaults.  Unknown options,
# a missing value and non-numbers (for numeric defaults) are errors that
# name the option, the value and the limit.
proc eslice::options {what defaults argl} {
    if {[llength $argl] % 2} {
        error "eslice $what: option [lindex $argl end] has no value"
    }
    set opts $defaults
    foreach {k v} $argl {
        set name [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $defaults $name]} {
            set known [join [lmap n [dict keys $defaults] {string cat - $n}] ", "]
            error "eslice $what: unknown option '$k' (value '$v'); known options: $known"
        }
        if {[string is double -strict [dict get $defaults $name]]} {
            if {![string is double -strict $v]} {
                error "eslice $what: option -$name value '$v' is not a number"
            }
            if {![eslice::is_decimal $v]} {
                error "eslice $what: option -$name value '$v' is not a finite decimal number (digits without a leading zero, with an optional sign, point and exponent)"
            }
        }
        dict set opts $name $v
    }
    return $opts
}

# ---------------------------------------------------------------------------
# Verdicts
# ---------------------------------------------------------------------------

# One check result: a dict with id, name, cell, verdict (PASS or FAIL) and
# figure (the measured number or the reason).
proc eslice::result {id name cell pass figure} {
    return [dict create id $id name $name cell $cell \
                verdict [expr {$pass ? "PASS" : "FAIL"}] figure $figure]
}

proc eslice::line {r} {
    return [format "%-5s %-9s %-18s %s  %s" [dict get $r id] [dict get $r name] \
                [dict get $r cell] [dict get $r verdict] [dict get $r figure]]
}

# Register a check for a kind of cell (leaf, tile, block).
proc eslice::register_check {kinds id name procname} {
    variable checklist
    foreach k $kinds {lappend checklist($k) [list $id $name $procname]}
}

# Sources: the numbers and primitives, the public commands, then every
# slice, view writer and check (each registers itself), then the tile and
# the block builders.
foreach f {pitch.tcl draw.tcl commands.tcl} {
    source [file join $eslice::pkgdir $f]
}
foreach sub {slices views checks} {
    foreach f [lsort [glob -nocomplain -directory [file join $eslice::pkgdir $sub] *.tcl]] {
        source $f
    }
}
foreach f [lsort [glob -nocomplain -directory $eslice::pkgdir *.tcl]] {
    if {[file tail $f] in {eslice.tcl pkgIndex.tcl pitch.tcl draw.tcl commands.tcl}} continue
    source $f
}

package provide eslice 0.1
