# The harness itself: the package loads and its plumbing fails closed.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

test harness-0.1 {eslice loads and names the kit} -body {
    file tail [eslice::kit]
} -result ihp-sg13g2

test harness-0.2 {PDK is set to ihp-sg13g2 by the project} -body {
    set ::env(PDK) nokit
    eslice::kit
    set ::env(PDK)
} -result ihp-sg13g2

test harness-0.3 {a non-zero exit of a tool raises an error} -body {
    eslice::run [file join [eslice::builddir tests] false.log] sh -c {exit 3}
} -returnCodes error -match glob -result {*exited 3*}

test harness-0.4 {a missing tool raises an error} -body {
    eslice::run [file join [eslice::builddir tests] missing.log] no-such-tool-eslice
} -returnCodes error -match glob -result {*could not run*}

test harness-0.5 {an unknown leaf names itself and the known leaves} -body {
    eslice::leaf no_such_leaf
} -returnCodes error -match glob -result {*unknown leaf 'no_such_leaf'*}

test harness-0.6 {-env reaches the child and is restored; the environment stays linked} -body {
    set ::env(ESLICE_T1) before
    set log [file join [eslice::builddir tests] env.log]
    eslice::run $log -env {ESLICE_T1 during ESLICE_T2 set} sh -c {echo "$ESLICE_T1 $ESLICE_T2"}
    set a [string trim [eslice::slurp $log]]
    set ::env(ESLICE_T3) later
    eslice::run $log sh -c {echo "$ESLICE_T1 $ESLICE_T3 ${ESLICE_T2:-unset}"}
    list $a [string trim [eslice::slurp $log]]
} -cleanup {
    unset -nocomplain ::env(ESLICE_T1) ::env(ESLICE_T3)
} -result {{during set} {before later unset}}

test harness-0.7 {measures are read by name; a missing or non-numeric one is an error} -body {
    set t "a = 1.5e-09\nb = failed\n"
    list [eslice::measures t $t a] [catch {eslice::measures t $t b} m1] $m1 \
        [catch {eslice::measures t $t c} m2] $m2
} -result {{a 1.5e-09} 1 {t: no measure b} 1 {t: no measure c}}

test harness-0.8 {ngspice: a failed run and a log line that reports an error are errors} -body {
    set d [eslice::builddir tests ngspice-bad]
    eslice::spit [file join $d bad.sp] "* bad deck\nX1 a b nosuchmodel\n.tran 1p 10p\n.end\n"
    # a run that ngspice ends with 0 but whose measure failed
    eslice::spit [file join $d meas.sp] "* rc\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 2n\n.control\nrun\nmeas tran t1 when v(b)=5\n.endc\n.end\n"
    list [catch {eslice::ngspice harness $d bad.sp bad} m1] [string match {*ngspice exited*} $m1] \
        [catch {eslice::ngspice harness $d meas.sp meas} m2] [string match {harness: ngspice reported: *} $m2]
} -result {1 1 1 1}

test harness-0.10 {a measure that appears twice in a log is an error, never the first of them} -body {
    set t "a = 1.5e-09\nb = 2\na = 3e-09\n"
    list [eslice::measures t $t b] [catch {eslice::measures t $t a} m] $m
} -result {{b 2} 1 {t: measure a appears 2 times}}

test harness-0.11 {ngspice: a run that warns (a resistor of zero ohms) is an error naming the warning} -body {
    set d [eslice::builddir tests ngspice-warn]
    eslice::spit [file join $d warn.sp] "* warn\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 0\nC1 b 0 1p\n.tran 10p 2n\n.control\nrun\nmeas tran vb find v(b) at=1.5n\n.endc\n.end\n"
    list [catch {eslice::ngspice harness $d warn.sp warn} m] [string match {harness: ngspice reported: Warning:*} $m]
} -result {1 1}

test harness-0.12 {the whole-log reader of checks 7.3 and 7.6 reads a real run with TRIG/TARG and FIND measures; a garbled measure line fails} -body {
    set d [eslice::builddir tests ngspice-log]
    eslice::spit [file join $d rc.sp] "* rc\nV1 a 0 PWL(0 0 0.1n 0 0.2n 1)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 5n\n.meas tran td TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=0.5 RISE=1\n.meas tran vb FIND v(b) AT=4n\n.end\n"
    set text [eslice::ngspice harness $d rc.sp rc]
    set v [eslice::ngspice_log harness $text {td vb}]
    set bad [regsub -line {^(td\s+=\s+\S+)} $text {\1 ns}]
    list [expr {[dict get $v td] > 5e-10 && [dict get $v td] < 1e-9}] [expr {[dict get $v vb] > 0.95}] \
        [catch {eslice::ngspice_log harness $bad {td vb}} m] [string match {harness: unparsed line * of the ngspice log: td *} $m]
} -result {1 1 1 1}

