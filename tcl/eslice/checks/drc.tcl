# Check 7.1: kit DRC (eslice specification, section 7).
#
# The kit's run_drc.py ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc) runs
# with --no_density and the extra rules on (never --disable_extra_rules),
# one process (--mp=1) and one thread (--density_thr=1, which run_drc.py
# passes as the thread count to every deck).  With --mp=1 it runs the main
# deck (ihp-sg13g2.drc, table "main") and then the extra-rules deck
# (sg13g2_maximal.drc), and merges their two .lyrdb files into
# <gds>_<top>_full.lyrdb.
#
# The verdict comes from that merged .lyrdb alone: every item of every
# category is counted.  run_drc.py's exit code is not trusted (it exits 1 on
# violations and also on a crash), so a run counts only when
#   - each deck's own log has its completion line, and the main deck read
#     at least one polygon (an empty layout is not a clean one),
#   - run_drc.py's log shows the extra-rules deck completed and no report
#     was skipped in the merge,
#   - the merged .lyrdb is whole XML (not empty, not truncated), names the
#     checked top cell, and lists a category of each deck (M1.b from the
#     main deck, M1.d from the extra rules).
# Anything else raises an error, which the check turns into FAIL.
#
#   eslice::drc::run GDS TOPCELL RUNDIR
#       -> dict: errors N, rules {{rule count} ...} (most items first),
#          lyrdb FILE, seconds S.  Raises an error when the run cannot be
#          judged.  Any cell kind may use it (leaf, tile, the block).
#   eslice::drc::run_many {{GDS TOPCELL RUNDIR} ...}
#       -> one {0 dict} or {1 error} per job; two runs at a time.
#
# For a leaf, 7.1 also runs on a 2x2 abutment array of the slice (mirrored
# in x and in y so that it abuts itself on all four sides), built by
# scripts/abut_array.py from the slice's GDS and its prBoundary; the slice
# and its array are checked side by side.  The array is hierarchical, so the
# deck reports an error inside the slice once, in the slice's cell, and an
# error between abutted slices in the array's top cell.

namespace eval eslice::drc {}
namespace eval eslice::checks {}

# The kit's DRC runner, which must exist.
proc eslice::drc::runner {} {
    return [eslice::kitfile libs.tech klayout tech drc run_drc.py]
}

proc eslice::drc::run {gds top rundir} {
    lassign [lindex [eslice::drc::run_many [list [list $gds $top $rundir]]] 0] code value
    if {$code} {error $value}
    return $value
}

# Run several GDS through the kit DRC, at most two at a time (each run is
# one process with one thread); JOBS is a list of {gds top rundir}.
# Returns one {code value} per job: {0 result-dict} or {1 error-message}.
proc eslice::drc::run_many {jobs} {
    set results {}
    for {set i 0} {$i < [llength $jobs]} {incr i 2} {
        set batch [lrange $jobs $i [expr {$i + 1}]]
        set started {}
        foreach job $batch {
            lassign $job gds top rundir
            set t0 [eslice::clock_ms]
            if {[catch {eslice::drc::start $gds $top $rundir} fh]} {
                lappend started [list 1 $fh {} $t0]
            } else {
                lappend started [list 0 $fh $job $t0]
            }
        }
        foreach s $started {
            lassign $s failed fh job t0
            if {$failed} {
                lappend results [list 1 $fh]
                continue
            }
            lassign $job gds top rundir
            # close waits for the run to end; its exit status is not
            # trusted (run_drc.py exits 1 on violations and on a crash):
            # the reports decide.
            set code [catch {close $fh} msg opts]
            set seconds [expr {([eslice::clock_ms] - $t0) / 1000.0}]
            set status [eslice::exit_status $code $opts]
            eslice::note_time run_drc.py $seconds [expr {$status eq "" ? "killed" : $status}]
            if {[eslice::timed_out run_drc.py [expr {$status eq "" ? 137 : $status}] $seconds]} {
                lappend results [list 1 "drc: eslice: run_drc.py timed out after [eslice::bound run_drc.py] s (log [file join $rundir run_drc.out])"]
                continue
            }
            if {$status eq ""} {
                lappend results [list 1 "drc: run_drc.py could not run: $msg"]
                continue
            }
            if {[catch {eslice::drc::collect $gds $top $rundir} r]} {
                lappend results [list 1 $r]
            } else {
                dict set r seconds $seconds
                lappend results [list 0 $r]
            }
        }
    }
    return $results
}

