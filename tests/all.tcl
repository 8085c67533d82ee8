# Runs every tests/*.test file under tcltest inside Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/all.tcl
# Magic exits 0 after a script error and tcltest does not set an exit code,
# so this file prints "N passed, N failed" and exits 1 itself on any
# failure, error or empty run.  ESLICE_TESTS selects files (glob patterns).
if {[catch {
    set here [file dirname [file normalize [info script]]]
    lappend auto_path [file join [file dirname $here] tcl]
    # Inside Magic, clock is renamed; tcltest needs it.
    if {[info commands ::clock] eq "" && [info commands ::orig_clock] ne ""} {
        interp alias {} ::clock {} ::orig_clock
    }
    package require tcltest 2
    package require eslice
    set pattern [expr {[info exists ::env(ESLICE_TESTS)] && $::env(ESLICE_TESTS) ne ""
                       ? $::env(ESLICE_TESTS) : "*.test"}]
    tcltest::configure -singleproc 1 -testdir $here -file $pattern \
        -verbose {body error} -tmpdir [eslice::builddir tests tmp]
    # In a single-process run tcltest keeps one running count over all
    # files and resets it in the final cleanupTests that runAllTests makes
    # (argument 1): the totals are read there.
    set ::eslice_total {}
    rename tcltest::cleanupTests tcltest::_cleanupTests
    proc tcltest::cleanupTests {{calledFromAllFile 0}} {
        if {$calledFromAllFile} {
            foreach k {Total Passed Failed Skipped} {
                dict set ::eslice_total $k $tcltest::numTests($k)
            }
        }
        uplevel 1 [list tcltest::_cleanupTests $calledFromAllFile]
    }
    set ::eslice_failed_files {}
    tcltest::runAllTests
    if {![dict exists $::eslice_total Total]} {error "tcltest gave no totals"}
    set p [dict get $::eslice_total Passed]
    set f [dict get $::eslice_total Failed]
    set s [dict get $::eslice_total Skipped]
    # A skipped test counts as a failure: nothing may be skipped silently.
    set f [expr {$f + $s}]
    puts "$p passed, $f failed"
    if {$f > 0 || $p == 0} {exit 1}
} err]} {
    puts "tests/all.tcl: $err"
    puts $::errorInfo
    puts "0 passed, 1 failed"
    exit 1
}
exit 0