test harness-0.9 {-env reaches the child after an earlier run too} -body {
    set log [file join [eslice::builddir tests] env2.log]
    eslice::run $log sh -c {echo first}
    eslice::run $log -env {ESLICE_T4 given PDK ihp-sg13g2} sh -c {echo "$ESLICE_T4 $PDK"}
    string trim [eslice::slurp $log]
} -result {given ihp-sg13g2}

# ---------------------------------------------------------------------------
# harness-1: tests/all.tcl counts a test file that does not load or stops
# at its top level.  It runs in a copy that holds only planted test files
# (tests/cases/harness/).
# ---------------------------------------------------------------------------

namespace eval ::t00 {}

# Run tests/all.tcl in a copy whose tests/ holds only the planted FILES;
# returns {exit-status closing-line failed-files}.
proc ::t00::allrun {tag files} {
    set dir [::etest::copy $tag]
    foreach f [glob -directory [file join $dir tests] *.test] {file delete $f}
    foreach f $files {
        file copy [file join $::etest::root tests cases harness $f] [file join $dir tests $f]
    }
    set log [file join $dir all.out]
    set code [eslice::run $log -ok {0 1} -env {ESLICE_TESTS *.test} [eslice::tool magic] \
                  -dnull -noconsole -rcfile [::etest::magicrc] [file join $dir tests all.tcl]]
    set out [eslice::slurp $log]
    set closing [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $out] end]
    set named [lmap {- f} [regexp -all -inline -line {^tests/all.tcl: FAILED FILE (\S+):} $out] {set f}]
    list $code $closing $named
}

test harness-1.1 {a file that passes one test and then errors at its top level fails the run, named} -body {
    ::t00::allrun all_toplevel {toplevel_error.test clean.test}
} -result {1 {2 passed, 1 failed} toplevel_error.test}

test harness-1.2 {a file whose source does not parse fails the run, named} -body {
    ::t00::allrun all_parse {parse_error.test clean.test}
} -result {1 {1 passed, 1 failed} parse_error.test}

test harness-1.3 {control: a clean file alone passes} -body {
    ::t00::allrun all_clean {clean.test}
} -result {0 {1 passed, 0 failed} {}}

# ---------------------------------------------------------------------------
# harness-2: every external run has a bound (tcl/eslice/bounds.tab); a run
# past it is ended and is an error naming the tool.  The bounds are
# lowered here, in this process, and restored.
# ---------------------------------------------------------------------------

# A fake tool NAME, a shell script BODY, alone in a folder of its own (to
# be put first on PATH); returns the folder.
proc ::t00::fake {name body} {
    set d [eslice::builddir tests fakebin $name]
    set f [file join $d $name]
    eslice::spit $f "#!/bin/sh\n$body\n"
    file attributes $f -permissions 0755
    return $d
}

proc ::t00::lower {kind secs} {
    set ::t00::saved_bounds $eslice::bounds
    set ::t00::saved_kill $eslice::kill_after
    set ::t00::saved_path $::env(PATH)
    dict set eslice::bounds $kind $secs
}

# Tcl's auto_execok keeps the path it found for each program name in
# ::auto_execs: it is cleared whenever PATH changes, so that a fake tool
# is never found again once PATH is restored.
proc ::t00::restore {} {
    set eslice::bounds $::t00::saved_bounds
    set eslice::kill_after $::t00::saved_kill
    set ::env(PATH) $::t00::saved_path
    unset -nocomplain ::auto_execs
}

proc ::t00::nolog {msg} {regsub {\(log [^)]*\)} $msg {(log)}}

