# The Liberty and Verilog views and their checks (eslice specification,
# sections 6, 7 and 9):
#   7.4 libread   OpenSTA reads every Liberty file clean
#   7.5 libregen  committed against regenerated: within 1 % or 0.5 ps
#   7.8 specify   the Verilog specify delays equal their Liberty values
# The characterizer itself must fail closed on a bad netlist.  Every
# Liberty entry type against independent simulations is
# tests/41_libsim.test.
#
# Test inputs: the base files tests/cases/liberty/dice_latch_*.lib and
# dice_latch.v (a characterization of dice_latch by char/eslice_char.py and
# its model by char/verilog_model.py), syntax_error.lib, the netlists
# bad_*.spice; the variants that the tests write also go to
# tests/cases/liberty/.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::t33 {
    variable root $::etest::root
    variable cases [file join $::etest::root tests cases liberty]
    variable work [file join $::etest::root build tests liberty]
    variable typ [file join $cases dice_latch_typ_1p20V_25C.lib]
    variable slow [file join $cases dice_latch_slow_1p08V_125C.lib]
    variable model [file join $cases dice_latch.v]
}
file mkdir $::t33::work

# ---------------------------------------------------------------------------
# Variants of the base files
# ---------------------------------------------------------------------------

# The flat entries of a Liberty file (the check's own reader).
proc ::t33::entries {f} {
    return [eslice::lib::flatten [eslice::lib::read $f]]
}

# The path of the first entry whose path matches PATTERN (glob).
proc ::t33::path {f pattern} {
    foreach k [dict keys [::t33::entries $f]] {
        if {[string match $pattern $k]} {return $k}
    }
    error "no entry $pattern in $f"
}

# Write tests/cases/liberty/NAME: the text of BASE with the number at
# PATH (an entry of the check's reader) replaced by NEW.  The number's text
# must occur exactly once in the file.
proc ::t33::with_number {name base path new} {
    set old [lindex [dict get [::t33::entries $base] $path] 1]
    set text [eslice::slurp $base]
    set re "(\[\" ,(\])[string map {. \\.} $old](?=\[\", ;)\])"
    if {[regexp -all $re $text] != 1} {
        error "the number $old does not occur exactly once in $base"
    }
    regsub $re $text "\\1$new" text
    set out [file join $::t33::cases $name]
    eslice::spit $out $text
    return $out
}

# Write tests/cases/liberty/NAME: BASE with the text matching RE replaced
# by SUB (once; the pattern must match).
proc ::t33::with_text {name base re sub} {
    set text [eslice::slurp $base]
    if {![regsub $re $text $sub text]} {error "pattern $re not in $base"}
    set out [file join $::t33::cases $name]
    eslice::spit $out $text
    return $out
}

# Verdict of check 7.5 over both corners for a regenerated typ and slow.
proc ::t33::regen {typ slow} {
    return [eslice::checks::libregen_files [list \
        [list typ $::t33::typ $typ] [list slow $::t33::slow $slow]]]
}

# ---------------------------------------------------------------------------
# 7.4 libread
# ---------------------------------------------------------------------------

test liberty-1.1 {7.4: sta reads the base typ and slow files clean} -body {
    eslice::checks::libread_files dice_latch [list $::t33::typ $::t33::slow] $::t33::work/lr1
} -result {1 {2 files read clean by sta}}

test liberty-1.2 {7.4: a Liberty file with a syntax error fails, naming sta's error} -body {
    eslice::checks::libread_files dice_latch \
        [list $::t33::typ [file join $::t33::cases syntax_error.lib]] $::t33::work/lr2
} -match glob -result {0 {1 of 2 files not clean; first: *syntax_error.lib: sta failed: Error: * syntax error}}

test liberty-1.3 {7.4: a missing Liberty file fails} -body {
    eslice::checks::libread_files dice_latch \
        [list [file join $::t33::cases no_such_file.lib] $::t33::slow] $::t33::work/lr3
} -match glob -result {0 {1 of 2 files not clean; first: missing *no_such_file.lib}}

