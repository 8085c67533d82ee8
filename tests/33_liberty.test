# The Liberty and Verilog views and their checks (eslice specification,
# sections 6, 7 and 9):
#   7.4 libread   OpenSTA reads every Liberty file clean
#   7.5 libregen  committed against regenerated: within 1 % or 0.5 ps
#   7.8 specify   the Verilog specify delays equal their Liberty values
# and an independent sanity check of every Liberty entry type of dice_latch
# (typ corner, Magic-extracted netlist) against short ngspice decks written
# here, sharing no code with the characterizer (char/): D->Q and E->Q
# delays and transitions, setup and hold (a run just inside each value
# must pass its criterion, a run just outside must fail it), the minimum
# pulse width, the input pin capacitances and the leakage.  The
# characterizer itself must fail closed on a bad netlist.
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
    variable vdd 1.2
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

# ---------------------------------------------------------------------------
# Independent simulations of each Liberty entry type (dice_latch, typ)
# ---------------------------------------------------------------------------

# The Magic-extracted netlist of dice_latch: from the shared build of the
# simulation tests when there is one, else built here in a copy.
proc ::t33::netlist {} {
    if {[info exists ::esim_base]} {
        set n [file join $::esim_base build dice_latch ext dice_latch.spice]
        if {[file exists $n]} {return $n}
    }
    if {[info exists ::t33::built]} {return $::t33::built}
    set dir [::etest::copy lib_sim]
    set r [::etest::magic $dir {
        eslice::leaf dice_latch
        eslice::views dice_latch -only ext
    } build]
    set n [file join $dir build dice_latch ext dice_latch.spice]
    if {[dict get $r code] != 0 || ![file exists $n]} {
        error "building the extracted netlist of dice_latch failed:\n[dict get $r out]"
    }
    set ::t33::built $n
    return $n
}

# The committed typ Liberty of dice_latch, which the independent runs
# check; other files (planted errors) are checked by the same procedures.
set ::t33::committed [file join $::t33::root views lib dice_latch_typ_1p20V_25C.lib]

# Pins of the cell in Liberty file F (the check's reader).
proc ::t33::pins {f} {
    return [eslice::checks::specify_pins [eslice::lib::read $f] dice_latch]
}
proc ::t33::lib {f pin related type table x1 {x2 ""}} {
    set tg [eslice::checks::specify_timing [dict get [::t33::pins $f] $pin] $related $type]
    return [eslice::checks::specify_point $tg $table $x1 $x2]
}
proc ::t33::pinattr {f pin name} {
    foreach it [dict get [dict get [::t33::pins $f] $pin] items] {
        if {[lindex $it 0] eq "attr" && [lindex $it 1] eq $name} {return [lindex $it 2]}
    }
    error "pin $pin has no $name"
}

# Run a deck (its body of sources and instances, its control lines) in the
# test folder; returns the ngspice measures as a dict.  A measure that
# failed is absent.
proc ::t33::spice {name body control tstop} {
    set key "$body\n$control"
    if {[info exists ::t33::done($key)]} {return $::t33::done($key)}
    set d $::t33::work
    set init [eslice::kitfile libs.tech ngspice .spiceinit]
    eslice::spit [file join $d .spiceinit] "[eslice::slurp $init]\nset num_threads=1\n"
    eslice::spit [file join $d $name.sp] "* 33_liberty independent check: $name
.lib cornerMOSlv.lib mos_tt
.include [::t33::netlist]
.temp 25
VDD vdd 0 $::t33::vdd
$body
.control
$control
.endc
.end
"
    # PDK is given through env(1) on the command line; eslice::run's -env
    # would give it as well (tests/00_harness.test, harness-0.6 and 0.9)
    eslice::run [file join $d $name.log] -dir $d [eslice::tool env] PDK=ihp-sg13g2 \
        [eslice::tool ngspice] -b $name.sp
    set r [dict create]
    foreach l [split [eslice::slurp [file join $d $name.log]] \n] {
        # a measure that finds no crossing is absent from the result;
        # any other error is an error
        if {[regexp {^Error: measure\s+(\w+)\s} $l]} continue
        if {[regexp -nocase {\merror\M} $l]} {error "ngspice: $l"}
        if {[regexp {^(\w+)\s+=\s+(\S+)} $l -> k v]} {dict set r $k $v}
        if {[regexp {^(i\(\w+\))\s+=\s+(\S+)} $l -> k v]} {dict set r $k $v}
    }
    set ::t33::done($key) $r
    return $r
}