test harness-2.1 {a tool that does not return is ended at its bound; the error names it} -setup {
    ::t00::lower netgen 2
    set ::env(PATH) [::t00::fake netgen {exec sleep 120}]:$::env(PATH)
    unset -nocomplain ::auto_execs
} -body {
    set t0 [eslice::clock_ms]
    set code [catch {eslice::run [file join [eslice::builddir tests] netgen.log] \
                         [eslice::tool netgen] -batch lvs a b} msg]
    list $code [::t00::nolog $msg] [expr {([eslice::clock_ms] - $t0) < 30000}]
} -cleanup ::t00::restore -result {1 {eslice: netgen timed out after 2 s (log)} 1}

test harness-2.2 {a tool that ignores TERM is killed; the error names it} -setup {
    ::t00::lower netgen 1
    set eslice::kill_after 1
    set ::env(PATH) [::t00::fake netgen {trap '' TERM; exec sleep 120}]:$::env(PATH)
    unset -nocomplain ::auto_execs
} -body {
    set t0 [eslice::clock_ms]
    set code [catch {eslice::run [file join [eslice::builddir tests] netgen.log] \
                         [eslice::tool netgen]} msg]
    list $code [::t00::nolog $msg] [expr {([eslice::clock_ms] - $t0) < 30000}]
} -cleanup ::t00::restore -result {1 {eslice: netgen timed out after 1 s (log)} 1}

test harness-2.3 {results never depend on the bound: a run within it, and exit 124 before it} -setup {
    ::t00::lower sh 20
} -body {
    set log [file join [eslice::builddir tests] sh.log]
    list [eslice::run $log sh -c {sleep 1; echo done}] [string trim [eslice::slurp $log]] \
        [catch {eslice::run $log sh -c {exit 124}} m] [::t00::nolog $m]
} -cleanup ::t00::restore -result {0 done 1 {eslice: sh exited 124 (log)}}

test harness-2.4 {a Python script is bounded as its script: run_drc.py past its bound fails naming it} -setup {
    ::t00::lower run_drc.py 2
    set ::t00::py $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) [file join [::t00::fake python3 {exec sleep 120}] python3]
} -body {
    set d [eslice::builddir tests drc-bound]
    eslice::spit [file join $d x.gds] ""
    set code [catch {eslice::drc::run [file join $d x.gds] x [file join $d run]} msg]
    list $code [::t00::nolog $msg]
} -cleanup {
    set ::env(PYTHON_EXE) $::t00::py
    ::t00::restore
} -result {1 {drc: eslice: run_drc.py timed out after 2 s (log)}}

test harness-2.5 {a Magic run of the tests is bounded too} -setup {
    ::t00::lower magic 2
    set eslice::kill_after 1
} -body {
    set dir [::etest::copy magic_bound]
    list [catch {::etest::magic $dir {after 120000}} msg] [::t00::nolog $msg]
} -cleanup ::t00::restore -result {1 {eslice: magic timed out after 2 s (log)}}

test harness-2.6 {the characterizer's ngspice runs are bounded: the error names ngspice} -setup {
    set ::env(PATH) [::t00::fake ngspice {exec sleep 120}]:[set ::t00::saved_path $::env(PATH)]
    unset -nocomplain ::auto_execs
} -body {
    set d [eslice::builddir tests ngrun-bound]
    set py [file join $d bound.py]
    eslice::spit $py [string map [list @CHAR@ [file join $::etest::root char] @D@ $d] {
import sys, time
sys.path.insert(0, "@CHAR@")
import ngrun
ngrun.TIMEOUT = 2
t0 = time.time()
try:
    ngrun.run_deck("@D@", "deck", "* deck\n.end\n")
    print("RESULT no error")
except ngrun.SimError as e:
    print("RESULT %s" % e)
print("FAST %d" % (time.time() - t0 < 30))
}]
    set log [file join $d bound.log]
    eslice::run $log [eslice::tool python3] $py
    set out [eslice::slurp $log]
    regexp -line {^RESULT (.*)$} $out -> r
    regexp -line {^FAST (\d)$} $out -> fast
    list [::t00::nolog [string map [list $d D] $r]] $fast
} -cleanup {
    set ::env(PATH) $::t00::saved_path
    unset -nocomplain ::auto_execs
} -result {{ngspice timed out after 2 s on D/deck.sp (log)} 1}

