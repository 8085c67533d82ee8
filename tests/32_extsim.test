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

test extsim-2.1 {the real check passes in the sign-off: every sample equal at typ and slow} -body {
    lassign [::etest::signoff_one dice_latch 7.3 extsim] v fig
    list $v [regexp {^(\d+)/\1 samples equal at typ and slow$} $fig -> n] \
        [expr {[info exists n] && $n >= 40}] $fig
} -match glob -result {PASS 1 1 *}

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

# --- logs read line by line -------------------------------------------------

# A vvp log of the dice_latch vectors: one sample line per sampled row
# (Q = 1 each), END, and vvp's $finish line at 64000 ps; EXTRA is put
# before END.  NAMES: the samples asked for.
proc ::t32::vvp_case {{extra {}}} {
    set vec [eslice::checks::extsim::read_vectors [file join $::etest::root bench vectors dice_latch.vec]]
    set names {}
    set t ""
    foreach s [eslice::checks::extsim::samples $vec] {
        lassign $s row time
        lappend names [list $row $time Q]
        append t "S $row Q 1\n"
    }
    append t $extra "END\n/x/eslice_extsim_tb.v:240: \$finish called at [dict get $vec end_ps] (1ps)\n"
    return [list $names $t [dict get $vec end_ps]]
}

test extsim-7.1 {the planted vvp log reads (the cases below differ from it in one line)} -body {
    lassign [::t32::vvp_case] names text end
    set r [eslice::checks::extsim::read_vvp $text $names $end planted]
    list [expr {[llength $r] == [llength $names]}] [lsort -unique [lmap x $r {lindex $x 3}]]
} -result {1 1}

test extsim-7.2 {an unparsed line in the vvp log fails} -body {
    lassign [::t32::vvp_case "VCD info: dumping is off\n"] names text end
    eslice::checks::extsim::read_vvp $text $names $end planted
} -returnCodes error -match glob -result {extsim: unparsed line * of the Verilog run: VCD info: dumping is off (log planted)}

test extsim-7.3 {a sample not asked for in the vvp log fails} -body {
    lassign [::t32::vvp_case "S 9999 Q 1\n"] names text end
    eslice::checks::extsim::read_vvp $text $names $end planted
} -returnCodes error -result {extsim: the Verilog run gave sample Q at row 9999, not asked for (log planted)}

test extsim-7.4 {a vvp log without one sample fails, naming it} -body {
    lassign [::t32::vvp_case] names text end
    set first [lindex $names 0 0]
    eslice::checks::extsim::read_vvp [regsub -line "^S $first Q 1\n" $text ""] $names $end planted
} -returnCodes error -match glob -result {extsim: Verilog gave no sample Q at row * (log planted)}

test extsim-7.5 {a vvp log that ends before the vectors' end time fails} -body {
    lassign [::t32::vvp_case] names text end
    eslice::checks::extsim::read_vvp [string map [list "called at $end" "called at 2000"] $text] $names $end planted
} -returnCodes error -result {extsim: the Verilog run did not reach its end once at 64000 ps (log planted)}

test extsim-7.6 {a model that prints a line of its own fails 7.3, naming the line} -body {
    set dir [::t32::copy extsim_chatty]
    set f [file join $dir build dice_latch dice_latch.v]
    set text [eslice::slurp $f]
    set at [string last endmodule $text]
    set extra [eslice::slurp [file join $::t32::cases chatty_display.v]]
    eslice::spit $f [string replace $text $at $at+8 "${extra}endmodule"]
    lassign [::t32::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: extsim: unparsed line 1 of the Verilog run: dice_latch model: ready (log *vvp.log)}}

