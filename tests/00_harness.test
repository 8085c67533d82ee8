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

cleanupTests