test harness-2.7 {a check whose tool does not return FAILs naming the tool (7.2, netgen)} -body {
    set dir [::etest::copy netgen_bound]
    set fake [::t00::fake netgen {exec sleep 120}]
    set r [::etest::magic $dir [string map [list @FAKE@ $fake] {
        eslice::leaf dice_latch
        eslice::views dice_latch -only {ext cdl}
        dict set eslice::bounds netgen 2
        set ::env(PATH) "@FAKE@:$::env(PATH)"
        catch {eslice::check dice_latch -only 7.2}
    }] bound]
    set out [dict get $r out]
    regexp -line {^7\.2\s+lvs\s+dice_latch\s+(FAIL|PASS)\s+(.*)$} $out -> v fig
    list [dict get $r code] $v [::t00::nolog $fig]
} -result {0 FAIL {netgen: cannot run: eslice: netgen timed out after 2 s (log); klayout match, 1 circuit}}

test harness-2.8 {the table: every row within factor and floor; a garbled row is an error} -body {
    set d [eslice::builddir tests bounds]
    set f [file join $d good.tab]
    eslice::spit $f "# test\nfactor 10\nfloor 100\nnetgen 3.2\nmake 250\nother 1\n"
    set g [file join $d bad.tab]
    eslice::spit $g "factor 10\nfloor 100\nnetgen fast\nother 1\n"
    set h [file join $d noother.tab]
    eslice::spit $h "factor 10\nfloor 100\nnetgen 3\n"
    list [eslice::read_bounds $f] [catch {eslice::read_bounds $g} m1] [string map [list $d D] $m1] \
        [catch {eslice::read_bounds $h} m2] [string map [list $d D] $m2]
} -result {{netgen 100 make 2500 other 100} 1 {eslice: bad line in D/bad.tab: netgen fast} 1 {eslice: D/noother.tab has no row for 'other'}}

test harness-2.9 {the run kinds: a program by its name, Python by its script} -body {
    list [eslice::runkind {/usr/bin/netgen -batch}] \
        [eslice::runkind {/opt/eda/bin/python3 /k/run_lvs.py --x}] \
        [eslice::runkind {python3 -u /p/eslice_char.py}] \
        [eslice::runkind {python3 -c pass}] \
        [eslice::runkind {/usr/bin/env PDK=ihp-sg13g2 /usr/bin/ngspice -b x.sp}]
} -result {netgen run_lvs.py eslice_char.py python ngspice}

test harness-2.10 {after the fake tools, the real ones are found again} -body {
    list [string match *fakebin* [eslice::tool netgen]] [string match *fakebin* [eslice::tool ngspice]] \
        [string match *fakebin* [eslice::python]]
} -result {0 0 0}

# ---------------------------------------------------------------------------
# harness-3: a check passes only by returning its verdict.  Checks of a
# kind of cell that only this test uses are registered here and removed.
# ---------------------------------------------------------------------------

proc ::t00::check_pass {cell desc} {eslice::result 7.1 good $cell 1 fine}
proc ::t00::check_nothing {cell desc} {return}
proc ::t00::check_empty {cell desc} {return {}}
proc ::t00::check_malformed {cell desc} {return {id 7.4 verdict OK}}
proc ::t00::check_word {cell desc} {return PASS}
proc ::t00::check_other {cell desc} {eslice::result 7.1 other $cell 1 fine}
proc ::t00::check_mixed {cell desc} {
    list [eslice::result 7.7 mixed $cell 1 fine] {id 7.7 name mixed}
}

test harness-3.1 {no verdict, an empty list or a malformed verdict is a FAIL naming the check} -setup {
    eslice::remember planted_cell {kind planted}
    foreach {id name p} {7.1 good check_pass 7.2 nothing check_nothing 7.3 empty check_empty
                         7.4 malformed check_malformed 7.5 word check_word 7.6 other check_other
                         7.7 mixed check_mixed} {
        eslice::register_check planted $id $name ::t00::$p
    }
} -body {
    set code [catch {eslice::check planted_cell} msg]
    set rpt [eslice::slurp [file join $::etest::root build planted_cell check.rpt]]
    list $code $msg [lmap l [split [string trim $rpt] \n] {regsub -all {\s+} $l { }}]
} -cleanup {
    unset -nocomplain eslice::checklist(planted) eslice::cells(planted_cell)
    file delete -force [file join $::etest::root build planted_cell]
} -result {1 {eslice check planted_cell: 6 check(s) failed: 7.2, 7.3, 7.4, 7.5, 7.6, 7.7} {{7.1 good planted_cell PASS fine} {7.2 nothing planted_cell FAIL cannot run: check 7.2 nothing returned no verdict line} {7.3 empty planted_cell FAIL cannot run: check 7.3 empty returned no verdict line} {7.4 malformed planted_cell FAIL cannot run: check 7.4 malformed returned a malformed verdict: id 7.4 verdict OK} {7.5 word planted_cell FAIL cannot run: check 7.5 word returned a malformed verdict: PASS} {7.6 other planted_cell FAIL cannot run: check 7.6 other returned a verdict of check 7.1} {7.7 mixed planted_cell PASS fine} {7.7 mixed planted_cell FAIL cannot run: check 7.7 mixed returned a malformed verdict: id 7.7 name mixed}}}