# A PWL of linear ramps: V0 (0 or 1), then edges {t50_ns slew_ns level}.
# The ramp is linear with the given 20 %-80 % time.
proc ::t33::ramps {v0 edges} {
    set vdd $::t33::vdd
    if {[llength $edges] == 0} {return [expr {$v0 * $vdd}]}
    set pts [list 0 [expr {$v0 * $vdd}]]
    foreach e $edges {
        lassign $e t s lev
        set h [expr {$s / 1.2}]
        lappend pts [format %.6fn [expr {$t - $h}]] [expr {(1 - $lev) * $vdd}] \
            [format %.6fn [expr {$t + $h}]] [expr {$lev * $vdd}]
    }
    return "PWL($pts)"
}

# The inverter-shaped edge that the Liberty header documents, built here
# from that description alone: an inverter of 0.74 um NMOS and 1.12 um
# PMOS (L 0.13 um) driven by a 5 ps ramp into 50 fF; its output, taken
# between 0.2 % and 99.8 % and sampled every 2 % of the swing, is
# stretched so that its 20 %-80 % time is the slew.
proc ::t33::shape {} {
    if {[info exists ::t33::shape(rise)]} return
    set vdd $::t33::vdd
    set d $::t33::work
    eslice::spit [file join $d shape33.sp] "* 33_liberty: inverter edge
.lib cornerMOSlv.lib mos_tt
.temp 25
VVDD vdd 0 $vdd
VA a 0 PWL(0 0 100p 0 105p $vdd 3100p $vdd 3105p 0)
XN y a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
CY y 0 50f
.control
tran 0.1p 6n 0 0.5p
wrdata shape33.txt v(y)
.endc
.end
"
    eslice::spit [file join $d .spiceinit] \
        "[eslice::slurp [eslice::kitfile libs.tech ngspice .spiceinit]]\nset num_threads=1\n"
    eslice::run [file join $d shape33.log] -dir $d [eslice::tool env] PDK=ihp-sg13g2 \
        [eslice::tool ngspice] -b shape33.sp
    set t {}; set v {}
    foreach l [split [eslice::slurp [file join $d shape33.txt]] \n] {
        if {[llength $l] < 2} continue
        lappend t [lindex $l 0]; lappend v [lindex $l 1]
    }
    foreach {name lo hi rising} {fall 0 3e-9 0 rise 3e-9 1 1} {
        set tt {}; set yy {}
        foreach a $t b $v {
            if {$a < $lo || $a >= $hi} continue
            lappend tt $a
            lappend yy [expr {$rising ? $b / $vdd : 1.0 - $b / $vdd}]
        }
        set t20 [::t33::cross $tt $yy 0.2]
        set t50 [::t33::cross $tt $yy 0.5]
        set t80 [::t33::cross $tt $yy 0.8]
        set pts {}
        set last -1
        foreach a $tt y $yy {
            if {$y < 0.002 || $y > 0.998} continue
            if {$last >= 0 && abs($y - $last) < 0.02} continue
            lappend pts [expr {($a - $t50) / ($t80 - $t20)}] $y
            set last $y
        }
        set ::t33::shape($name) $pts
    }
}
proc ::t33::cross {t y lev} {
    for {set i 1} {$i < [llength $t]} {incr i} {
        set a [lindex $y $i-1]; set b [lindex $y $i]
        if {$a < $lev && $b >= $lev} {
            set ta [lindex $t $i-1]; set tb [lindex $t $i]
            return [expr {$ta + ($lev - $a) * ($tb - $ta) / ($b - $a)}]
        }
    }
    error "no crossing of $lev"
}
# A PWL of shaped edges: V0, then edges {t50_ns slew_ns level} that do not overlap.
proc ::t33::shaped {v0 edges} {
    ::t33::shape
    set vdd $::t33::vdd
    if {[llength $edges] == 0} {return [expr {$v0 * $vdd}]}
    set pts [list 0 [expr {$v0 * $vdd}]]
    foreach e $edges {
        lassign $e t s lev
        foreach {x y} $::t33::shape([expr {$lev ? "rise" : "fall"}]) {
            lappend pts [format %.6fn [expr {$t + $x * $s}]] \
                [format %.5f [expr {$lev ? $y * $vdd : (1.0 - $y) * $vdd}]]
        }
    }
    return "PWL($pts)"
}