test liberty-1.4 {7.4: a file that sta reads with a warning fails (only the slow file is bad)} -body {
    set f [::t33::with_text warn_slow.lib $::t33::slow {timing_sense : positive_unate;} \
               {timing_sense : positive_unatex;}]
    eslice::checks::libread_files dice_latch [list $::t33::typ $f] $::t33::work/lr4
} -match glob -result {0 {1 of 2 files not clean; first: *warn_slow.lib: Warning *unknown timing_sense positive_unatex.}}

test liberty-1.5 {7.4: a file without the cell fails} -body {
    set f [::t33::with_text other_cell.lib $::t33::typ {cell \(dice_latch\)} {cell (other_latch)}]
    eslice::checks::libread_files dice_latch [list $f] $::t33::work/lr5
} -match glob -result {0 {1 of 1 files not clean; first: *other_cell.lib: sta found 0 cells dice_latch}}

# ---------------------------------------------------------------------------
# 7.5 libregen
# ---------------------------------------------------------------------------

# A large figure (1 % > 0.5 ps): E->Q cell_fall at the largest slew and load.
proc ::t33::big {f} {
    return [::t33::path $f {*/timing(E,rising_edge)/cell_fall(*)/values\[3,3\]}]
}
# A small figure (1 % < 0.5 ps): D->Q rise_transition at the least slew and load.
proc ::t33::small {f} {
    return [::t33::path $f {*/timing(D,combinational)/rise_transition(*)/values\[1,1\]}]
}
proc ::t33::value {f path} {
    return [lindex [dict get [::t33::entries $f] $path] 1]
}
# The base value at PATH times FACTOR, or plus DELTA ns, as Liberty text.
proc ::t33::scaled {f path factor} {
    return [format %.6g [expr {[::t33::value $f $path] * $factor}]]
}
proc ::t33::shifted {f path delta} {
    return [format %.6g [expr {[::t33::value $f $path] + $delta}]]
}

test liberty-2.1 {7.5: identical files pass} -body {
    ::t33::regen $::t33::typ $::t33::slow
} -match glob -result {1 {typ PASS: all * figures equal; slow PASS: all * figures equal}}

foreach {id factor verdict} {2.2 1.009 1 2.3 1.011 0 2.4 0.991 1 2.5 0.989 0} {
    test liberty-$id "7.5: a large typ figure x$factor gives verdict $verdict (limit 1 %)" -body {
        set p [::t33::big $::t33::typ]
        set f [::t33::with_number regen_big_$factor.lib $::t33::typ $p \
                   [::t33::scaled $::t33::typ $p $factor]]
        lassign [::t33::regen $f $::t33::slow] ok fig
        list $ok [string match "*typ [expr {$verdict ? "PASS" : "FAIL"}]: *cell_fall*values\\\[3,3\\\]*slow PASS*" $fig]
    } -result [list $verdict 1]
}

foreach {id delta verdict} {2.6 0.0004 1 2.7 0.0006 0 2.8 -0.0004 1 2.9 -0.0006 0} {
    test liberty-$id "7.5: a small typ figure ${delta} ns off gives verdict $verdict (limit 0.5 ps)" -body {
        set p [::t33::small $::t33::typ]
        # 1 % of this value is below 0.4 ps, so the 0.5 ps floor is the limit
        if {0.01 * [::t33::value $::t33::typ $p] >= 0.0004} {error "not a small figure"}
        set f [::t33::with_number regen_small_$delta.lib $::t33::typ $p \
                   [::t33::shifted $::t33::typ $p $delta]]
        lassign [::t33::regen $f $::t33::slow] ok fig
        list $ok [string match "typ [expr {$verdict ? "PASS" : "FAIL"}]: *rise_transition*values\\\[1,1\\\]*slow PASS*" $fig]
    } -result [list $verdict 1]
}

test liberty-2.10 {7.5: only the typ corner off fails and names typ, slow passes} -body {
    set p [::t33::big $::t33::typ]
    set f [::t33::with_number regen_big_1.011.lib $::t33::typ $p [::t33::scaled $::t33::typ $p 1.011]]
    lassign [::t33::regen $f $::t33::slow] ok fig
    list $ok [regexp {^typ FAIL: .*; slow PASS: } $fig]
} -result {0 1}

