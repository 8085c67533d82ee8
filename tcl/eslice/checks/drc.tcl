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

# The GDS and a fresh run folder, as full paths: a missing GDS is an
# error (WHAT names the check), and a report left in RUNDIR by an earlier
# run is never read.
proc eslice::drc::fresh {gds rundir what} {
    if {![file isfile $gds]} {error "$what: no GDS $gds"}
    set rundir [file normalize $rundir]
    file delete -force $rundir
    file mkdir $rundir
    return [list [file normalize $gds] $rundir]
}

# Start the kit DRC on GDS/TOP in a fresh RUNDIR; returns the channel of the
# running process (its output goes to RUNDIR/run_drc.out).
proc eslice::drc::start {gds top rundir} {
    lassign [eslice::drc::fresh $gds $rundir drc] gds rundir
    set log [file join $rundir run_drc.out]
    set cmd [list [eslice::python] [eslice::drc::runner] \
                 --path=$gds --topcell=$top --run_dir=$rundir \
                 --no_density --mp=1 --density_thr=1]
    return [open |[concat [eslice::bounded $cmd] [list >& $log]] w]
}

# The text of run_drc.py's log LOG; a traceback, a deck that raised an
# exception or a report that could not be merged is an error (WHAT names
# the check).
proc eslice::drc::runlog {log what} {
    set out [eslice::slurp $log]
    foreach bad {"Error parsing" "generated an exception" "Traceback"} {
        if {[string first $bad $out] >= 0} {
            error "$what: run_drc.py reported '$bad' (log $log)"
        }
    }
    return $out
}