# Relative difference of A from the Liberty value B.
proc ::t33::off {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# Point of the independent delay runs: the least input slew, the largest
# load, where the input edge's shape matters least.
set ::t33::s 0.0186
set ::t33::c 0.108

# D->Q and E->Q: delays within 2 % (rise and fall differ by 8 % or more
# there), transitions within 1 % (they differ by 2.6 %); Q follows D.
proc ::t33::check_dq {f} {
    set s $::t33::s
    set r [::t33::spice dq "VE e 0 $::t33::vdd
VD d 0 [::t33::ramps 0 [list [list 1 $s 1] [list 4 $s 0]]]
X1 d e q vdd 0 dice_latch
CL q 0 ${::t33::c}p" {tran 1p 7n 0 2p
meas tran dr trig v(d) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran df trig v(d) val=0.6 fall=1 targ v(q) val=0.6 fall=1
meas tran tr trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1
meas tran tf trig v(q) val=0.96 fall=1 targ v(q) val=0.24 fall=1
meas tran qhi find v(q) at=3.5n
meas tran qlo find v(q) at=6.5n} 7]
    set out {}
    foreach {m tab tol} {dr cell_rise 0.02 df cell_fall 0.02 tr rise_transition 0.01
                         tf fall_transition 0.01} {
        lappend out [expr {[::t33::off [expr {[dict get $r $m] * 1e9}] \
            [::t33::lib $f Q D combinational $tab $s $::t33::c]] < $tol}]
    }
    lappend out [expr {[dict get $r qhi] > 1.1 && [dict get $r qlo] < 0.1}]
    lappend out [::t33::value $f [::t33::path $f */pin(Q)/timing(D,combinational)/timing_sense]]
    return $out
}

proc ::t33::check_eq {f} {
    set s $::t33::s
    set r [::t33::spice eq "VE e 0 [::t33::ramps 1 [list [list 1 $s 0] [list 3 $s 1] [list 5 $s 0] [list 7 $s 1]]]
VD d 0 [::t33::ramps 0 [list [list 2 $s 1] [list 6 $s 0]]]
X1 d e q vdd 0 dice_latch
CL q 0 ${::t33::c}p" {tran 1p 9n 0 2p
meas tran er trig v(e) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran ef trig v(e) val=0.6 rise=2 targ v(q) val=0.6 fall=1
meas tran tr trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1
meas tran tf trig v(q) val=0.96 fall=1 targ v(q) val=0.24 fall=1
meas tran qclosed max v(q) from=1.5n to=2.9n} 9]
    set out {}
    foreach {m tab tol} {er cell_rise 0.02 ef cell_fall 0.02 tr rise_transition 0.01
                         tf fall_transition 0.01} {
        lappend out [expr {[::t33::off [expr {[dict get $r $m] * 1e9}] \
            [::t33::lib $f Q E rising_edge $tab $s $::t33::c]] < $tol}]
    }
    lappend out [expr {[dict get $r qclosed] < 0.1}]
    return $out
}

test liberty-5.1 {independent: D->Q cell_rise, cell_fall, rise and fall transition, positive unate} -body {
    ::t33::check_dq $::t33::committed
} -result {1 1 1 1 1 positive_unate}

test liberty-5.2 {independent: E->Q cell_rise, cell_fall, rise and fall transition} -body {
    ::t33::check_eq $::t33::committed
} -result {1 1 1 1 1}