test liberty-2.11 {7.5: only the slow corner off fails and names slow, typ passes} -body {
    set p [::t33::big $::t33::slow]
    set f [::t33::with_number regen_big_slow_1.011.lib $::t33::slow $p [::t33::scaled $::t33::slow $p 1.011]]
    lassign [::t33::regen $::t33::typ $f] ok fig
    list $ok [regexp {^typ PASS: .*; slow FAIL: } $fig]
} -result {0 1}

foreach {id factor verdict} {2.12 1.009 1 2.13 1.011 0} {
    test liberty-$id "7.5: a capacitance x$factor gives verdict $verdict (no 0.5 ps floor for a capacitance)" -body {
        set p [::t33::path $::t33::typ {*/pin(D)/rise_capacitance}]
        set f [::t33::with_number regen_cap_$factor.lib $::t33::typ $p \
                   [::t33::scaled $::t33::typ $p $factor]]
        lassign [::t33::regen $f $::t33::slow] ok fig
        list $ok [string match "*rise_capacitance*" $fig]
    } -result [list $verdict 1]
}

test liberty-2.14 {7.5: a table missing from the regenerated file fails} -body {
    set f [::t33::with_text regen_no_table.lib $::t33::typ \
               {(related_pin : "E";.*?)fall_transition \(TIMING_DELAY_3x3\) \{[^\}]*\}} {\1}]
    ::t33::regen $f $::t33::slow
} -match glob -result {0 {typ FAIL: regenerated file lacks */timing(E,rising_edge)/fall_transition(TIMING_DELAY_3x3)/*; slow PASS: *}}

test liberty-2.15 {7.5: a table missing from the committed file fails (an extra table)} -body {
    set f [::t33::with_text regen_no_table.lib $::t33::typ \
               {(related_pin : "E";.*?)fall_transition \(TIMING_DELAY_3x3\) \{[^\}]*\}} {\1}]
    eslice::checks::libregen_files [list [list typ $f $::t33::typ]]
} -match glob -result {0 {typ FAIL: committed file lacks */fall_transition(TIMING_DELAY_3x3)/*}}

test liberty-2.16 {7.5: a garbled (truncated) regenerated file fails} -body {
    set text [eslice::slurp $::t33::slow]
    set f [file join $::t33::cases regen_truncated.lib]
    eslice::spit $f [string range $text 0 [expr {[string length $text] / 2}]]
    ::t33::regen $::t33::typ $f
} -match glob -result {0 {typ PASS: *; slow FAIL: cannot parse *regen_truncated.lib: *}}

test liberty-2.17 {7.5: a missing regenerated file fails} -body {
    ::t33::regen [file join $::t33::cases no_such_file.lib] $::t33::slow
} -match glob -result {0 {typ FAIL: missing *no_such_file.lib; slow PASS: *}}

test liberty-2.18 {7.5: a changed word (timing sense) fails} -body {
    set f [::t33::with_text regen_sense.lib $::t33::typ {timing_sense : positive_unate;} \
               {timing_sense : negative_unate;}]
    ::t33::regen $f $::t33::slow
} -match glob -result {0 {typ FAIL: */timing_sense: 'positive_unate' committed, 'negative_unate' regenerated; slow PASS: *}}

# ---------------------------------------------------------------------------
# The largest deviation and the worst values written to Liberty, on unequal
# inputs in both orders
# ---------------------------------------------------------------------------

test liberty-4.1 {7.5: the largest deviation is the larger of two, in both orders} -body {
    set a {a 1.0 1.002 0}
    set b {b 1.0 1.008 0}
    list [lindex [eslice::checks::largest_deviation [list $a $b]] 1] \
         [lindex [eslice::checks::largest_deviation [list $b $a]] 1] \
         [format %.2f [lindex [eslice::checks::largest_deviation [list $a $b]] 0]]
} -result {b b 0.80}

test liberty-4.2 {7.5: the deviation is taken against its own limit (floor), in both orders} -body {
    # 0.3 ps on a 10 ps figure (limit 0.5 ps) against 0.5 % of 1 ns (limit 10 ps)
    set a {small 0.010 0.0103 0.0005}
    set b {big 1.0 1.005 0.0005}
    list [lindex [eslice::checks::largest_deviation [list $a $b]] 1] \
         [lindex [eslice::checks::largest_deviation [list $b $a]] 1]
} -result {small small}

