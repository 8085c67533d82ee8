# Runs every tests/*.test file under tcltest inside Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/all.tcl
# Magic exits 0 after a script error and tcltest does not set an exit code,
# so this file prints "N passed, N failed" and exits 1 itself on any
# failure, error or empty run.  A test file that does not load or that
# stops with an error at its top level (tcltest only prints "Test file
# error" for it) counts as one failure and is named.  ESLICE_TESTS selects
# files (glob patterns).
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
    # Each test file ends with cleanupTests; a file that reached it is
    # recorded as finished.  A file that did not (a parse error, an error
    # at its top level) is a failed file.
    set ::eslice_total {}
    set ::eslice_finished {}
    rename tcltest::cleanupTests tcltest::_cleanupTests
    proc tcltest::cleanupTests {{calledFromAllFile 0}} {
        if {$calledFromAllFile} {
            foreach k {Total Passed Failed Skipped} {
                dict set ::eslice_total $k $tcltest::numTests($k)
            }
        } else {
            lappend ::eslice_finished [file normalize [info script]]
            set now [clock milliseconds]
            puts "TIME [file tail [info script]]: [format %.1f [expr {($now - $::eslice_t0) / 1000.0}]] s"
            set ::eslice_t0 $now
        }
        uplevel 1 [list tcltest::_cleanupTests $calledFromAllFile]
    }
    # The wall time of each test file, and of each test that takes 30 s
    # or more, is printed (lines starting "TIME"), for the CI time of
    # eslice specification 7.12.
    set ::eslice_t0 [clock milliseconds]
    rename tcltest::test tcltest::_test
    proc tcltest::test {name args} {
        set t0 [clock milliseconds]
        set code [catch {uplevel 1 [list tcltest::_test $name {*}$args]} r opts]
        set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
        if {$dt >= 30} {puts "TIME $name: [format %.1f $dt] s"}
        return -options $opts $r
    }
    # The test files run at the global level and set global variables of
    # their own: what is kept across them lives in ::eslice_all.
    namespace eval ::eslice_all {}
    set ::eslice_all::files [lsort [lmap f [tcltest::GetMatchingFiles] {file normalize $f}]]
    set ::eslice_all::tclfailed [tcltest::runAllTests]
    namespace eval ::eslice_all {
        if {![dict exists $::eslice_total Total]} {error "tcltest gave no totals"}
        set failed_files [lmap f $files {expr {$f in $::eslice_finished ? [continue] : [file tail $f]}}]
        set p [dict get $::eslice_total Passed]
        set f [dict get $::eslice_total Failed]
        set s [dict get $::eslice_total Skipped]
        foreach ff $failed_files {
            puts "tests/all.tcl: FAILED FILE $ff: it did not load or it stopped with an error at its top level (see \"Test file error\" above)"
        }
        # tcltest's own verdict too: a failure it saw that the counts miss.
        set other [expr {$tclfailed && $f == 0 && [llength $failed_files] == 0}]
        if {$other} {puts "tests/all.tcl: tcltest reported a failed test file"}
        # A skipped test counts as a failure: nothing may be skipped silently.
        set f [expr {$f + $s + [llength $failed_files] + $other}]
        puts "$p passed, $f failed"
        if {$f > 0 || $p == 0} {exit 1}
    }
} err]} {
    puts "tests/all.tcl: $err"
    puts $::errorInfo
    puts "0 passed, 1 failed"
    exit 1
}
exit 0