# Start the kit DRC on GDS/TOP in a fresh RUNDIR; returns the channel of the
# running process (its output goes to RUNDIR/run_drc.out).
proc eslice::drc::start {gds top rundir} {
    if {![file isfile $gds]} {error "drc: no GDS $gds"}
    set gds [file normalize $gds]
    set rundir [file normalize $rundir]
    # A fresh folder: a report left by an earlier run is never read.
    file delete -force $rundir
    file mkdir $rundir
    set log [file join $rundir run_drc.out]
    set cmd [list [eslice::python] [eslice::drc::runner] \
                 --path=$gds --topcell=$top --run_dir=$rundir \
                 --no_density --mp=1 --density_thr=1]
    return [open |[concat [eslice::bounded $cmd] [list >& $log]] w]
}

# Judge a finished run in RUNDIR: its logs and its merged report.
proc eslice::drc::collect {gds top rundir} {
    set gds [file normalize $gds]
    set rundir [file normalize $rundir]
    set log [file join $rundir run_drc.out]
    set stem [file rootname [file tail $gds]]
    set out [eslice::slurp $log]
    foreach bad {"Error parsing" "generated an exception" "Traceback"} {
        if {[string first $bad $out] >= 0} {
            error "drc: run_drc.py reported '$bad' (log $log)"
        }
    }
    if {[string first "Completed running Sg13g2_maximal checks" $out] < 0} {
        error "drc: the extra-rules deck did not complete (log $log)"
    }
    foreach {deck done} [list main "KLayout DRC run for tables 'main' completed" \
                             sg13g2_maximal "KLayout DRC run for maximum ruleSet completed"] {
        set dlog [file join $rundir ${stem}_${top}_${deck}.log]
        if {![file exists $dlog] || [string first $done [eslice::slurp $dlog]] < 0} {
            error "drc: deck $deck did not complete (no '$done' in $dlog)"
        }
    }
    # The main deck lists the polygons it read per layer.
    set mlog [eslice::slurp [file join $rundir ${stem}_${top}_main.log]]
    set polygons 0
    foreach {- n} [regexp -all -inline {\S+ has (\d+) polygons} $mlog] {incr polygons $n}
    if {$polygons == 0} {
        error "drc: the deck read no polygons from $gds (cell $top)"
    }
    return [eslice::drc::parse [file join $rundir ${stem}_${top}_full.lyrdb] $top]
}

