# Shared helpers for the tests: copies of the product that a planted fault
# (a patch under tests/cases/faults/) is applied to, and a Magic run of a
# script in such a copy.  The product itself never carries a fault switch.
namespace eval ::etest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable magicrc
}

proc ::etest::magicrc {} {
    return [eslice::kitfile libs.tech magic ihp-sg13g2.magicrc]
}

# A fresh copy of the product sources (not build/) in a new folder.
proc ::etest::copy {tag} {
    variable root
    set dst [file join $root build tests copies $tag]
    file delete -force $dst
    file mkdir $dst
    foreach item [glob -nocomplain -directory $root -tails *] {
        if {$item in {build .git}} continue
        file copy [file join $root $item] $dst
    }
    foreach hidden {.ci} {
        if {[file exists [file join $root $hidden]]} {file copy [file join $root $hidden] $dst}
    }
    return $dst
}

# Apply a patch (path relative to tests/cases/faults or absolute) to DIR.
# A patch that does not apply cleanly is an error, never a silent pass.
proc ::etest::patch {dir patchfile} {
    variable root
    if {[file pathtype $patchfile] ne "absolute"} {
        set patchfile [file join $root tests cases faults $patchfile]
    }
    if {![file readable $patchfile]} {error "etest::patch: no patch $patchfile"}
    set log [file join $dir patch.out]
    eslice::run $log -dir $dir patch -p1 --forward --batch -i $patchfile
    return $dir
}

# Run BODY (Tcl) in a new Magic process on the package of DIR.  Returns a
# dict: code (exit status), out (all output).  BODY runs inside catch; an
# error exits 1 after printing it.  In BODY, @DIR@ is the copy and @MAIN@
# the repository the tests run from.
proc ::etest::magic {dir body {tag run}} {
    set script [file join $dir ${tag}.tcl]
    variable root
    eslice::spit $script [string map [list @DIR@ $dir @MAIN@ $root] [string map [list @BODY@ $body] {
if {[catch {
    lappend auto_path [file join {@DIR@} tcl]
    package require eslice
    @BODY@
} err]} {
    puts "ESLICE-ERROR: $err"
    exit 1
}
exit 0
}]]
    set log [file join $dir ${tag}.out]
    # Under the bound of a Magic run (tcl/eslice/bounds.tab): a run past
    # it is an error naming magic.
    set status [eslice::run $log -ok any [eslice::tool magic] -dnull -noconsole \
                    -rcfile [::etest::magicrc] $script]
    return [dict create code $status out [eslice::slurp $log]]
}

# The verdict of check ID in Magic output OUT: PASS, FAIL or "" when absent.
proc ::etest::verdict {out id} {
    foreach l [split $out \n] {
        if {[regexp "^[string map {. \\.} $id]\\s+\\S+\\s+\\S+\\s+(PASS|FAIL)" $l -> v]} {return $v}
    }
    return ""
}

# The views of each cell of the default design.
namespace eval ::etest {
    variable design_views {
        dice_latch {ext cdl lef liberty verilog}
        reg1x2     {cdl ext lef liberty verilog}
    }
}

# The first view of CELL among VIEWS that is missing or stale, or "".
proc ::etest::stale_view {cell views} {
    foreach v $views {
        if {[catch {eslice::fresh $cell $v}]} {return $v}
    }
    return ""
}

# The default design, built in full once per test run in this process: the
# leaf dice_latch with every view, then the tile reg1x2 with every view.
# The Liberty views read the committed proof records (views/proofs, made by
# the proving run of `make`) instead of simulating the proving probes
# again: each build fails unless its figures are exactly those the records
# prove (eslice::views -proofs recorded; docs/characterization.md,
# section 6).
# Test files that check the real design call this first.  Later calls
# rebuild only what a test left missing or stale (a test that rebuilt a
# cell cleared its views).  A failure is an error in every test that
# needs it.
proc ::etest::build_design {} {
    variable built
    variable design_views
    if {[info exists built]} {
        if {$built ne "ok"} {error "the default design did not build: $built"}
        if {[catch {
            if {[::etest::stale_view dice_latch [dict get $design_views dice_latch]] ne ""} {
                eslice::views dice_latch -proofs recorded
            }
            set v [::etest::stale_view reg1x2 [dict get $design_views reg1x2]]
            if {$v eq "cdl"} {
                eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch
                eslice::views reg1x2 -proofs recorded
            } elseif {$v ne ""} {
                eslice::views reg1x2 -proofs recorded
            }
        } err]} {
            set built $err
            error "the default design did not build: $err"
        }
        return
    }
    if {[catch {
        eslice::leaf dice_latch -wn 0.30 -wp 0.45
        eslice::views dice_latch -proofs recorded
        eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch
        eslice::views reg1x2 -proofs recorded
    } err]} {
        set built $err
        error "the default design did not build: $err"
    }
    set built ok
}

