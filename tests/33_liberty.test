# The Liberty and Verilog views and their checks (eslice specification,
# sections 6, 7 and 9):
#   7.4 libread   OpenSTA reads every Liberty file clean
#   7.5 libregen  committed against regenerated: within 1 % or 0.5 ps
#   7.8 specify   the Verilog specify delays equal their Liberty values
# (here on test inputs: each limit on each side, at each corner, each
# specify statement and bit alone, and inputs with nothing to compare,
# which fail; the same checks on the built design run in the sign-off,
# tests/25_signoff.test).  Every Liberty entry type against independent
# simulations is tests/41_libsim.test; the characterizer's own tests
# (failing closed, its least and greatest values, the stability of its
# constraints) are tests/40_char.test.
#
# Test inputs: the base files tests/cases/liberty/dice_latch_*.lib and
# dice_latch.v (a characterization of dice_latch by char/eslice_char.py and
# its model by char/verilog_model.py), syntax_error.lib; the variants that the tests write also go to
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
    return [eslice::checks::libregen_files dice_latch [list \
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

# The path of the entry matching PATTERN (glob) with the greatest (WHICH
# max) or least (min) value, read from F; the first in file order on a tie.
proc ::t33::extreme {f pattern which} {
    set best ""
    dict for {k v} [::t33::entries $f] {
        if {![string match $pattern $k]} continue
        set x [lindex $v 1]
        if {$best eq "" || ($which eq "max" ? $x > $bx : $x < $bx)} {
            set best $k
            set bx $x
        }
    }
    if {$best eq ""} {error "no entry $pattern in $f"}
    return $best
}
# A large figure (1 % > 0.5 ps): the greatest E->Q cell_fall value.
proc ::t33::big {f} {
    return [::t33::extreme $f {*/timing(E,rising_edge)/cell_fall(*)/values\[*\]} max]
}
# A small figure (1 % < 0.5 ps): the timing-table value of least
# magnitude.
proc ::t33::small {f} {
    set best ""
    dict for {k v} [::t33::entries $f] {
        lassign $v kind x floor
        if {$kind ne "num" || $floor == 0} continue
        if {$best eq "" || abs($x) < $bx} {
            set best $k
            set bx [expr {abs($x)}]
        }
    }
    if {$best eq ""} {error "no timing-table value in $f"}
    return $best
}
# The figure's place in a verdict: the path from its table on, as a glob
# pattern (cell_fall(TEMPLATE)/values[3,3] -> *cell_fall*values\[3,3\]*).
proc ::t33::where {path} {
    if {![regexp {/([a-z_]+)\([^/]*\)/values(\[\d+,\d+\])$} $path -> tab idx]} {
        error "not a table value: $path"
    }
    return "*$tab*values[string map {[ \\[ ] \\]} $idx]*"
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

# Verdict of check 7.5 with the regenerated file of CORNER replaced by F
# (the other corner's regenerated file equal to its committed one).
proc ::t33::regen_at {corner f} {
    if {$corner eq "typ"} {return [::t33::regen $f $::t33::slow]}
    return [::t33::regen $::t33::typ $f]
}
# The base file of CORNER.
proc ::t33::base {corner} {
    return [expr {$corner eq "typ" ? $::t33::typ : $::t33::slow}]
}
# The verdict text expected of one corner failing or passing, the other
# passing: a glob pattern naming the figure's place WHERE.
proc ::t33::corner_fig {corner verdict where} {
    set v [expr {$verdict ? "PASS" : "FAIL"}]
    if {$corner eq "typ"} {return "typ $v: ${where}; slow PASS: *"}
    return "typ PASS: *; slow $v: $where"
}

# A large figure 0.9 % and 1.1 % off, each side, at each corner alone.
foreach {id corner factor verdict} {
    2.2 typ 1.009 1  2.3 typ 1.011 0  2.4 typ 0.991 1  2.5 typ 0.989 0
    2.19 slow 1.009 1  2.11 slow 1.011 0  2.20 slow 0.991 1  2.21 slow 0.989 0
} {
    test liberty-$id "7.5: a large $corner figure x$factor gives verdict $verdict (limit 1 %), the other corner passes" -body {
        set b [::t33::base $corner]
        set p [::t33::big $b]
        set name [expr {$corner eq "typ" ? "regen_big_$factor.lib" : "regen_big_slow_$factor.lib"}]
        set f [::t33::with_number $name $b $p [::t33::scaled $b $p $factor]]
        lassign [::t33::regen_at $corner $f] ok fig
        list $ok [string match [::t33::corner_fig $corner $verdict [::t33::where $p]] $fig] $fig
    } -match glob -result [list $verdict 1 *]
}

# A small figure 0.4 ps and 0.6 ps off, each side, at each corner alone.
foreach {id corner delta verdict} {
    2.6 typ 0.0004 1  2.7 typ 0.0006 0  2.8 typ -0.0004 1  2.9 typ -0.0006 0
    2.22 slow 0.0004 1  2.23 slow 0.0006 0  2.24 slow -0.0004 1  2.25 slow -0.0006 0
} {
    test liberty-$id "7.5: a small $corner figure ${delta} ns off gives verdict $verdict (limit 0.5 ps), the other corner passes" -body {
        set b [::t33::base $corner]
        set p [::t33::small $b]
        # 1 % of this value is below 0.5 ps, so the 0.5 ps floor is the limit
        if {0.01 * abs([::t33::value $b $p]) >= 0.0005} {error "not a small figure"}
        set name [expr {$corner eq "typ" ? "regen_small_$delta.lib" : "regen_small_slow_$delta.lib"}]
        set f [::t33::with_number $name $b $p [::t33::shifted $b $p $delta]]
        lassign [::t33::regen_at $corner $f] ok fig
        list $ok [string match [::t33::corner_fig $corner $verdict [::t33::where $p]] $fig] $fig
    } -match glob -result [list $verdict 1 *]
}

test liberty-2.10 {7.5: only the typ corner off fails and names typ, slow passes} -body {
    set p [::t33::big $::t33::typ]
    set f [::t33::with_number regen_big_1.011.lib $::t33::typ $p [::t33::scaled $::t33::typ $p 1.011]]
    lassign [::t33::regen $f $::t33::slow] ok fig
    list $ok [regexp {^typ FAIL: .*; slow PASS: } $fig]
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
               {(related_pin : "E";.*?)fall_transition \([^)]*\) \{[^\}]*\}} {\1}]
    ::t33::regen $f $::t33::slow
} -match glob -result {0 {typ FAIL: regenerated file lacks */timing(E,rising_edge)/fall_transition(*)/*; slow PASS: *}}

test liberty-2.15 {7.5: a table missing from the committed file fails (an extra table)} -body {
    set f [::t33::with_text regen_no_table.lib $::t33::typ \
               {(related_pin : "E";.*?)fall_transition \([^)]*\) \{[^\}]*\}} {\1}]
    eslice::checks::libregen_files dice_latch [list [list typ $f $::t33::typ]]
} -match glob -result {0 {typ FAIL: committed file lacks */fall_transition(*)/*}}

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

# Tables and figures that are not numbers fail, even when both files hold
# the same text; so do a cell absent from both files, a cell without any
# timing table and an empty list of files.

# Check 7.5 on F as both the committed and the regenerated typ file.
proc ::t33::regen_same {f} {
    return [eslice::checks::libregen_files dice_latch [list [list typ $f $f]]]
}

foreach {id what new} {
    2.26 {a word} 0.29x
    2.27 {NaN} NaN
    2.28 {an infinity} Inf
} {
    test liberty-$id "7.5: $what in a values row, the same in both files, fails" -body {
        set p [::t33::big $::t33::typ]
        set f [::t33::with_number regen_row_[string map {" " _} $what].lib $::t33::typ $p $new]
        ::t33::regen_same $f
    } -match glob -result [list 0 "typ FAIL: */cell_fall(*)/values: table row '*$new*' is not a list of numbers"]
}

test liberty-2.29 {7.5: a word in an index_1 row of a table, the same in both files, fails} -body {
    set f [::t33::with_text regen_index.lib $::t33::typ \
               {(cell_rise \([^)]*\) \{\s*index_1 \(")[^",]*} {\1abc}]
    ::t33::regen_same $f
} -match glob -result {0 {typ FAIL: */cell_rise(*)/index_1: table row 'abc,*' is not a list of numbers}}

test liberty-2.30 {7.5: a word for a pin capacitance, the same in both files, fails} -body {
    set p [::t33::path $::t33::typ {*/pin(D)/capacitance}]
    set f [::t33::with_number regen_cap_word.lib $::t33::typ $p none]
    ::t33::regen_same $f
} -match glob -result {0 {typ FAIL: */pin(D)/capacitance: 'none' is not a number}}

test liberty-2.31 {7.5: a word for a leakage value, the same in both files, fails} -body {
    set f [::t33::with_text regen_leak_word.lib $::t33::typ {(leakage_power \(\) \{\s*value : )[^;]*} {\1high}]
    ::t33::regen_same $f
} -match glob -result {0 {typ FAIL: */leakage_power(*)/value: 'high' is not a number}}

test liberty-2.32 {7.5: files without the cell (the same in both) fail} -body {
    set f [::t33::with_text regen_no_cell.lib $::t33::typ {cell \(dice_latch\)} {cell (other_latch)}]
    ::t33::regen_same $f
} -result {0 {typ FAIL: committed file: no cell dice_latch}}

test liberty-2.33 {7.5: the cell absent from the regenerated file alone fails} -body {
    set f [::t33::with_text regen_no_cell.lib $::t33::typ {cell \(dice_latch\)} {cell (other_latch)}]
    eslice::checks::libregen_files dice_latch [list [list typ $::t33::typ $f]]
} -result {0 {typ FAIL: regenerated file: no cell dice_latch}}

test liberty-2.34 {7.5: a cell with no timing table (the same in both files) fails} -body {
    set f [file join $::t33::cases regen_no_timing.lib]
    eslice::spit $f "library (dice_latch_typ_1p20V_25C) {\n  cell (dice_latch) {\n    area : 7.5;\n    pin (D) {\n      direction : input;\n      capacitance : 0.001;\n    }\n  }\n}\n"
    ::t33::regen_same $f
} -result {0 {typ FAIL: committed file: no timing table of cell dice_latch}}

test liberty-2.35 {7.5 and 7.4: an empty list of files fails} -body {
    list [eslice::checks::libregen_files dice_latch {}] \
        [eslice::checks::libread_files dice_latch {} $::t33::work/lr0]
} -result {{0 {no Liberty files to compare}} {0 {no Liberty files to read}}}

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

# The pattern of each specify statement, its values as groups.
set ::t33::num {(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
array set ::t33::stmt [list \
    path          "\\(D => Q\\) = \\($::t33::num, $::t33::num\\);" \
    epath         "\\(posedge E => \\(Q : D\\)\\) = \\($::t33::num, $::t33::num\\);" \
    setuphold_pos "\\\$setuphold\\(negedge E, posedge D, $::t33::num, $::t33::num, notifier\\);" \
    setuphold_neg "\\\$setuphold\\(negedge E, negedge D, $::t33::num, $::t33::num, notifier\\);" \
    width         "\\\$width\\(posedge E, $::t33::num, 0, notifier\\);"]

# TEXT with value POS (1 or 2) of statement KEY changed by one unit of its
# sixth significant digit (the least change the model's six digits can
# show) times SIGN, in the first module after offset START.  Returns
# {text old new}.
proc ::t33::spec_edit {text key pos sign {start 0}} {
    if {![regexp -start $start -indices $::t33::stmt($key) $text -> i1 i2]} {
        error "no $key statement in the model"
    }
    lassign [set i$pos] a b
    set old [string range $text $a $b]
    set unit [expr {10.0 ** (floor(log10(abs($old))) - 5)}]
    set new [format %.6g [expr {$old + $sign * $unit}]]
    return [list [string replace $text $a $b $new] $old $new]
}

# Each value of each statement of the base model one unit of its last
# digit off, up and down: that value alone fails, naming its statement.
set ::t33::k 8
foreach {key pos} {path 1 path 2 epath 1 epath 2 setuphold_pos 1 setuphold_pos 2
                   setuphold_neg 1 setuphold_neg 2 width 1} {
    foreach sign {1 -1} {
        test liberty-3.[incr ::t33::k] "7.8: value $pos of the $key statement changed by [expr {$sign > 0 ? "+" : "-"}]1 in its sixth digit fails, naming $key" -body {
            lassign [::t33::spec_edit [eslice::slurp $::t33::model] $key $pos $sign] text old new
            lassign [::t33::specify_with model_${key}_${pos}_$sign.v $text $::t33::typ] ok fig
            set lib [expr {[regexp {Liberty (\S+)$} $fig -> l] ? $l : ""}]
            list $ok [string match "Q $key: specify $new, Liberty *" $fig] \
                [expr {$lib ne "" && abs($lib - $old) <= 1e-9 * abs($old)}] $fig
        } -match glob -result {0 1 1 *}
    }
}

test liberty-3.27 {7.8: a Liberty cell with no output pin fails, though the model has its block} -body {
    set lib [::t33::with_text spec_no_output.lib $::t33::typ {direction : "output";} {direction : "input";}]
    ::t33::specify_with model_ok.v [eslice::slurp $::t33::model] $lib
} -result {0 {the Liberty cell dice_latch has no output pin (direction : output)}}

test liberty-3.28 {7.8: no output pin and no specify block fails (nothing to compare)} -body {
    set lib [::t33::with_text spec_no_output.lib $::t33::typ {direction : "output";} {direction : "input";}]
    set text [eslice::slurp $::t33::model]
    regsub {\n  specify\n.*\n  endspecify} $text "" text
    ::t33::specify_with model_nospec.v $text $lib
} -result {0 {the Liberty cell dice_latch has no output pin (direction : output)}}

test liberty-3.29 {7.8: a specify block for a pin that is not an output fails} -body {
    set text [string map {{// eslice-pins: D=D E=E Q=Q} {// eslice-pins: D=D E=E Q=D}} [eslice::slurp $::t33::model]]
    ::t33::specify_with model_q_input.v $text $::t33::typ
} -result {0 {D: a specify block for a pin that is not an output of the Liberty cell}}

test liberty-3.30 {7.8: two specify blocks for one output fail} -body {
    set text [eslice::slurp $::t33::model]
    if {![regexp {`celldefine\nmodule dice_latch .*?endmodule\n} $text m]} {error "no module"}
    append text [string map {{module dice_latch } {module dice_latch_again }} $m]
    ::t33::specify_with model_twice.v $text $::t33::typ
} -result {0 {Q: two specify blocks}}

# reg1x2's committed model and typ Liberty (views/), read only: a variant
# of the model is written to tests/cases/liberty/ and checked against them.
proc ::t33::specify_reg {vname vtext} {
    set v [file join $::t33::cases $vname]
    eslice::spit $v $vtext
    return [eslice::checks::specify_pair reg1x2 $v [file join $::t33::root views lib]]
}
set ::t33::regmodel [file join $::t33::root views verilog reg1x2.v]

test liberty-3.31 {7.8: reg1x2's committed model passes against its committed Liberty} -body {
    ::t33::specify_reg reg_ok.v [eslice::slurp $::t33::regmodel]
} -match regexp -result {^1 {\d+ delays equal their Liberty values}$}

test liberty-3.32 {7.8: only bit 1's E arc changed (last digit) fails, naming Q[1]; bit 0 is the same statement unchanged} -body {
    set text [eslice::slurp $::t33::regmodel]
    set at [string first {Q=Q[1]} $text]
    if {$at < 0} {error "no bit 1 module"}
    lassign [::t33::spec_edit $text epath 2 1 $at] text old new
    lassign [::t33::specify_reg reg_bit1_epath.v $text] ok fig
    list $ok [string match "Q\\\[1\\\] epath: specify $new, Liberty *" $fig] $fig
} -match glob -result {0 1 *}

test liberty-3.33 {7.8: only bit 0's setuphold statement changed fails, naming Q[0]} -body {
    set text [eslice::slurp $::t33::regmodel]
    set at [string first {Q=Q[0]} $text]
    if {$at < 0} {error "no bit 0 module"}
    lassign [::t33::spec_edit $text setuphold_neg 1 -1 $at] text old new
    lassign [::t33::specify_reg reg_bit0_setup.v $text] ok fig
    list $ok [string match "Q\\\[0\\\] setuphold_neg: specify $new, Liberty *" $fig] $fig
} -match glob -result {0 1 *}

test liberty-3.34 {7.8: reg1x2 without bit 1's specify block fails, naming Q[1]} -body {
    set text [eslice::slurp $::t33::regmodel]
    set at [string first {Q=Q[1]} $text]
    set a [string first "  specify\n" $text $at]
    set b [string first "  endspecify\n" $text $at]
    if {$at < 0 || $a < 0 || $b < 0} {error "no bit 1 specify block"}
    set text [string replace $text $a [expr {$b + [string length "  endspecify\n"] - 1}] ""]
    ::t33::specify_reg reg_no_bit1.v $text
} -result {0 {no specify block for output Q[1]}}

# ---------------------------------------------------------------------------
# The checks as registered, in a copy with built and committed files
# ---------------------------------------------------------------------------

proc ::t33::copy_with_views {tag} {
    set dir [::etest::copy $tag]
    # The built views with their stamps (eslice::fresh), then the files
    # under test in place of the built Liberty and Verilog.
    ::etest::copy_views $dir dice_latch
    set b [file join $dir build dice_latch]
    file mkdir $b [file join $dir views lib] [file join $dir views verilog]
    foreach f [list $::t33::typ $::t33::slow] {
        file copy -force $f $b
        file copy -force $f [file join $dir views lib]
    }
    file copy -force $::t33::model $b
    file copy -force $::t33::model [file join $dir views verilog]
    # The model under test is read from the Liberty under test.
    ::etest::restamp $dir dice_latch verilog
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

cleanupTests