# Read a KLayout report database (.lyrdb) and count its items.  Returns a
# dict: errors N, rules {{rule count} ...} sorted by count (most first, then
# by name), lyrdb FILE.  A missing, empty, truncated or unparsable file, an
# item without a category, a report of another top cell, or a report that
# lacks a category of either deck raises an error.
proc eslice::drc::parse {lyrdb top} {
    if {![file isfile $lyrdb]} {error "drc: no report $lyrdb"}
    set text [string trim [eslice::slurp $lyrdb]]
    if {$text eq ""} {error "drc: empty report $lyrdb"}
    if {![string match {<\?xml*} $text]} {error "drc: $lyrdb is not XML"}
    if {![regexp {<report-database>(.*)</report-database>$} $text -> body]} {
        error "drc: $lyrdb is truncated or not a KLayout report (no closing </report-database>)"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $body -> rtop]} {
        error "drc: $lyrdb names no top cell"
    }
    if {[string trim $rtop] ne $top} {
        error "drc: $lyrdb reports top cell '[string trim $rtop]', not '$top'"
    }
    # Every category the decks declared; one of each deck must be there.
    set cats [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $body]
    set names {}
    foreach {- n} $cats {lappend names [string trim $n]}
    foreach need {M1.b M1.d} {
        if {$need ni $names} {
            error "drc: $lyrdb lacks category $need (a deck did not run)"
        }
    }
    # The items section: <items/> (none) or <items> ... </items>, once.
    if {[regexp -all {<items\s*/>} $body] == 1 && [regexp -all {<items>} $body] == 0} {
        set items ""
    } elseif {[regexp -all {<items>} $body] == 1 && [regexp {<items>(.*)</items>} $body -> items]} {
    } else {
        error "drc: $lyrdb has no single items section"
    }
    set opens [regexp -all {<item>} $items]
    set closes [regexp -all {</item>} $items]
    if {$opens != $closes} {
        error "drc: $lyrdb has unbalanced item tags ($opens open, $closes closed)"
    }
    set count [dict create]
    set total 0
    set pos 0
    for {set k 0} {$k < $opens} {incr k} {
        set a [string first <item> $items $pos]
        set b [string first </item> $items $a]
        set next [string first <item> $items [expr {$a + 6}]]
        if {$a < 0 || $b < 0 || ($next >= 0 && $next < $b)} {
            error "drc: $lyrdb has unbalanced item tags"
        }
        set item [string range $items [expr {$a + 6}] [expr {$b - 1}]]
        set pos [expr {$b + 7}]
        if {![regexp {<category>([^<]*)</category>} $item -> cat]} {
            error "drc: $lyrdb has an item without a category"
        }
        set cat [string trim [string map {' "" &apos; ""} $cat]]
        if {$cat eq ""} {error "drc: $lyrdb has an item with an empty category"}
        set mult 1
        if {[regexp {<multiplicity>\s*([^<]*?)\s*</multiplicity>} $item -> m]} {
            if {![string is integer -strict $m] || $m < 0} {
                error "drc: $lyrdb has an item with multiplicity '$m'"
            }
            set mult [expr {max($m, 1)}]
        }
        dict incr count $cat $mult
        incr total $mult
    }
    set rules {}
    dict for {k v} $count {lappend rules [list $k $v]}
    set rules [lsort -index 0 -dictionary $rules]
    # lsort is a stable merge sort: equal counts keep the name order.
    set rules [lsort -index 1 -integer -decreasing $rules]
    return [dict create errors $total rules $rules lyrdb $lyrdb]
}

# The verdict line of one DRC run: zero errors passes.  The figure names
# the total and the worst rules (most items first, at most four).
proc eslice::drc::verdict {cell label r} {
    set n [dict get $r errors]
    set fig "$n errors"
    if {$n > 0} {
        set worst [lmap x [lrange [dict get $r rules] 0 3] {join $x " "}]
        append fig " ([join $worst {, }])"
    }
    if {[dict exists $r seconds]} {
        append fig [format " in %.0f s" [dict get $r seconds]]
    }
    return [eslice::result 7.1 drc $label [expr {$n == 0}] $fig]
}

# One GDS through run and result; an error becomes a FAIL line of its own
# so that the other GDS of the check is still judged.
proc eslice::drc::judge {cell label gds top rundir} {
    if {[catch {eslice::drc::run $gds $top $rundir} r]} {
        return [eslice::result 7.1 drc $label 0 "cannot run: [lindex [split $r \n] 0]"]
    }
    return [eslice::drc::verdict $cell $label $r]
}

# The abutment array of a slice: build/<cell>/check/drc/<cell>_abut2x2.gds,
# top cell <cell>_abut2x2.
proc eslice::drc::abut {cell gds dir} {
    set script [file join $eslice::root scripts abut_array.py]
    set out [file join $dir ${cell}_abut2x2.gds]
    file delete -force $out
    set log [file join $dir abut_array.log]
    if {[catch {eslice::run $log [eslice::python] $script $gds $cell $out} err]} {
        set why [string trim [lindex [split [string trim [eslice::slurp $log]] \n] end]]
        error "drc: no abutment array of $cell: $why"
    }
    if {![file isfile $out]} {error "drc: abut_array.py wrote no $out"}
    return $out
}

proc eslice::checks::drc {cell desc} {
    set kind [dict get $desc kind]
    set dir [eslice::builddir $cell check drc]
    set gds [file join [eslice::builddir $cell] $cell.gds]
    set labels [list $cell]
    set jobs [list [list $gds $cell [file join $dir cell]]]
    set results {}
    if {$kind eq "leaf"} {
        if {[catch {eslice::drc::abut $cell $gds $dir} agds]} {
            set arrayfail [eslice::result 7.1 drc $cell:2x2 0 \
                               "cannot run: [lindex [split $agds \n] 0]"]
        } else {
            lappend labels $cell:2x2
            lappend jobs [list $agds ${cell}_abut2x2 [file join $dir array]]
        }
    }
    # The slice and its array run side by side (two processes).
    foreach label $labels r [eslice::drc::run_many $jobs] {
        lassign $r code value
        if {$code} {
            lappend results [eslice::result 7.1 drc $label 0 \
                                 "cannot run: [lindex [split $value \n] 0]"]
        } else {
            lappend results [eslice::drc::verdict $cell $label $value]
        }
    }
    if {[info exists arrayfail]} {lappend results $arrayfail}
    return $results
}

eslice::register_check {leaf tile} 7.1 drc eslice::checks::drc