test liberty-4.3 {characterizer: the worst values written to Liberty are the greatest, in both orders} -body {
    set py [file join $::t33::work worst.py]
    eslice::spit $py [string map [list @CHAR@ [file join $::t33::root char]] {
import sys
sys.path.insert(0, "@CHAR@")
import measure, experiments, libwrite
out = []
out.append(measure.worst([0.2, 0.3]) == 0.3 and measure.worst([0.3, 0.2]) == 0.3)
out.append(experiments.mpw_value([0.112, 0.121]) == 0.121 and experiments.mpw_value([0.121, 0.112]) == 0.121)
a = {"rise": [(0.011, "E"), (0.012, "!E")], "fall": [(0.010, "E"), (0.009, "!E")]}
b = {"rise": [(0.012, "!E"), (0.011, "E")], "fall": [(0.009, "!E"), (0.010, "E")]}
out.append(libwrite.pin_caps(a) == libwrite.pin_caps(b) == ((0.012 + 0.010) / 2, 0.012, 0.010))
print(" ".join(str(int(x)) for x in out))
}]
    exec [eslice::tool python3] $py
} -result {1 1 1}

# ---------------------------------------------------------------------------
# 7.8 specify
# ---------------------------------------------------------------------------

# The base model beside a Liberty folder holding LIB as the typ file.
proc ::t33::specify_with {vname vtext lib} {
    set d [file join $::t33::work spec_$vname]
    file delete -force $d
    file mkdir $d
    file copy $lib [file join $d dice_latch_typ_1p20V_25C.lib]
    set v [file join $::t33::cases $vname]
    eslice::spit $v $vtext
    return [eslice::checks::specify_pair dice_latch $v $d]
}

test liberty-3.1 {7.8: the base model's delays equal the base Liberty's} -body {
    ::t33::specify_with model_ok.v [eslice::slurp $::t33::model] $::t33::typ
} -result {1 {9 delays equal their Liberty values}}