# The OpenROAD block around reg1x2, built once per test run.
proc ::etest::build_block {} {
    variable block_built
    ::etest::build_design
    if {[info exists block_built]} {
        if {$block_built ne "ok"} {error "the block did not build: $block_built"}
        return
    }
    if {[catch {eslice::block::build reg1x2} err]} {
        set block_built $err
        error "the block did not build: $err"
    }
    set block_built ok
}

# ---------------------------------------------------------------------------
# The sign-off: every check of the specification's section 7 on every cell
# that ::etest::build_design and ::etest::build_block build (dice_latch with
# its abutment array, reg1x2, the block), each cell's whole `eslice::check`
# run once per test run, in this process, on the main build.  The first
# call for a cell builds what it needs and runs the check; later calls
# return the kept result, so that tests of one check read the sign-off's
# line instead of running the check again.  tests/25_signoff.test asserts
# every line; the other test files read theirs with ::etest::signoff_lines.
# ---------------------------------------------------------------------------

# The cells of the sign-off and the checks each must print, in the order
# of eslice::check: {id name} pairs.  A fixed list: a check registered for
# a kind but missing here, or a line of a check not listed, fails the
# sign-off tests.
namespace eval ::etest {
    variable signoff_cells {
        dice_latch {{7.1 drc} {7.2 lvs} {7.3 extsim} {7.4 libread} {7.5 libregen}
                    {7.6 resim} {7.7 lef} {7.8 specify} {7.9 xor} {7.10 spacing}}
        reg1x2     {{7.1 drc} {7.2 lvs} {7.3 extsim} {7.4 libread} {7.5 libregen}
                    {7.6 resim} {7.7 lef} {7.8 specify}}
        block      {{7.11 block-sdc} {7.11 block-drc} {7.11 block-antenna} {7.11 block-lvs}
                    {7.11 block-sta-typ} {7.11 block-sta-slow}}
    }
}

# The sign-off of CELL (dice_latch, reg1x2 or block): a dict with
#   code     1 when eslice::check raised an error (a check failed or
#            could not run), else 0
#   error    the error message, or ""
#   report   the verdict lines that eslice::check wrote
#            (build/CELL/check.rpt), as they were after this run
#   seconds  the time of the check run
# A build that fails is an error in every call.
proc ::etest::signoff {cell} {
    variable root
    variable signoff_cells
    variable signoff_done
    if {![dict exists $signoff_cells $cell]} {
        error "etest::signoff: no sign-off of '$cell'; cells: [dict keys $signoff_cells]"
    }
    if {[info exists signoff_done($cell)]} {return $signoff_done($cell)}
    if {$cell eq "block"} {::etest::build_block} else {::etest::build_design}
    set rpt [file join $root build $cell check.rpt]
    file delete -force $rpt
    set t0 [eslice::clock_ms]
    set code [catch {eslice::check $cell} msg]
    set secs [expr {([eslice::clock_ms] - $t0) / 1000.0}]
    set report [expr {[file exists $rpt] ? [eslice::slurp $rpt] : ""}]
    set signoff_done($cell) [dict create code $code error [expr {$code ? $msg : ""}] \
                                 report $report seconds $secs]
    puts "etest::signoff $cell: [format %.1f $secs] s"
    return $signoff_done($cell)
}

# The verdict lines of report TEXT: a list of {id name cell verdict
# figure}.  A line that does not read as a verdict line is returned as
# {"" "" "" "" LINE}, so that it is never dropped.
proc ::etest::report_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^(\d+\.\d+)\s+(\S+)\s+(\S+)\s+(PASS|FAIL)  (.*)$} $l -> id name c v fig]} {
            lappend out [list $id $name $c $v $fig]
        } else {
            lappend out [list "" "" "" "" $l]
        }
    }
    return $out
}

# The lines of check ID NAME in the sign-off of CELL: a list of
# {cell verdict figure} (the cell column: dice_latch:2x2 for the array).
proc ::etest::signoff_lines {cell id name} {
    set out {}
    foreach l [::etest::report_lines [dict get [::etest::signoff $cell] report]] {
        lassign $l i n c v fig
        if {$i eq $id && $n eq $name} {lappend out [list $c $v $fig]}
    }
    return $out
}

# The same lines as the report text that eslice::check would have written
# for this check alone (for tests that read a report).
proc ::etest::signoff_text {cell id name} {
    set out {}
    foreach l [split [dict get [::etest::signoff $cell] report] \n] {
        set r [lindex [::etest::report_lines $l] 0]
        if {[lindex $r 0] eq $id && [lindex $r 1] eq $name} {lappend out $l}
    }
    return [join $out \n]
}

