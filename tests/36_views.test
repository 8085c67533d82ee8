# The committed views under views/ (one folder per view, named like the
# kit's) against the ones the build writes: CDL (M device cards, the kit's
# CDL form), the SPICE netlist of the same schematic (X calls, netgen's
# input; views/cdl.tcl), Verilog and Liberty byte-equal here (the build
# that made the committed files and this run's build give the same
# bytes); LEF by check 7.7, Liberty within tolerance by check 7.5, specify
# delays by check 7.8 (eslice specification, sections 6 and 7).  The
# proof records under views/proofs go with the committed Liberty
# (tests/40_char.test, char-3).
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::t36 {}
proc ::t36::same {view cell ext {sep .}} {
    ::etest::build_design
    set built [file join $::etest::root build $cell $cell$sep$ext]
    set committed [file join $::etest::root views $view $cell$sep$ext]
    foreach f [list $built $committed] {
        if {![file exists $f]} {return "missing [file tail [file dirname $f]]/[file tail $f]"}
    }
    expr {[eslice::slurp $built] eq [eslice::slurp $committed] ? "equal" : "differs"}
}

test views-1.1 {the committed CDL views and SPICE netlists equal the regenerated ones} -body {
    list [::t36::same cdl dice_latch cdl] [::t36::same cdl reg1x2 cdl] \
        [::t36::same spice dice_latch spice] [::t36::same spice reg1x2 spice]
} -result {equal equal equal equal}

test views-1.2 {the committed Verilog models equal the regenerated ones} -body {
    list [::t36::same verilog dice_latch v] [::t36::same verilog reg1x2 v]
} -result {equal equal}

test views-1.5 {the committed Liberty files equal the regenerated ones, byte for byte} -body {
    set out {}
    foreach cell {dice_latch reg1x2} {
        foreach corner {typ_1p20V_25C slow_1p08V_125C} {
            lappend out [::t36::same lib $cell ${corner}.lib _]
        }
    }
    set out
} -result {equal equal equal equal}

test views-1.3 {every committed view file names no folder of this machine} -body {
    set hits {}
    foreach f [glob -directory [file join $::etest::root views] */*] {
        if {[regexp {/work/|/tmp/|/root/|/home/} [eslice::slurp $f]]} {lappend hits [file tail $f]}
    }
    set hits
} -result {}

test views-1.4 {each view folder holds the files of both cells, Liberty at typ and slow} -body {
    lsort [lmap f [glob -directory [file join $::etest::root views] -tails */*] {set f}]
} -result {cdl/dice_latch.cdl cdl/reg1x2.cdl lef/dice_latch.lef lef/reg1x2.lef lib/dice_latch_slow_1p08V_125C.lib lib/dice_latch_typ_1p20V_25C.lib lib/reg1x2_slow_1p08V_125C.lib lib/reg1x2_typ_1p20V_25C.lib proofs/dice_latch_slow_1p08V_125C_proofs.json proofs/dice_latch_typ_1p20V_25C_proofs.json proofs/reg1x2_slow_1p08V_125C_proofs.json proofs/reg1x2_typ_1p20V_25C_proofs.json spice/dice_latch.spice spice/reg1x2.spice verilog/dice_latch.v verilog/reg1x2.v}

test views-1.6 {-proofs takes run or recorded alone, and says so} -body {
    list [catch {eslice::views dice_latch -proofs maybe} e1] $e1 \
        [catch {eslice::views dice_latch -proofs {}} e2] $e2
} -result {1 {eslice views dice_latch: option -proofs value 'maybe' is not run or recorded} 1 {eslice views dice_latch: option -proofs value '' is not run or recorded}}

cleanupTests