# Setup and hold at D and E slew 0.0186 ns: E falls (50 %) at 2 ns; one
# instance per case.  Criteria as the Liberty header states them: the
# sample time is 0.3 ns (typ) after E has fallen below 10 % and D has
# passed 90 % of its swing; setup passes when Q is within 10 % of the new
# rail then and Q's 50 % point follows D's by no more than 1.1 x the D->Q
# delay with E open; hold passes when Q never crosses 50 % toward the new
# value and is within 10 % of the old rail at the sample time; a pulse of
# E is wide enough when Q is within 10 % of the new rail at the sample
# time.  Just inside: the Liberty value + 7 ps; just outside: the value
# - 9 ps.  The characterizer's last bracket is under 2 ps wide and its
# boundaries lay within 5.5 ps of this test's own (measured by bisection
# of these decks, typ, 11 steps); the margins still catch a factor of 2,
# rise and fall constraints swapped (29 ps and more apart) and the lesser
# pulse width of the two data values written for the greater (about
# 14 ps apart).
set ::t33::sample_after 0.3

# Time (in slews from the 50 % point) at which the test's own edge shape
# reaches PROGRESS (0..1).
proc ::t33::progress {name progress} {
    ::t33::shape
    set px ""; set py ""
    foreach {x y} $::t33::shape($name) {
        if {$py ne "" && $py < $progress && $y >= $progress} {
            return [expr {$px + ($progress - $py) * ($x - $px) / ($y - $py)}]
        }
        set px $x; set py $y
    }
    error "the $name shape does not reach $progress"
}

proc ::t33::constraint_deck {name cases} {
    set s $::t33::s
    set e10 [expr {[::t33::progress fall 0.9] * $s}]
    set body ""
    set meas "tran 1p 4n 0 5p\n"
    set k 0
    foreach cs $cases {
        lassign $cs tag kind v1 x
        set v0 [expr {1 - $v1}]
        set dir [expr {$v1 ? "rise" : "fall"}]
        set d90 [expr {[::t33::progress $dir 0.9] * $s}]
        switch $kind {
            ref   {set e {}; set d [list [list 0.6 $s $v1]]; set ts 3.5}
            setup {set e [list [list 2.0 $s 0]]; set td [expr {2.0 - $x}]
                   set d [list [list $td $s $v1]]
                   set ts [expr {max(2.0 + $e10, $td + $d90) + $::t33::sample_after}]}
            hold  {set e [list [list 2.0 $s 0]]; set td [expr {2.0 + $x}]
                   set d [list [list $td $s $v1]]
                   set ts [expr {max(2.0 + $e10, $td + $d90) + $::t33::sample_after}]}
            mpw   {set e [list [list 0.6 $s 0] [list 1.5 $s 1] [list [expr {1.5 + $x}] $s 0]]
                   set d [list [list 1.0 $s $v1]]
                   set ts [expr {1.5 + $x + $e10 + $::t33::sample_after}]}
        }
        append body "VE$k e$k 0 [::t33::shaped 1 $e]\nVD$k d$k 0 [::t33::shaped $v0 $d]\n"
        append body "X$k d$k e$k q$k vdd 0 dice_latch\nCL$k q$k 0 0.001p\n"
        if {$kind in {ref setup}} {
            append meas "meas tran dq_$tag trig v(d$k) val=0.6 $dir=1 targ v(q$k) val=0.6 $dir=1\n"
        }
        append meas "meas tran qs_$tag find v(q$k) at=[format %.6f $ts]n\n"
        append meas "meas tran qx_$tag [expr {$v1 ? "max" : "min"}] v(q$k) from=0.1n to=[format %.6f $ts]n\n"
        incr k
    }
    return [::t33::spice $name $body $meas 4]
}
# Pass of one case by the Liberty header's criteria.
proc ::t33::passes {r tag kind v1 {ref ""}} {
    set vdd $::t33::vdd
    set qs [dict get $r qs_$tag]
    switch $kind {
        setup {
            if {abs($qs - $v1 * $vdd) > 0.1 * $vdd} {return 0}
            if {![dict exists $r dq_$tag]} {return 0}
            return [expr {[dict get $r dq_$tag] <= 1.1 * [dict get $r dq_$ref]}]
        }
        hold {
            set v0 [expr {1 - $v1}]
            if {abs($qs - $v0 * $vdd) > 0.1 * $vdd} {return 0}
            set qx [dict get $r qx_$tag]
            return [expr {$v1 ? $qx < 0.5 * $vdd : $qx > 0.5 * $vdd}]
        }
        mpw {return [expr {abs($qs - $v1 * $vdd) <= 0.1 * $vdd}]}
    }
}