# An ngspice log of the deck's measures S0 and S1 (values 1.2 and 0),
# with EXTRA lines put after the circuit title.
proc ::t32::spice_log {{extra {}} {meas {}}} {
    if {$meas eq {}} {set meas "s0_q                =  1.200000e+00\ns1_q                =  7.108154e-08\n"}
    return [string cat "\nNote: No compatibility mode selected!\n\n\n" \
        "Circuit: * eslice check 7.3 (extracted simulation): dice_latch at typ\n\n" $extra \
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n" \
        "Using SPARSE 1.3 as Direct Linear Solver\n\nInitial Transient Solution\n--------------------------\n\n" \
        "Node                                   Voltage\n----                                   -------\n" \
        "vdd                                        1.2\nout_q                              7.10815e-08\n\n" \
        " Reference value :  0.00000e+00\r Reference value :  5.97000e-09\r\n" \
        "No. of Data Rows : 3599\n\n  Measurements for Transient Analysis\n\n" $meas "\n\n" \
        "Total analysis time (seconds) = 3.89113\n\nTotal elapsed time (seconds) = 4.461 \n\n" \
        "Total DRAM available = 24103.629 MB.\nDRAM currently available = 21178.133 MB.\n" \
        "Maximum ngspice program size =   23.629 MB.\nCurrent ngspice program size =   17.043 MB.\n\n" \
        "Shared ngspice pages =   10.484 MB.\nText (code) pages =    6.340 MB.\nStack = 0 bytes.\n" \
        "Library pages =    6.781 MB.\n\n"]
}

test extsim-7.7 {the planted ngspice log reads (the cases below differ from it in one part)} -body {
    eslice::ngspice_log planted [::t32::spice_log] {s0_q s1_q}
} -result {s0_q 1.200000e+00 s1_q 7.108154e-08}

test extsim-7.8 {a warning in the ngspice log fails, naming the line} -body {
    eslice::ngspice_log planted \
        [::t32::spice_log "Warning: Value of resistor r9 is too small, set to 1.000000e-12\n"] {s0_q s1_q}
} -returnCodes error -result {planted: unparsed line 7 of the ngspice log: Warning: Value of resistor r9 is too small, set to 1.000000e-12}

test extsim-7.9 {an ngspice log without one measure (a missing sample) fails} -body {
    eslice::ngspice_log planted [::t32::spice_log {} "s0_q                =  1.200000e+00\n"] {s0_q s1_q}
} -returnCodes error -result {planted: no measure s1_q in the ngspice log (a missing sample)}

test extsim-7.10 {a measure twice, a measure not in the deck, and a measure that is not a number fail} -body {
    set out {}
    foreach meas [list "s0_q = 1.2\ns1_q = 0.0\ns1_q = 1.2\n" "s0_q = 1.2\ns1_q = 0.0\ns7_q = 1.2\n" \
                      "s0_q = 1.2\ns1_q = failed\n"] {
        catch {eslice::ngspice_log planted [::t32::spice_log {} $meas] {s0_q s1_q}} e
        lappend out $e
    }
    join $out \n
} -result {planted: measure s1_q twice in the ngspice log (line 26)
planted: ngspice log line 26 measures 's7_q', not one of the deck's
planted: measure s1_q is 'failed', not a number (line 25)}

test extsim-7.11 {an ngspice log with no data rows (the transient did not run) fails} -body {
    eslice::ngspice_log planted \
        [regsub -line {^No\. of Data Rows : 3599$} [::t32::spice_log] ""] {s0_q s1_q}
} -returnCodes error -result {planted: the ngspice log gives no count of data rows (the transient did not run)}

test extsim-7.12 {a garbled progress line and a garbled initial-solution row fail} -body {
    set a [catch {eslice::ngspice_log planted \
        [string map {"Reference value :  5.97000e-09" "Reference value :  5.97 e-09"} [::t32::spice_log]] {s0_q s1_q}} e1]
    set b [catch {eslice::ngspice_log planted \
        [string map {"out_q                              7.10815e-08" "out_q   7.1 V"} [::t32::spice_log]] {s0_q s1_q}} e2]
    list $a $e1 $b $e2
} -result {1 {planted: unparsed line 19 of the ngspice log: Reference value :  5.97 e-09} 1 {planted: unparsed line 17 in the initial solution of the ngspice log: out_q   7.1 V}}

test extsim-7.13 {an extracted netlist that makes ngspice warn fails 7.3, naming the warning} -body {
    set dir [::t32::copy extsim_warn]
    set f [file join $dir build dice_latch ext dice_latch.spice]
    set text [eslice::slurp $f]
    set extra [eslice::slurp [file join $::t32::cases zero_resistor.spice]]
    if {[regsub -nocase {\n\.ends} $text "\n$extra.ends" text] != 1} {error "no .ends in $f"}
    eslice::spit $f $text
    lassign [::t32::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: extsim: ngspice reported: Warning: Value of resistor r.xdut.rtest_z is too small, set to 1.000000e-12 (log *extsim.log)}}

test extsim-7.14 {a comparison of no samples, or without a corner, is an error, never all equal} -body {
    set a [catch {eslice::checks::extsim::judge [eslice::checks::extsim::compare {typ {} slow {}} {}] {typ slow}} e1]
    set one {{0 999 Q 1 1.2}}
    set b [catch {eslice::checks::extsim::judge [eslice::checks::extsim::compare [list typ $one] {{0 999 Q 1}}] {typ slow}} e2]
    set c [eslice::checks::extsim::judge [eslice::checks::extsim::compare [list typ $one slow $one] {{0 999 Q 1}}] {typ slow}]
    list $a $e1 $b $e2 $c
} -result {1 {extsim: 0 samples compared at typ and slow, not at typ and slow} 1 {extsim: 1 samples compared at typ, not at typ and slow} {1 {1/1 samples equal at typ and slow}}}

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

test extsim-6.1 {reg1x2: the real check passes in the sign-off at typ and slow} -body {
    lassign [::etest::signoff_one reg1x2 7.3 extsim] v fig
    list $v [regexp {^(\d+)/\1 samples equal at typ and slow$} $fig -> n] \
        [expr {[info exists n] && $n >= 50}] $fig
} -match glob -result {PASS 1 1 *}

test extsim-6.2 {reg1x2: a model with bit 1 wrong fails on Q[1] alone} -body {
    set dir [::t32::copy extsim_reg_bit1]
    file copy -force [file join $::t32::cases reg1x2_bit1_wrong.v] [file join $dir build reg1x2 reg1x2.v]
    lassign [::t32::check $dir check reg1x2] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {samples equal: typ *, slow *; outputs that differ: Q\[1\]; first difference: typ * Q\[1\]: *; slow * Q\[1\]: *}}

cleanupTests