# The verdicts of report TEXT against the expected checks CHECKS ({id
# name} pairs): for each, {id name {cell verdict ?figure?} ...}, the figure
# given only on a FAIL so that a failing test names its reason; then one
# entry {unlisted LINE} per line that is not of a listed check.
proc ::etest::verdicts {text checks} {
    set raw [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    set lines [::etest::report_lines $text]
    set out {}
    foreach c $checks {
        lassign $c id name
        set got {}
        foreach l $lines {
            lassign $l i n cl v fig
            if {$i eq $id && $n eq $name} {
                lappend got [expr {$v eq "PASS" ? [list $cl $v] : [list $cl $v $fig]}]
            }
        }
        lappend out [list $id $name {*}$got]
    }
    foreach l $lines r $raw {
        if {[list [lindex $l 0] [lindex $l 1]] ni $checks} {lappend out [list unlisted $r]}
    }
    return $out
}

# The one line of check ID NAME in the sign-off of CELL: {verdict figure};
# {NONE "N lines"} when the check printed no line or more than one.
proc ::etest::signoff_one {cell id name} {
    set l [::etest::signoff_lines $cell $id $name]
    if {[llength $l] != 1} {return [list NONE "[llength $l] lines"]}
    return [lrange [lindex $l 0] 1 2]
}

# Every file and folder under the repository (not .git) and beside it,
# with its size and modification time: a refused call must leave this
# unchanged.
proc ::etest::tree {} {
    variable root
    set out [exec {*}[eslice::bounded [list find $root -path [file join $root .git] -prune \
                 -o -printf {%p %s %T@\n}]]]
    append out \n [exec {*}[eslice::bounded [list find [file dirname $root] -mindepth 1 -maxdepth 1 \
                 -printf {%p\n}]]]
    return [lsort [split [string trim $out] \n]]
}

# Run SCRIPT in the caller; returns {code message changed}: the return
# code and result of SCRIPT, and every entry of ::etest::tree that it
# added, changed or removed (empty when it wrote nothing).
proc ::etest::refused {script} {
    set before [::etest::tree]
    set code [catch {uplevel 1 $script} msg]
    set after [::etest::tree]
    set changed {}
    foreach l $before {set b($l) 1}
    foreach l $after {set a($l) 1}
    foreach l $after {if {![info exists b($l)]} {lappend changed "+ $l"}}
    foreach l $before {if {![info exists a($l)]} {lappend changed "- $l"}}
    return [list $code $msg $changed]
}

# Run the Python script text SCRIPT (the kit Python, with klayout) with
# ARGS under its bound; returns its standard output, trimmed.
proc ::etest::python_out {tag script args} {
    set d [eslice::builddir tests python]
    set py [file join $d $tag.py]
    eslice::spit $py $script
    set out [file join $d $tag.out]
    eslice::run [file join $d $tag.log] -stdout $out [eslice::python] $py {*}$args
    return [string trim [eslice::slurp $out]]
}

# The view files of CELL as built in this repository: its layout (.mag,
# GDS), its description, each view's stamp and the files the stamp lists
# (paths relative to build/CELL).
proc ::etest::view_files {cell} {
    variable root
    set d [file join $root build $cell]
    set files [list $cell.mag $cell.gds cell.dict]
    foreach st [lsort [glob -nocomplain -directory $d -tails *.stamp]] {
        lappend files $st {*}[dict get [string trim [eslice::slurp [file join $d $st]]] files]
    }
    return $files
}

# Copy the view files of each of CELLS of the default design (built first
# when needed) into the copy DIR, stamps included: a check in the copy
# takes them as fresh as long as their sources are unchanged there.
proc ::etest::copy_views {dir cells} {
    variable root
    ::etest::build_design
    foreach cell $cells {
        foreach f [::etest::view_files $cell] {
            set dst [file join $dir build $cell $f]
            file mkdir [file dirname $dst]
            file copy -force [file join $root build $cell $f] $dst
        }
    }
    return $dir
}

# Record in the copy DIR that its VIEW of CELL was made from the sources
# as they now lie in DIR: for a test that puts in place of two views files
# of its own that were made one from the other (a Liberty file and the
# Verilog model read from it).  The stamp's md5 become those of DIR's
# sources.
proc ::etest::restamp {dir cell view} {
    set sf [file join $dir build $cell $view.stamp]
    set st [string trim [eslice::slurp $sf]]
    set from {}
    foreach {p m} [dict get $st from] {
        lappend from $p [eslice::md5 [list [file join $dir $p]]]
    }
    dict set st from $from
    eslice::spit $sf $st\n
}