proc ::t33::check_setup {f} {
    set s $::t33::s
    set sr [::t33::lib $f D E setup_falling rise_constraint $s $s]
    set sf [::t33::lib $f D E setup_falling fall_constraint $s $s]
    set r [::t33::constraint_deck setup [list {refr ref 1 0} {reff ref 0 0} \
        [list inr setup 1 [expr {$sr + 0.007}]] [list outr setup 1 [expr {$sr - 0.009}]] \
        [list inf setup 0 [expr {$sf + 0.007}]] [list outf setup 0 [expr {$sf - 0.009}]]]]
    return [list [::t33::passes $r inr setup 1 refr] [::t33::passes $r outr setup 1 refr] \
                 [::t33::passes $r inf setup 0 reff] [::t33::passes $r outf setup 0 reff]]
}
proc ::t33::check_hold {f} {
    set s $::t33::s
    set hr [::t33::lib $f D E hold_falling rise_constraint $s $s]
    set hf [::t33::lib $f D E hold_falling fall_constraint $s $s]
    set r [::t33::constraint_deck hold [list \
        [list inr hold 1 [expr {$hr + 0.007}]] [list outr hold 1 [expr {$hr - 0.009}]] \
        [list inf hold 0 [expr {$hf + 0.007}]] [list outf hold 0 [expr {$hf - 0.009}]]]]
    return [list [::t33::passes $r inr hold 1] [::t33::passes $r outr hold 1] \
                 [::t33::passes $r inf hold 0] [::t33::passes $r outf hold 0]]
}
proc ::t33::check_mpw {f} {
    set s $::t33::s
    set w [::t33::lib $f E E min_pulse_width rise_constraint $s]
    set r [::t33::constraint_deck mpw [list \
        [list in1 mpw 1 [expr {$w + 0.007}]] [list in0 mpw 0 [expr {$w + 0.007}]] \
        [list out1 mpw 1 [expr {$w - 0.009}]] [list out0 mpw 0 [expr {$w - 0.009}]]]]
    return [list [::t33::passes $r in1 mpw 1] [::t33::passes $r in0 mpw 0] \
                 [expr {[::t33::passes $r out1 mpw 1] && [::t33::passes $r out0 mpw 0]}]]
}

test liberty-5.3 {independent: setup rise and fall constraints, just inside passes, just outside fails} -body {
    ::t33::check_setup $::t33::committed
} -result {1 0 1 0}

test liberty-5.4 {independent: hold rise and fall constraints, just inside passes, just outside fails} -body {
    ::t33::check_hold $::t33::committed
} -result {1 0 1 0}

test liberty-5.5 {independent: min pulse width, just wider writes both values, just narrower misses one} -body {
    ::t33::check_mpw $::t33::committed
} -result {1 1 0}