test liberty-3.2 {7.8: one specify delay changed fails} -body {
    set text [eslice::slurp $::t33::model]
    regexp {\(D => Q\) = \(([0-9.]+),} $text -> d
    regsub {\(D => Q\) = \([0-9.]+,} $text "(D => Q) = ([format %.6g [expr {$d + 0.001}]]," text
    ::t33::specify_with model_dq.v $text $::t33::typ
} -match glob -result {0 {Q path: specify * Liberty *}}

test liberty-3.3 {7.8: a Liberty value changed under an unchanged model fails} -body {
    set p [::t33::path $::t33::typ {*/pin(E)/timing(E,min_pulse_width)/rise_constraint(*)/values\[1,2\]}]
    set lib [::t33::with_number spec_mpw.lib $::t33::typ $p [::t33::scaled $::t33::typ $p 1.5]]
    ::t33::specify_with model_ok.v [eslice::slurp $::t33::model] $lib
} -match glob -result {0 {Q width: specify * Liberty *}}

test liberty-3.4 {7.8: a model without a specify block fails} -body {
    set text [eslice::slurp $::t33::model]
    regsub {\n  specify\n.*\n  endspecify} $text "" text
    ::t33::specify_with model_nospec.v $text $::t33::typ
} -result {0 {no specify block for output Q}}

test liberty-3.5 {7.8: a model without its eslice-specify line fails} -body {
    set text [eslice::slurp $::t33::model]
    regsub {// eslice-specify:[^\n]*\n} $text "" text
    ::t33::specify_with model_noline.v $text $::t33::typ
} -match glob -result {0 {*has no eslice-specify line}}

test liberty-3.6 {7.8: a statement the check does not know fails} -body {
    set text [eslice::slurp $::t33::model]
    regsub {  endspecify} $text "    (E => Q) = (0.1, 0.1);\n  endspecify" text
    ::t33::specify_with model_extra.v $text $::t33::typ
} -result {0 {Q: unexpected statement in a specify block: (E => Q) = (0.1, 0.1)}}

test liberty-3.7 {7.8: a missing setuphold statement fails} -body {
    set text [eslice::slurp $::t33::model]
    regsub {\n    \$setuphold\(negedge E, negedge D[^\n]*} $text "" text
    ::t33::specify_with model_nohold.v $text $::t33::typ
} -result {0 {Q: no setuphold_neg statement}}

test liberty-3.8 {7.8: a missing model file fails} -body {
    eslice::checks::specify_pair dice_latch [file join $::t33::cases no_such.v] $::t33::cases
} -match glob -result {0 {missing *no_such.v}}

# ---------------------------------------------------------------------------
# The checks as registered, in a copy with built and committed files
# ---------------------------------------------------------------------------

proc ::t33::copy_with_views {tag} {
    set dir [::etest::copy $tag]
    set b [file join $dir build dice_latch]
    file mkdir $b [file join $dir views lib] [file join $dir views verilog]
    eslice::spit [file join $b cell.dict] "kind leaf slice dice_latch options {wn 0.30 wp 0.45}\n"
    foreach f [list $::t33::typ $::t33::slow] {
        file copy -force $f $b
        file copy -force $f [file join $dir views lib]
    }
    file copy -force $::t33::model $b
    file copy -force $::t33::model [file join $dir views verilog]
    return $dir
}

test liberty-6.1 {7.4, 7.5 and 7.8 as registered pass on equal built and committed files} -body {
    set dir [::t33::copy_with_views lib_ok]
    set r [::etest::magic $dir {eslice::check dice_latch -only {7.4 7.5 7.8}}]
    set out [dict get $r out]
    list [dict get $r code] [::etest::verdict $out 7.4] [::etest::verdict $out 7.5] \
        [::etest::verdict $out 7.8]
} -result {0 PASS PASS PASS}

test liberty-6.2 {7.4, 7.5 and 7.8 as registered fail without the committed typ Liberty} -body {
    set dir [::t33::copy_with_views lib_missing]
    file delete [file join $dir views lib dice_latch_typ_1p20V_25C.lib]
    set r [::etest::magic $dir {eslice::check dice_latch -only {7.4 7.5 7.8}}]
    set out [dict get $r out]
    list [dict get $r code] [::etest::verdict $out 7.4] [::etest::verdict $out 7.5] \
        [::etest::verdict $out 7.8] [regexp {missing views/lib/dice_latch_typ_1p20V_25C.lib} $out]
} -result {1 FAIL FAIL FAIL 1}

# ---------------------------------------------------------------------------
# The characterizer fails closed (typ corner only, to keep it short)
# ---------------------------------------------------------------------------

proc ::t33::charrun {netlist tag} {
    set out [file join $::t33::work char_$tag out]
    set wk [file join $::t33::work char_$tag work]
    file delete -force $out $wk
    set log [file join $::t33::work char_$tag.log]
    set code [eslice::run $log -ok {0 1} [eslice::tool python3] \
        [file join $::t33::root char eslice_char.py] \
        --desc [file join $::t33::root char cells dice_latch.json] \
        --netlist [file join $::t33::cases $netlist] --outdir $out --workdir $wk --corners typ]
    set msg ""
    regexp -line {^eslice_char: FAILED: .*$} [eslice::slurp $log] msg
    return [list $code [llength [glob -nocomplain -directory $out *.lib]] $msg]
}

test liberty-7.1 {characterizer: a netlist whose ports do not match the cell fails, no Liberty} -body {
    ::t33::charrun bad_ports.spice ports
} -match glob -result {1 0 {eslice_char: FAILED: *do not match the description*}}

test liberty-7.2 {characterizer: an ngspice error fails, no Liberty} -body {
    ::t33::charrun bad_model.spice model
} -match glob -result {1 0 {eslice_char: FAILED: typ corner: ngspice *}}

test liberty-7.3 {characterizer: a missing measurement (Q never follows D) fails, no Liberty} -body {
    ::t33::charrun bad_output.spice output
} -match glob -result {1 0 {eslice_char: FAILED: typ corner: *}}

cleanupTests
