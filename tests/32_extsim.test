# Check 7.3, extracted simulation (eslice specification, section 7):
# ngspice on the extracted dice_latch against its Verilog model under the
# committed vectors, at typ and at slow.  The real check must pass on
# dice_latch and on the tile reg1x2; a fault in one corner only, a wrong
# or undriven model (for reg1x2, one bit wrong), an undecided level, a
# missing or unextracted input and F8 (an inner node cut, section 11)
# must each FAIL.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::t32 {
    variable cases [file join $::etest::root tests cases extsim]
}

# A fresh copy TAG of the product holding the extracted netlists, cell
# descriptions and Verilog views of dice_latch and reg1x2 from the default
# design (built once per test run by ::etest::build_design, tests/lib.tcl),
# with PATCH (under tests/cases/faults) applied when given.
proc ::t32::copy {tag {patch {}}} {
    set dir [::etest::copy $tag]
    # The view files with their stamps (eslice::fresh takes them as fresh).
    ::etest::copy_views $dir {dice_latch reg1x2}
    if {$patch ne ""} {::etest::patch $dir $patch}
    return $dir
}

# Run check 7.3 on CELL in DIR: returns {verdict figure code}.
proc ::t32::check {dir {tag check} {cell dice_latch}} {
    set r [::etest::magic $dir "eslice::check $cell -only 7.3" $tag]
    set out [dict get $r out]
    set v [::etest::verdict $out 7.3]
    set fig ""
    regexp -line "^7\\.3\\s+extsim\\s+$cell\\s+(?:PASS|FAIL)\\s+(.*)\$" $out -> fig
    return [list $v $fig [dict get $r code]]
}

# --- the level rule and the vector file -------------------------------------

test extsim-1.1 {levels: below 20 % of VDD reads 0, above 80 % reads 1} -body {
    list [eslice::checks::extsim::level 0.23 1.20] [eslice::checks::extsim::level 0.97 1.20] \
        [eslice::checks::extsim::level 0.21 1.08] [eslice::checks::extsim::level 0.87 1.08]
} -result {0 1 0 1}

test extsim-1.2 {levels just inside 20 % and 80 % of VDD are undecided} -body {
    list [eslice::checks::extsim::level 0.25 1.20] [eslice::checks::extsim::level 0.95 1.20] \
        [eslice::checks::extsim::level 0.60 1.20] [eslice::checks::extsim::level 0.22 1.08] \
        [eslice::checks::extsim::level 0.86 1.08]
} -result {U U U U U}

test extsim-1.3 {a level that is not a number cannot be judged} -body {
    list [catch {eslice::checks::extsim::level 1.2V 1.20} m1] $m1 \
        [catch {eslice::checks::extsim::level NaN 1.20} m2] $m2
} -match glob -result {1 *cannot judge* 1 *cannot judge*}

test extsim-1.4 {the committed vectors of dice_latch and reg1x2 read, with samples} -body {
    set r {}
    foreach c {dice_latch reg1x2} {
        set v [eslice::checks::extsim::read_vectors [file join $::etest::root bench vectors $c.vec]]
        lappend r [dict get $v cell] [dict get $v inputs] [dict get $v outputs] \
            [expr {[llength [eslice::checks::extsim::samples $v]] >= 25}]
    }
    set r
} -result {dice_latch {E D} Q 1 reg1x2 {E {D[1]} {D[0]}} {{Q[1]} {Q[0]}} 1}

proc ::t32::vecfile {name body} {
    set f [file join [eslice::builddir tests extsim] $name.vec]
    eslice::spit $f "cell dice_latch\ninputs E D\noutputs Q\ngate E\nedge_ps 40\nend_ps 4000\n$body"
    return $f
}

test extsim-1.5 {a vector value other than 0 or 1 is an error} -body {
    eslice::checks::extsim::read_vectors [::t32::vecfile bad_value "0 1 0 yes\n2000 1 2 yes\n"]
} -returnCodes error -match glob -result {*input value '2' is not 0 or 1*}

test extsim-1.6 {D changing where E falls (a hold race) is an error} -body {
    eslice::checks::extsim::read_vectors [::t32::vecfile race "0 1 0 yes\n2000 0 1 yes\n"]
} -returnCodes error -match glob -result {*D changes at 2000 ps where E falls*}

test extsim-1.7 {a short row and a row out of time order are errors} -body {
    list [catch {eslice::checks::extsim::read_vectors [::t32::vecfile short "0 1 0\n"]} m1] $m1 \
         [catch {eslice::checks::extsim::read_vectors [::t32::vecfile order "0 1 0 yes\n2000 1 1 yes\n1000 1 0 yes\n"]} m2] $m2
} -match glob -result {1 *short vector row* 1 *not after 2000 ps*}

test extsim-1.8 {a vector set with no sampled row is an error} -body {
    eslice::checks::extsim::read_vectors [::t32::vecfile nosample "0 1 0 no\n2000 1 1 no\n"]
} -returnCodes error -match glob -result {*no vector is sampled*}

# --- the real check ---------------------------------------------------------

test extsim-2.1 {the real check passes: every sample equal at typ and slow} -body {
    lassign [::t32::check [::t32::copy extsim_real]] v fig code
    list $v $code [regexp {^(\d+)/\1 samples equal at typ and slow$} $fig -> n] \
        [expr {[info exists n] && $n >= 40}] $fig
} -match glob -result {PASS 0 1 1 *}

# --- one corner wrong -------------------------------------------------------