# Input pin capacitance: one instance per edge and state, the states of
# the Liberty header; the charge that the pin's source delivers over its
# edge and 1.6 ns after, divided by the supply.  Returns a dict
# tag -> pF.
proc ::t33::caps {} {
    set s $::t33::s
    # tag pin level and, for D: E level; for E rising: D level, stored value;
    # for E falling: D level
    set cases {
        dr_open  d 1 {1}
        dr_shut  d 1 {0}
        df_open  d 0 {1}
        df_shut  d 0 {0}
        er_w1    e 1 {1 0}
        er_w0    e 1 {0 1}
        ef_d0    e 0 {0}
        ef_d1    e 0 {1}
    }
    set body ""
    set meas "tran 1p 5n 0 5p\n"
    set k 0
    foreach {tag pin lev st} $cases {
        if {$pin eq "d"} {
            # the old value is latched at 0.5 ns when E closes
            set ve [expr {[lindex $st 0] ? $::t33::vdd : [::t33::ramps 1 [list [list 0.5 $s 0]]]}]
            set vd [::t33::ramps [expr {1 - $lev}] [list [list 2 $s $lev]]]
            set src VD$k
        } elseif {$lev} {
            lassign $st dlev stored
            set ve [::t33::ramps 1 [list [list 0.5 $s 0] [list 2 $s 1]]]
            set vd [::t33::ramps $stored [list [list 1 $s $dlev]]]
            set src VE$k
        } else {
            set ve [::t33::ramps 1 [list [list 2 $s 0]]]
            set vd [::t33::ramps [lindex $st 0] {}]
            set src VE$k
        }
        append body "VE$k e$k 0 $ve\nVD$k d$k 0 $vd\nX$k d$k e$k q$k vdd 0 dice_latch\nCL$k q$k 0 0.001p\n"
        append meas "meas tran q_$tag integ i($src) from=1.9n to=3.6n\n"
        incr k
    }
    set r [::t33::spice pincap $body $meas 5]
    set c [dict create]
    foreach {tag pin lev st} $cases {
        dict set c $tag [expr {abs([dict get $r q_$tag]) / $::t33::vdd * 1e12}]
    }
    return $c
}
# Rise and fall capacitance of D and E within 1.5 % of the greatest over
# the states (the states differ by 5 % for D and 15 % for E), capacitance
# their mean.
proc ::t33::check_caps {f} {
    set c [::t33::caps]
    set out {}
    foreach {pin rise fall} [list \
            D [expr {max([dict get $c dr_open], [dict get $c dr_shut])}] \
              [expr {max([dict get $c df_open], [dict get $c df_shut])}] \
            E [expr {max([dict get $c er_w1], [dict get $c er_w0])}] \
              [expr {max([dict get $c ef_d0], [dict get $c ef_d1])}]] {
        set lr [::t33::pinattr $f $pin rise_capacitance]
        set lf [::t33::pinattr $f $pin fall_capacitance]
        lappend out [expr {[::t33::off $rise $lr] < 0.015}] [expr {[::t33::off $fall $lf] < 0.015}] \
            [expr {abs([::t33::pinattr $f $pin capacitance] - ($lr + $lf) / 2) < 1e-6}]
    }
    return $out
}

test liberty-5.6 {independent: D and E rise and fall capacitance, capacitance their mean} -body {
    ::t33::check_caps $::t33::committed
} -result {1 1 1 1 1 1}

# Leakage: the two open states (E high) by an operating point, within 1 %;
# cell_leakage_power the mean of the per-state values.
proc ::t33::check_leak {f} {
    set r [::t33::spice leak "VDDA vdda 0 $::t33::vdd
VDDB vddb 0 $::t33::vdd
VEA ea 0 $::t33::vdd
VDA da 0 0
XA da ea qa vdda 0 dice_latch
VEB eb 0 $::t33::vdd
VDB db 0 $::t33::vdd
XB db eb qb vddb 0 dice_latch" {op
print i(vdda) i(vddb)} 1]
    set ent [::t33::entries $f]
    set leak [dict create]
    set sum 0.0
    set n 0
    dict for {k v} $ent {
        if {[regexp {/leakage_power\(([^)]*)\)/value$} $k -> when]} {
            dict set leak $when [lindex $v 1]
            set sum [expr {$sum + [lindex $v 1]}]
            incr n
        }
    }
    set cell [::t33::value $f [::t33::path $f */cell_leakage_power]]
    set pa [expr {-[dict get $r i(vdda)] * $::t33::vdd * 1e12}]
    set pb [expr {-[dict get $r i(vddb)] * $::t33::vdd * 1e12}]
    return [list [expr {[::t33::off $pa [dict get $leak !D&E&!Q]] < 0.01}] \
                 [expr {[::t33::off $pb [dict get $leak D&E&Q]] < 0.01}] \
                 $n [expr {abs($cell - $sum / $n) <= 1e-5 * $cell}]]
}

test liberty-5.7 {independent: leakage of the two open states, cell_leakage_power the mean of all} -body {
    ::t33::check_leak $::t33::committed
} -result {1 1 6 1}

# The same comparisons catch planted errors in a copy of the committed
# file (written to tests/cases/liberty/planted_*.lib): a delay doubled,
# rise and fall swapped, the lesser value written for the greater, and
# leakage states swapped.