# ---------------------------------------------------------------------------
# harness-4: a view read by a check is refused unless it was made from the
# present sources (eslice::fresh).  A cell of this test only.
# ---------------------------------------------------------------------------

test harness-4.1 {fresh: no stamp, a changed source, a source gone, a file gone, then fresh} -setup {
    set d [file join $::etest::root build stamp_cell]
    file delete -force $d
    file mkdir $d
    eslice::spit [file join $d cell.dict] "kind leaf\n"
    eslice::spit [file join $d stamp_cell.mag] "magic\n"
    eslice::spit [file join $d stamp_cell.gds] "gds\n"
    file mkdir [file join $d ext]
    eslice::spit [file join $d ext stamp_cell.spice] "* x\n"
    unset -nocomplain eslice::cells(stamp_cell)
} -body {
    set r {}
    lappend r [catch {eslice::fresh stamp_cell ext} m] $m
    eslice::stamp stamp_cell ext {ext/stamp_cell.spice}
    lappend r [string map [list $d D] [eslice::fresh stamp_cell ext ext/stamp_cell.spice]]
    eslice::spit [file join $d stamp_cell.mag] "magic\nchanged\n"
    lappend r [catch {eslice::fresh stamp_cell ext} m] $m
    eslice::stamp stamp_cell ext {ext/stamp_cell.spice}
    file delete [file join $d stamp_cell.gds]
    lappend r [catch {eslice::fresh stamp_cell ext} m] $m
    eslice::spit [file join $d stamp_cell.gds] "gds\n"
    eslice::stamp stamp_cell ext {ext/stamp_cell.spice}
    file delete [file join $d ext stamp_cell.spice]
    lappend r [catch {eslice::fresh stamp_cell ext} m] $m
    eslice::spit [file join $d ext.stamp] "garbled \{"
    lappend r [catch {eslice::fresh stamp_cell ext} m] $m
} -cleanup {
    unset -nocomplain eslice::cells(stamp_cell)
    file delete -force [file join $::etest::root build stamp_cell]
} -result {1 {no ext view of stamp_cell (no stamp build/stamp_cell/ext.stamp): run eslice::views stamp_cell} D/ext/stamp_cell.spice 1 {the ext view of stamp_cell is stale: build/stamp_cell/stamp_cell.mag changed since the view was made; run eslice::views stamp_cell} 1 {the ext view of stamp_cell is stale: its source build/stamp_cell/stamp_cell.gds is gone; run eslice::views stamp_cell} 1 {the ext view of stamp_cell lacks its file build/stamp_cell/ext/stamp_cell.spice; run eslice::views stamp_cell} 1 {the ext view of stamp_cell has a garbled stamp build/stamp_cell/ext.stamp}}

test harness-4.2 {views and check refuse a name that leaves build/ or is no identifier, writing nothing} -body {
    list [::etest::refused {eslice::views ../evil}] [::etest::refused {eslice::check {a b}}] \
        [::etest::refused {eslice::check /tmp/evil}] [::etest::refused {eslice::views tests/../../evil}] \
        [catch {eslice::check_name check tests/block/setup-typ-past 1}]
} -result {{1 {eslice views: name '../evil' is not an identifier (a letter or _, then letters, digits or _; or such names, - allowed, joined by /)} {}} {1 {eslice check: name 'a b' is not an identifier (a letter or _, then letters, digits or _; or such names, - allowed, joined by /)} {}} {1 {eslice check: name '/tmp/evil' is not an identifier (a letter or _, then letters, digits or _; or such names, - allowed, joined by /)} {}} {1 {eslice views: name 'tests/../../evil' is not an identifier (a letter or _, then letters, digits or _; or such names, - allowed, joined by /)} {}} 0}

cleanupTests