# Judge a finished run in RUNDIR: its logs and its merged report.
proc eslice::drc::collect {gds top rundir} {
    set gds [file normalize $gds]
    set rundir [file normalize $rundir]
    set log [file join $rundir run_drc.out]
    set stem [file rootname [file tail $gds]]
    set out [eslice::drc::runlog $log drc]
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
# item without a category or of a category the report does not declare, an
# item or items tag in another form than KLayout writes, a report of
# another top cell, or a report that lacks a category of NEED (by default
# one of each deck of 7.1: M1.b of the main deck, M1.d of the extra rules)
# raises an error.
proc eslice::drc::parse {lyrdb top {need {M1.b M1.d}}} {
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
    if {[llength $need] == 0} {error "drc: no category named that $lyrdb must declare"}
    foreach cat $need {
        if {$cat ni $names} {
            error "drc: $lyrdb lacks category $cat (a deck did not run)"
        }
    }
    # The items section: <items/> (none) or <items> ... </items>, once, and
    # no other tag that begins with "<items" (one KLayout never writes
    # would hide its items from the count).
    if {[regexp -all {<items[\s/>]} $body] != 1} {
        error "drc: $lyrdb has no single items section"
    }
    if {[regexp -all {<items\s*/>} $body] == 1} {
        set items ""
    } elseif {[regexp -all {<items>} $body] == 1 && [regexp -all {</items>} $body] == 1
              && [regexp {<items>(.*)</items>} $body -> items]} {
    } else {
        error "drc: $lyrdb has no single items section"
    }
    set opens [regexp -all {<item>} $items]
    set closes [regexp -all {</item>} $items]
    # Every tag that begins with "<item" must be a plain <item>: an item
    # written <item ...> or <item/> would not be counted.
    set anyopen [regexp -all {<item[\s/>]} $items]
    if {$anyopen != $opens} {
        error "drc: $lyrdb has [expr {$anyopen - $opens}] item tag(s) not in KLayout's form <item>"
    }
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
        if {$cat ni $names} {
            error "drc: $lyrdb has an item of category '$cat', which it does not declare"
        }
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

# ---------------------------------------------------------------------------
# The kit's antenna rules (check 7.11 on the block's merged GDS)
# ---------------------------------------------------------------------------
#
#   eslice::drc::antenna GDS TOPCELL RUNDIR
#       -> dict: errors N, rules {{rule count} ...}, lyrdb FILE, seconds S
#
# The deck is the one run_drc.py adds with --antenna
# (rule_decks/antenna.drc, rule values from the kit's JSON rule files); it
# runs alone here (--antenna_only: the same deck, same switches, without
# the main and extra-rules decks, which block-drc runs), in one process
# (--mp=1) with one thread (--density_thr=1, which run_drc.py passes to the
# deck as its thread count).  Its report is <gds>_<top>_antenna.lyrdb.
#
# The deck prints no completion line of its own, so a run counts only when
#   - run_drc.py's log says "Completed running Antenna checks." (it is
#     written after KLayout exited 0) and shows no traceback;
#   - the deck's log reaches its last rule (Ant.i) and read Activ and
#     GatPoly polygons (a layout without a gate has nothing to check);
#   - the report reads as 7.1's (eslice::drc::parse) with every category
#     of the deck declared (each rule's output writes its category, with or
#     without items);
#   - run_drc.py's exit status and its summary agree with the report:
#     status 0 with "Check Passed" and no item, or status 1 with "Violated
#     rules are : {...}" naming exactly the categories that hold items.
namespace eval eslice::drc {
    # The categories of rule_decks/antenna.drc: Ant.a, Ant.c; Ant.b and
    # Ant.e at each metal (cumulative); Ant.d and Ant.f at each via
    # (cumulative); Ant.g, Ant.h, Ant.i.
    variable antenna_rules [concat {Ant.a Ant.c} \
        [lmap m {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {list Ant.b_$m Ant.e_$m}] \
        [lmap v {Via1 Via2 Via3 Via4 TopVia1 TopVia2} {list Ant.d_$v Ant.f_$v}] \
        {Ant.g Ant.h Ant.i}]
    set antenna_rules [concat {*}$antenna_rules]
}

proc eslice::drc::antenna {gds top rundir} {
    lassign [eslice::drc::fresh $gds $rundir antenna] gds rundir
    set log [file join $rundir run_drc.out]
    set t0 [eslice::clock_ms]
    # run_drc.py exits 1 on violations (and on a crash): its status is
    # judged against the reports below.
    set status [eslice::run $log -dir $rundir -ok {0 1} [eslice::python] [eslice::drc::runner] \
                    --path=$gds --topcell=$top --run_dir=$rundir \
                    --antenna_only --mp=1 --density_thr=1]
    set r [eslice::drc::antenna_collect $gds $top $rundir $status]
    dict set r seconds [expr {([eslice::clock_ms] - $t0) / 1000.0}]
    return $r
}

# Judge a finished antenna run in RUNDIR that exited STATUS.
proc eslice::drc::antenna_collect {gds top rundir status} {
    variable antenna_rules
    set log [file join $rundir run_drc.out]
    set stem [file rootname [file tail $gds]]
    set out [eslice::drc::runlog $log antenna]
    if {[string first "Completed running Antenna checks." $out] < 0} {
        error "antenna: the antenna deck did not complete (log $log)"
    }
    set dlog [file join $rundir ${stem}_${top}_antenna.log]
    if {![file isfile $dlog]} {error "antenna: no deck log $dlog"}
    set dtext [eslice::slurp $dlog]
    if {[string first "Executing rule Ant.i" $dtext] < 0} {
        error "antenna: the deck did not reach its last rule, Ant.i ($dlog)"
    }
    foreach layer {activ_drw gatpoly_drw} {
        if {![regexp -line "\\m$layer has (\\d+) polygons\$" $dtext -> n]} {
            error "antenna: the deck log gives no polygon count of $layer ($dlog)"
        }
        if {$n == 0} {error "antenna: the deck read no $layer polygons from $gds (cell $top): no gate to check"}
    }
    set r [eslice::drc::parse [file join $rundir ${stem}_${top}_antenna.lyrdb] $top $antenna_rules]
    # run_drc.py's own summary, against the report.
    set viol [regexp -all -inline -line {Violated rules are : \{(.*)\}\s*$} $out]
    set passed [regexp -all {KLayout DRC Check Passed} $out]
    set have [lsort [lmap x [dict get $r rules] {lindex $x 0}]]
    if {$status == 0} {
        if {$passed != 1 || [llength $viol] || [dict get $r errors] != 0} {
            error "antenna: run_drc.py exited 0, its summary and the report ([dict get $r errors] items) disagree (log $log)"
        }
    } else {
        if {$passed || [llength $viol] != 2} {
            error "antenna: run_drc.py exited $status without one list of violated rules (log $log)"
        }
        set named [lsort [regexp -all -inline {[^\s',]+} [lindex $viol 1]]]
        if {[llength $have] == 0 || $named ne $have} {
            error "antenna: run_drc.py names violated rules {$named}, the report holds items of {$have} (log $log)"
        }
    }
    return $r
}

# The verdict line of one DRC run: zero errors passes.  The figure names
# the total and the worst rules (most items first, at most four).
proc eslice::drc::verdict {cell label r} {
    return [eslice::result 7.1 drc $label [expr {[dict get $r errors] == 0}] [eslice::drc::figure $r]]
}

# The figure of a run's result R: "N errors", then SCOPE when given, the
# worst rules (most items first, at most four) and the run time.
proc eslice::drc::figure {r {scope ""}} {
    set n [dict get $r errors]
    set fig "$n errors"
    if {$scope ne ""} {append fig " $scope"}
    if {$n > 0} {
        set worst [lmap x [lrange [dict get $r rules] 0 3] {join $x " "}]
        append fig " ([join $worst {, }])"
    }
    if {[dict exists $r seconds]} {
        append fig [format " in %.0f s" [dict get $r seconds]]
    }
    return $fig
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
