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

cleanupTests
