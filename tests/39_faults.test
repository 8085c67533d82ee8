# Faults of eslice specification, section 11 that more than one check must
# catch, each a patch applied to a copy (tests/cases/faults/).
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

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
    list [dict get $r code] [::etest::verdict $out 7.2] [::etest::verdict $out 7.3]
} -result {0 FAIL FAIL}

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
    list [dict get $r code] [::etest::verdict $out 7.2] [::etest::verdict $out 7.3]
} -result {0 FAIL FAIL}

cleanupTests
