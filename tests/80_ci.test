# Check 7.12: the CI time limit of 60 minutes (scripts/ci_time.sh, which
# .ci/run calls with its elapsed seconds).
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

proc ::t80 {arg} {
    set code [catch {exec {*}[eslice::bounded [list bash [file join $::etest::root scripts ci_time.sh] {*}$arg]]} out]
    list $code [lindex [regexp -inline {(PASS|FAIL)} $out] 1]
}

test ci-1.1 {60 minutes pass, 60 minutes and 1 s fail} -body {
    list [::t80 3600] [::t80 3601]
} -result {{0 PASS} {1 FAIL}}

test ci-1.2 {a garbled or missing elapsed time fails} -body {
    list [::t80 abc] [::t80 {}] [::t80 -5]
} -result {{1 FAIL} {1 FAIL} {1 FAIL}}

test ci-1.3 {.ci/run runs the README's test command and the time check} -body {
    set t [eslice::slurp [file join $::etest::root .ci run]]
    list [regexp -line {^make test} $t] [regexp {scripts/ci_time.sh} $t] \
        [regexp -line {^cat UNMET.md$} $t]
} -result {1 1 1}

cleanupTests