test extsim-3.1 {slow sampled at the wrong time, typ right: FAIL on slow alone} -body {
    lassign [::t32::check [::t32::copy extsim_slow extsim_slow_sampling.patch]] v fig code
    list $v $code [regexp {typ (\d+)/\1, slow (\d+)/(\d+);} $fig -> - a b] [expr {$a < $b}] $fig
} -match glob -result {FAIL 1 1 1 *first difference: slow *}

test extsim-3.2 {typ powered from half its supply, slow right: FAIL on typ alone} -body {
    lassign [::t32::check [::t32::copy extsim_typ extsim_typ_supply.patch]] v fig code
    list $v $code [regexp {typ (\d+)/(\d+), slow (\d+)/\3;} $fig -> a b] [expr {$a < $b}] $fig
} -match glob -result {FAIL 1 1 1 *first difference: typ *undecided*}

# --- the model, the levels and the inputs -----------------------------------

test extsim-4.1 {a Verilog model with its output wrong (a flip-flop) fails} -body {
    set dir [::t32::copy extsim_flop]
    file copy -force [file join $::t32::cases dice_latch_flop.v] \
        [file join $dir build dice_latch dice_latch.v]
    lassign [::t32::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {samples equal: typ *, slow *; outputs that differ: Q; first difference: typ *Verilog 0*}}

test extsim-4.2 {a Verilog model that leaves Q undriven (z) fails} -body {
    set dir [::t32::copy extsim_undriven]
    file copy -force [file join $::t32::cases dice_latch_undriven.v] \
        [file join $dir build dice_latch dice_latch.v]
    lassign [::t32::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {samples equal: typ 0/*, slow 0/*Verilog Z*}}

test extsim-4.3 {Q held at half of VDD (undecided at every sample) fails} -body {
    set dir [::t32::copy extsim_midrail]
    set f [file join $dir build dice_latch ext dice_latch.spice]
    set text [eslice::slurp $f]
    set extra [eslice::slurp [file join $::t32::cases q_midrail.spice]]
    if {[regsub -nocase {\n\.ends} $text "\n$extra.ends" text] != 1} {error "no .ends in $f"}
    eslice::spit $f $text
    lassign [::t32::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {samples equal: typ 0/*, slow 0/*undecided*}}

test extsim-4.4 {a missing extracted netlist fails} -body {
    set dir [::t32::copy extsim_nonet]
    file delete [file join $dir build dice_latch ext dice_latch.spice]
    lassign [::t32::check $dir] v fig code
    list $v $code $fig
} -result {FAIL 1 {cannot run: the ext view of dice_latch lacks its file build/dice_latch/ext/dice_latch.spice; run eslice::views dice_latch}}

test extsim-4.5 {a missing Verilog model fails} -body {
    set dir [::t32::copy extsim_nomodel]
    file delete [file join $dir build dice_latch dice_latch.v]
    lassign [::t32::check $dir] v fig code
    list $v $code $fig
} -result {FAIL 1 {cannot run: the verilog view of dice_latch lacks its file build/dice_latch/dice_latch.v; run eslice::views dice_latch}}

test extsim-4.6 {a missing vector file fails} -body {
    set dir [::t32::copy extsim_novec]
    file delete [file join $dir bench vectors dice_latch.vec]
    lassign [::t32::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: missing *dice_latch.vec}}

test extsim-4.7 {a netlist carrying pre_layout=1 (not extracted) is refused} -body {
    set dir [::t32::copy extsim_prelayout]
    set f [file join $dir build dice_latch ext dice_latch.spice]
    eslice::spit $f [string map {pre_layout=0 pre_layout=1} [eslice::slurp $f]]
    lassign [::t32::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: a MOS of * is not marked pre_layout=0}}

# --- F8: an inner node cut (eslice specification, section 11) -------------

test extsim-5.1 {F8: X1 cut from the output inverter, leaf rebuilt and extracted: FAIL} -body {
    set dir [::etest::copy extsim_F8]
    ::etest::patch $dir F8_x1_output_wire_cut.patch
    ::etest::build_design
    set r [::etest::magic $dir {
        eslice::leaf dice_latch
        eslice::views dice_latch -only ext
        # The model of the unpatched cell, with its stamp and source.
        foreach f {dice_latch.v verilog.stamp dice_latch_typ_1p20V_25C.lib} {
            file copy [file join {@MAIN@} build dice_latch $f] [file join $eslice::root build dice_latch $f]
        }
        eslice::check dice_latch -only 7.3
    } f8]
    set out [dict get $r out]
    set fig ""
    regexp -line {^7\.3\s+extsim\s+dice_latch\s+(?:PASS|FAIL)\s+(.*)$} $out -> fig
    list [::etest::verdict $out 7.3] [dict get $r code] $fig
} -match glob -result {FAIL 1 {samples equal: typ *, slow *; first difference: *}}

# --- the tile reg1x2 ------------------------------------------------------

test extsim-6.1 {reg1x2: the real check passes at typ and slow} -body {
    lassign [::t32::check [::t32::copy extsim_reg_real] check reg1x2] v fig code
    list $v $code [regexp {^(\d+)/\1 samples equal at typ and slow$} $fig -> n] \
        [expr {[info exists n] && $n >= 50}] $fig
} -match glob -result {PASS 0 1 1 *}

test extsim-6.2 {reg1x2: a model with bit 1 wrong fails on Q[1] alone} -body {
    set dir [::t32::copy extsim_reg_bit1]
    file copy -force [file join $::t32::cases reg1x2_bit1_wrong.v] [file join $dir build reg1x2 reg1x2.v]
    lassign [::t32::check $dir check reg1x2] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {samples equal: typ *, slow *; outputs that differ: Q\[1\]; first difference: typ * Q\[1\]: *; slow * Q\[1\]: *}}

cleanupTests
