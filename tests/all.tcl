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
    # Count every test across files: cleanupTests resets numTests per file,
    # so the totals are summed from a hook on each file's end.
    set ::eslice_total {Total 0 Passed 0 Failed 0 Skipped 0}
    rename tcltest::cleanupTests tcltest::_cleanupTests
    proc tcltest::cleanupTests {args} {
        # runAllTests calls this once more for the whole run: count files only.
        if {![string match *.test [info script]]} {
            return [uplevel 1 [list tcltest::_cleanupTests {*}$args]]
        }
        foreach k {Total Passed Failed Skipped} {
            dict incr ::eslice_total $k $tcltest::numTests($k)
        }
        if {$tcltest::numTests(Failed) > 0} {
            lappend ::eslice_failed_files [file tail [info script]]
        }
        uplevel 1 [list tcltest::_cleanupTests {*}$args]
    }
    set ::eslice_failed_files {}
    tcltest::runAllTests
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
