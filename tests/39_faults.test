# Faults of eslice specification, section 11 that more than one check must
# catch, each a patch applied to a copy (tests/cases/faults/).  Each test
# asserts the reason of each failure (netgen's verdict for 7.2, the sample
# counts and the first differing sample for 7.3), so that a check that
# cannot run, which also gives FAIL, fails the test.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::faultt {}

# The figure of check ID's line in Magic output OUT ("" when absent).
proc ::faultt::figure_of {out id} {
    foreach l [split $out \n] {
        if {[regexp "^[string map {. \\.} $id]\\s+\\S+\\s+\\S+\\s+(?:PASS|FAIL)\\s+(.*)\$" $l -> f]} {return $f}
    }
    return ""
}

# Whether the 7.2 figure FIG holds netgen's verdict WHY as one of its
# parts ("netgen: WHY", parts joined by "; "), and the 7.3 figure names
# the samples equal at typ and slow (fewer than all) and the first
# difference at each corner, matching FIRST (a regexp of "t=... ns Q:
# ngspice L (V), Verilog L").  A check that cannot run gives neither.
proc ::faultt::lvs_reason {fig why} {
    return [expr {[lsearch -exact [split [string map {"; " \x01} $fig] \x01] "netgen: $why"] >= 0}]
}
proc ::faultt::extsim_reason {fig first} {
    if {![regexp "^samples equal: typ (\\d+)/(\\d+), slow (\\d+)/(\\d+); outputs that differ: Q; first difference: typ $first; slow $first\$" \
              $fig -> a n b m]} {return 0}
    return [expr {$n == $m && $n > 0 && $a < $n && $b < $n}]
}

::etest::build_design

# F7: the two inputs of dice_latch swapped in the layout.  Caught by LVS
# and by the extracted simulation, each on its own.
test fault-7.1 {F7: two inputs swapped fails LVS (7.2) and the extracted simulation (7.3)} -body {
    set dir [::etest::copy F7]
    ::etest::patch $dir F7_inputs_swapped.patch
    set r [::etest::magic $dir {
        eslice::leaf dice_latch -wn 0.30 -wp 0.45
        eslice::views dice_latch -only {ext cdl}
        # 7.3 compares with the Verilog model of the unpatched cell.
        file mkdir [file join $eslice::root build dice_latch]
        foreach f {dice_latch.v verilog.stamp dice_latch_typ_1p20V_25C.lib dice_latch_slow_1p08V_125C.lib} {
            file copy -force [file join {@MAIN@} build dice_latch $f] [file join $eslice::root build dice_latch $f]
        }
        catch {eslice::check dice_latch -only {7.2 7.3}}
    } F7]
    set out [dict get $r out]
    list [dict get $r code] [::etest::verdict $out 7.2] [::etest::verdict $out 7.3] \
        [::faultt::lvs_reason [::faultt::figure_of $out 7.2] "pins do not match"] \
        [::faultt::extsim_reason [::faultt::figure_of $out 7.3] \
             {t=5\.999 ns Q: ngspice 1 \([0-9.]+ V\), Verilog 0}]
} -result {0 FAIL FAIL 1 1}

# F8: an inner node cut (X1's wire to the output inverter).  Caught by LVS
# and by the extracted simulation (tests/32_extsim.test runs 7.3 on it too).
test fault-8.1 {F8: an inner node cut fails LVS (7.2) and the extracted simulation (7.3)} -body {
    set dir [::etest::copy F8]
    ::etest::patch $dir F8_x1_output_wire_cut.patch
    set r [::etest::magic $dir {
        eslice::leaf dice_latch -wn 0.30 -wp 0.45
        eslice::views dice_latch -only {ext cdl}
        file mkdir [file join $eslice::root build dice_latch]
        foreach f {dice_latch.v verilog.stamp dice_latch_typ_1p20V_25C.lib dice_latch_slow_1p08V_125C.lib} {
            file copy -force [file join {@MAIN@} build dice_latch $f] [file join $eslice::root build dice_latch $f]
        }
        catch {eslice::check dice_latch -only {7.2 7.3}}
    } F8]
    set out [dict get $r out]
    list [dict get $r code] [::etest::verdict $out 7.2] [::etest::verdict $out 7.3] \
        [::faultt::lvs_reason [::faultt::figure_of $out 7.2] "netlists do not match"] \
        [::faultt::extsim_reason [::faultt::figure_of $out 7.3] \
             {t=3\.999 ns Q: ngspice 0 \([0-9.]+ V\), Verilog 1}]
} -result {0 FAIL FAIL 1 1}

# The reason readers above on planted figures: a check that cannot run
# (the figure "cannot run: ..."), another netgen reason, and a 7.3 figure
# whose corners are all equal or differ elsewhere read as 0.
test fault-9.1 {the reason readers: a check that cannot run is not the fault's reason} -body {
    set f73 "samples equal: typ 25/47, slow 25/47; outputs that differ: Q; first difference: typ t=5.999 ns Q: ngspice 1 (1.200 V), Verilog 0; slow t=5.999 ns Q: ngspice 1 (1.080 V), Verilog 0"
    set first {t=5\.999 ns Q: ngspice 1 \([0-9.]+ V\), Verilog 0}
    list [::faultt::lvs_reason "netgen: pins do not match" "pins do not match"] \
        [::faultt::lvs_reason "netgen: pins do not match; klayout: netlists do not match" "pins do not match"] \
        [::faultt::lvs_reason "cannot run: lvs: no netlist x.spice" "pins do not match"] \
        [::faultt::lvs_reason "netgen: netlists do not match" "pins do not match"] \
        [::faultt::extsim_reason $f73 $first] \
        [::faultt::extsim_reason "cannot run: no extracted netlist x.spice" $first] \
        [::faultt::extsim_reason [string map {25/47 47/47} $f73] $first] \
        [::faultt::extsim_reason [string map {5.999 7.999} $f73] $first]
} -result {1 1 0 0 1 0 0 0}

cleanupTests