# Swap the values of two tables (group NAME1 and NAME2 after the first
# line matching ANCHOR) in the text of F; write tests/cases/liberty/OUT.
proc ::t33::swap_tables {out f anchor name1 name2} {
    set text [eslice::slurp $f]
    set a [string first $anchor $text]
    if {$a < 0} {error "no $anchor in $f"}
    foreach n {1 2} {
        set nm [set name$n]
        set i [string first "$nm (" $text $a]
        set j [string first "values" $text $i]
        set k [string first ");" $text $j]
        set v$n [string range $text $j $k]
        set at$n [list $j $k]
    }
    # replace the later one first
    lassign $at2 j2 k2
    lassign $at1 j1 k1
    if {$j2 > $j1} {
        set text [string replace $text $j2 $k2 $v1]
        set text [string replace $text $j1 $k1 $v2]
    } else {
        set text [string replace $text $j1 $k1 $v2]
        set text [string replace $text $j2 $k2 $v1]
    }
    set p [file join $::t33::cases $out]
    eslice::spit $p $text
    return $p
}

test liberty-5.8 {independent, planted: D->Q cell_rise doubled fails} -body {
    set p [::t33::path $::t33::committed {*/timing(D,combinational)/cell_rise(*)/values\[1,3\]}]
    set f [::t33::with_number planted_dq_double.lib $::t33::committed $p \
               [::t33::scaled $::t33::committed $p 2.0]]
    lindex [::t33::check_dq $f] 0
} -result 0

test liberty-5.9 {independent, planted: E->Q cell_rise and cell_fall swapped fails} -body {
    set f [::t33::swap_tables planted_eq_swap.lib $::t33::committed {related_pin : "E";} \
               cell_rise cell_fall]
    lrange [::t33::check_eq $f] 0 1
} -result {0 0}

test liberty-5.10 {independent, planted: setup rise and fall constraints swapped fails} -body {
    set f [::t33::swap_tables planted_setup_swap.lib $::t33::committed {timing_type : setup_falling;} \
               rise_constraint fall_constraint]
    expr {[::t33::check_setup $f] ne {1 0 1 0}}
} -result 1

test liberty-5.11 {independent, planted: the lesser E rise capacitance written for the greater fails} -body {
    set c [::t33::caps]
    set least [format %.6g [expr {min([dict get $c er_w1], [dict get $c er_w0])}]]
    set p [::t33::path $::t33::committed */pin(E)/rise_capacitance]
    set f [::t33::with_number planted_cap_min.lib $::t33::committed $p $least]
    lindex [::t33::check_caps $f] 3
} -result 0

test liberty-5.12 {independent, planted: hold rise and fall constraints swapped fails} -body {
    set f [::t33::swap_tables planted_hold_swap.lib $::t33::committed {timing_type : hold_falling;} \
               rise_constraint fall_constraint]
    expr {[::t33::check_hold $f] ne {1 0 1 0}}
} -result 1

test liberty-5.13 {independent, planted: the lesser data value's pulse width written for the greater fails} -body {
    # At E slew 0.0186 ns the characterizer's searches gave 0.1131 ns for
    # writing a 1 and 0.1276 ns for writing a 0 (typ; python3
    # char/eslice_char.py on build/dice_latch/ext/dice_latch.spice, entry
    # mpw_each of its record dice_latch_typ.json); the lesser is 14.5 ps
    # below the greater.
    set p [::t33::path $::t33::committed {*/pin(E)/timing(E,min_pulse_width)/rise_constraint(*)/values\[1,1\]}]
    set f [::t33::with_number planted_mpw_min.lib $::t33::committed $p \
               [::t33::shifted $::t33::committed $p -0.0145]]
    ::t33::check_mpw $f
} -result {1 0 0}

test liberty-5.14 {independent, planted: leakage of two states swapped fails} -body {
    set ent [::t33::entries $::t33::committed]
    set a [::t33::value $::t33::committed [::t33::path $::t33::committed {*/leakage_power(!D&E&!Q)/value}]]
    set b [::t33::value $::t33::committed [::t33::path $::t33::committed {*/leakage_power(D&E&Q)/value}]]
    set text [eslice::slurp $::t33::committed]
    set text [string map [list "value : $a;" "value : @B@;" "value : $b;" "value : $a;"] $text]
    set text [string map [list "value : @B@;" "value : $b;"] $text]
    set f [file join $::t33::cases planted_leak_swap.lib]
    eslice::spit $f $text
    lrange [::t33::check_leak $f] 0 1
} -result {0 0}

cleanupTests
