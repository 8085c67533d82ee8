# Check 7.6, Liberty re-simulation (eslice specification, section 7): the
# arc E -> Q cell_rise of dice_latch, re-simulated by bench/resim at typ and
# slow, against the committed Liberty tables; limit 5 % or 2 ps of the
# table, whichever is larger.  The real check, run once by the sign-off
# (tests/25_signoff.test, ::etest::signoff in tests/lib.tcl), must pass;
# its re-simulated delays (build/CELL/check/resim/result.dict) set the
# planted tables below.  A table 4 % off the re-simulated delay passes and
# 6 % off fails, on each side and in each corner alone, for dice_latch and
# for the tile reg1x2 (arc E -> Q[0]); F10 (a Liberty delay halved,
# section 11) fails; a missing, garbled or misplaced Liberty, a Liberty
# without the cell and a table value that is not a finite number fail.
# Liberty files that the tests write go to tests/cases/resim/.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::t34 {
    variable cases [file join $::etest::root tests cases resim]
    # re-simulated delays (ns) of the real check: sim(cell,corner)
    variable sim
}

# The Liberty file name of CELL at CORNER.
proc ::t34::libname {cell corner} {
    return ${cell}_[dict get {typ typ_1p20V_25C slow slow_1p08V_125C} $corner].lib
}

# A fresh copy TAG of the product holding the extracted netlists, cell
# descriptions and Verilog views of dice_latch and reg1x2 from the default
# design (built once per test run by ::etest::build_design, tests/lib.tcl),
# with PATCH (under tests/cases/faults) applied when given.
proc ::t34::copy {tag {patch {}}} {
    set dir [::etest::copy $tag]
    # The view files with their stamps (eslice::fresh takes them as fresh).
    ::etest::copy_views $dir {dice_latch reg1x2}
    if {$patch ne ""} {::etest::patch $dir $patch}
    return $dir
}

# Run check 7.6 on CELL in DIR: returns {verdict figure code}.
proc ::t34::check {dir {tag check} {cell dice_latch}} {
    set r [::etest::magic $dir "eslice::check $cell -only 7.6" $tag]
    set out [dict get $r out]
    set v [::etest::verdict $out 7.6]
    set fig ""
    regexp -line "^7\\.6\\s+resim\\s+$cell\\s+(?:PASS|FAIL)\\s+(.*)\$" $out -> fig
    return [list $v $fig [dict get $r code]]
}

# The committed Liberty of CORNER with the bench's table value set to
# VALUE ns (or replaced by the text RAW); written to tests/cases/resim/NAME
# and returned as a path.
proc ::t34::fixture {corner value name {raw {}} {cell dice_latch}} {
    variable cases
    set info [eslice::checks::resim::bench_info [file join $::etest::root bench resim $cell.sp]]
    set src [file join $::etest::root views lib [libname $cell $corner]]
    set text [eslice::slurp $src]
    set tab [eslice::checks::resim::liberty_table $src $cell [dict get $info pin] \
                 [dict get $info related] [dict get $info table]]
    lassign [eslice::checks::resim::table_value $tab [dict get $info slew] [dict get $info load]] - i j
    lassign [lindex [dict get $tab rows_at] $i] a b
    set row [split [string range $text [expr {$a + 1}] [expr {$b - 1}]] ,]
    if {$raw ne ""} {
        lset row $j $raw
    } else {
        lset row $j [format %.6g [expr {$value / [dict get $tab time_unit_ns]}]]
    }
    set row [string trimleft [join [lmap x $row {string trim $x}] ", "]]
    set text [string replace $text $a $b "\"$row\""]
    set f [file join $cases $name]
    eslice::spit $f $text
    return $f
}

# Run the check on CELL in a copy whose committed Liberty files are
# replaced by FILES (corner -> path).
proc ::t34::with_libs {tag files {cell dice_latch}} {
    set dir [copy $tag]
    dict for {corner f} $files {
        file copy -force $f [file join $dir views lib [libname $cell $corner]]
    }
    return [check $dir check $cell]
}

# The corners that a figure marks outside the limit.
proc ::t34::outside {fig} {
    set out {}
    foreach part [split $fig ";"] {
        if {[regexp {(typ|slow) [^;]*, outside\)} $part -> c]} {lappend out $c}
    }
    return $out
}

# --- the limit --------------------------------------------------------------

test resim-1.1 {the allowance is taken from the table value: unequal inputs in both orders} -body {
    # 5.2 ps apart: within 5 % of 105.2 ps, outside 5 % of 100 ps
    list [eslice::checks::resim::within 0.1000 0.1052] [eslice::checks::resim::within 0.1052 0.1000]
} -result {1 0}

test resim-1.2 {the larger of 5 % and 2 ps applies, not the smaller} -body {
    list [eslice::checks::resim::within 0.1045 0.1000] [eslice::checks::resim::within 0.0955 0.1000] \
        [eslice::checks::resim::within 0.0219 0.0200] [eslice::checks::resim::within 0.0181 0.0200] \
        [eslice::checks::resim::within 0.1051 0.1000] [eslice::checks::resim::within 0.0221 0.0200] \
        [eslice::checks::resim::within 0.0179 0.0200]
} -result {1 1 1 1 0 0 0}

test resim-1.3 {a value that is not a number or a table value not above 0 cannot be judged} -body {
    list [catch {eslice::checks::resim::within 0.1x 0.1} m1] $m1 \
        [catch {eslice::checks::resim::within 0.1 0} m2] $m2
} -match glob -result {1 *not a number* 1 *not positive*}

# --- the Liberty reader -----------------------------------------------------

test resim-2.1 {the reader finds a kit table exactly at an index point} -body {
    set f [eslice::kitfile libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set tab [eslice::checks::resim::liberty_table $f sg13g2_dlhq_1 Q GATE cell_rise]
    list [eslice::checks::resim::table_value $tab 0.0966 0.0234] \
        [eslice::checks::resim::table_value $tab 2.5074 0.001] \
        [dict get $tab nom_voltage] [dict get $tab nom_temperature]
} -result {{0.250949 1 1} {0.414688 6 0} 1.2 25}

test resim-2.2 {a point that is not an index of the table is an error, not an interpolation} -body {
    set f [eslice::kitfile libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set tab [eslice::checks::resim::liberty_table $f sg13g2_dlhq_1 Q GATE cell_rise]
    list [catch {eslice::checks::resim::table_value $tab 0.1 0.0234} m1] $m1 \
        [catch {eslice::checks::resim::table_value $tab 0.0966 0.02} m2] $m2
} -match glob -result {1 *0.1 ns is not an index* 1 *0.02 pF is not an index*}

proc ::t34::minilib {name body} {
    set f [file join $::t34::cases mini_$name.lib]
    eslice::spit $f $body
    return $f
}
set ::t34::mini {library (t) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (d2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (c) {
    pin (Q) {
      timing () {
        related_pin : "E";
        cell_rise (d2) { values ("1, 2", "3, 4"); }
      }
    }
  }
}
}

test resim-2.3 {a small Liberty reads; rows and columns are not swapped} -body {
    set tab [eslice::checks::resim::liberty_table [::t34::minilib ok $::t34::mini] c Q E cell_rise]
    list [eslice::checks::resim::table_value $tab 0.1 0.02] [eslice::checks::resim::table_value $tab 0.2 0.01]
} -result {{2.0 0 1} {3.0 1 0}}

test resim-2.4 {a template with the axes the other way round is read the other way round} -body {
    set t [string map {input_net_transition X total_output_net_capacitance input_net_transition} $::t34::mini]
    set t [string map {X total_output_net_capacitance} $t]
    set tab [eslice::checks::resim::liberty_table [::t34::minilib swapped $t] c Q E cell_rise]
    # index_1 (rows) now holds the loads, index_2 (columns) the slews
    list [eslice::checks::resim::table_value $tab 0.02 0.1] [eslice::checks::resim::table_value $tab 0.01 0.2]
} -result {{2.0 0 1} {3.0 1 0}}

test resim-2.5 {a time unit of 1ps is converted to ns} -body {
    set t [string map {{"1ns"} {"1ps"}} $::t34::mini]
    set tab [eslice::checks::resim::liberty_table [::t34::minilib ps $t] c Q E cell_rise]
    list [dict get $tab slew] [lindex [eslice::checks::resim::table_value $tab 0.0002 0.02] 0]
} -result {{0.0001 0.0002} 0.004}

test resim-2.6 {garbled Liberty files, no arc and two arcs are errors} -body {
    set arc "        cell_rise (d2) \{ values (\"1, 2\", \"3, 4\"); \}"
    if {[string first $arc $::t34::mini] < 0} {error "test text changed"}
    set r {}
    foreach {name t} [list \
        truncated [string range $::t34::mini 0 300] \
        badnumber [string map {{"1, 2"} {"1, 2x"}} $::t34::mini] \
        shortrow  [string map {{"1, 2"} {"1"}} $::t34::mini] \
        nosemi    [string map {{nom_voltage : 1.2;} {nom_voltage : 1.2}} $::t34::mini] \
        noarc     [string map {{"E"} {"D"}} $::t34::mini] \
        twoarcs   [string map [list $arc "$arc\n      \}\n      timing () \{\n        related_pin : \"E\";\n$arc"] $::t34::mini]] {
        lappend r "$name [catch {eslice::checks::resim::liberty_table [::t34::minilib $name $t] c Q E cell_rise} m] $m"
    }
    join $r \n
} -match glob -result {truncated 1 garbled Liberty mini_truncated.lib: unexpected end of file*
badnumber 1 Liberty mini_badnumber.lib: '2x' is not a number
shortrow 1 Liberty mini_shortrow.lib: cell_rise has a row of 1 values for 2 index_2 values
nosemi 1 garbled Liberty mini_nosemi.lib: expected ; at offset *
noarc 1 Liberty mini_noarc.lib: 0 cell_rise tables of Q related to E in c
twoarcs 1 Liberty mini_twoarcs.lib: 2 cell_rise tables of Q related to E in c}

test resim-2.7 {the arc's timing group must have the bench's timing_type (a swapped edge fails)} -body {
    set r {}
    foreach {name tt} {rising rising_edge falling falling_edge} {
        set t [string map [list {related_pin : "E";} "related_pin : \"E\";\n        timing_type : $tt;"] $::t34::mini]
        set f [::t34::minilib tt_$name $t]
        lappend r [catch {eslice::checks::resim::liberty_table $f c Q E cell_rise rising_edge} m] $m
    }
    lappend r [catch {eslice::checks::resim::liberty_table [::t34::minilib ok $::t34::mini] c Q E cell_rise rising_edge} m] $m
    set r
} -match glob -result {0 * 1 {Liberty mini_tt_falling.lib: the cell_rise table of Q related to E in c has timing_type 'falling_edge', not rising_edge} 1 {*timing_type '', not rising_edge}}

# --- the real check ---------------------------------------------------------

# The re-simulated delays of CELL in the sign-off's run of the check
# (::etest::signoff, tests/lib.tcl), kept in its result.dict.
proc ::t34::signoff_sims {cell} {
    set rec [string trim [eslice::slurp [file join $::etest::root build $cell check resim result.dict]]]
    foreach c {typ slow} {set ::t34::sim($cell,$c) [dict get $rec $c delay]}
}

test resim-3.1 {the real check passes at typ and slow (read from the sign-off)} -body {
    lassign [::etest::signoff_one dice_latch 7.6 resim] v fig
    ::t34::signoff_sims dice_latch
    # the 5 % term must govern at this point for the cases below to mean 5 %
    list $v [expr {0.05 * min($::t34::sim(dice_latch,typ), $::t34::sim(dice_latch,slow)) > 0.002}] $fig
} -match glob -result {PASS 1 {E->Q cell_rise at * ns, * pF: typ * ns vs table * ns (*); slow * ns vs table *}}

# --- 4 % passes, 6 % fails, each side, each corner alone --------------------

# Check 7.6 on CELL with its typ and slow table values set to KTYP and
# KSLOW times the re-simulated delays (a factor 1.0 keeps the committed
# file).
proc ::t34::scaled {tag ktyp kslow {cell dice_latch}} {
    set files {}
    foreach {c k} [list typ $ktyp slow $kslow] {
        if {$k == 1.0} continue
        dict set files $c [fixture $c [expr {$::t34::sim($cell,$c) * $k}] ${cell}_${c}.$tag.lib {} $cell]
    }
    return [with_libs resim_$tag $files $cell]
}

test resim-4.1 {typ table 4 % above, slow 4 % below the re-simulated delay: PASS} -body {
    lassign [::t34::scaled p4m4 1.04 0.96] v fig code
    list $v $code [::t34::outside $fig] $fig
} -match glob -result {PASS 0 {} *}

test resim-4.2 {typ table 4 % below, slow 4 % above: PASS} -body {
    lassign [::t34::scaled m4p4 0.96 1.04] v fig code
    list $v $code [::t34::outside $fig] $fig
} -match glob -result {PASS 0 {} *}

test resim-4.3 {typ table 6 % above, slow right: FAIL on typ alone} -body {
    lassign [::t34::scaled typp6 1.06 1.0] v fig code
    list $v $code [::t34::outside $fig] $fig
} -match glob -result {FAIL 1 typ *}

test resim-4.4 {typ table 6 % below, slow right: FAIL on typ alone} -body {
    lassign [::t34::scaled typm6 0.94 1.0] v fig code
    list $v $code [::t34::outside $fig] $fig
} -match glob -result {FAIL 1 typ *}

test resim-4.5 {slow table 6 % above, typ right: FAIL on slow alone} -body {
    lassign [::t34::scaled slowp6 1.0 1.06] v fig code
    list $v $code [::t34::outside $fig] $fig
} -match glob -result {FAIL 1 slow *}

test resim-4.6 {slow table 6 % below, typ right: FAIL on slow alone} -body {
    lassign [::t34::scaled slowm6 1.0 0.94] v fig code
    list $v $code [::t34::outside $fig] $fig
} -match glob -result {FAIL 1 slow *}

# --- F10 and broken inputs --------------------------------------------------

test resim-5.1 {F10: the E->Q cell_rise delays of the typ Liberty halved: FAIL} -body {
    lassign [::t34::check [::t34::copy resim_F10 F10_liberty_delay_halved.patch]] v fig code
    # the table is half the delay: the simulated delay is about 100 % above it
    set pct [expr {[regexp {typ [0-9.]+ ns vs table [0-9.]+ ns \(\+([0-9.]+) %} $fig -> p] ? $p : 0}]
    list $v $code [::t34::outside $fig] [expr {$pct > 80}] $fig
} -match glob -result {FAIL 1 typ 1 *}

test resim-5.2 {a missing typ Liberty fails} -body {
    set dir [::t34::copy resim_notyp]
    file delete [file join $dir views lib [::t34::libname dice_latch typ]]
    lassign [::t34::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: no Liberty *dice_latch_typ_1p20V_25C.lib}}

test resim-5.3 {a missing slow Liberty fails} -body {
    set dir [::t34::copy resim_noslow]
    file delete [file join $dir views lib [::t34::libname dice_latch slow]]
    lassign [::t34::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: no Liberty *dice_latch_slow_1p08V_125C.lib}}

test resim-5.4 {a truncated slow Liberty fails} -body {
    set src [file join $::etest::root views lib [::t34::libname dice_latch slow]]
    set text [eslice::slurp $src]
    set f [file join $::t34::cases dice_latch_slow.truncated.lib]
    eslice::spit $f [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [::t34::with_libs resim_truncated [dict create slow $f]] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: garbled Liberty dice_latch_slow_1p08V_125C.lib*}}

test resim-5.5 {a typ Liberty whose value at the point is not a number fails} -body {
    set f [::t34::fixture typ 0 dice_latch_typ.badnumber.lib 0.29x]
    lassign [::t34::with_libs resim_badnumber [dict create typ $f]] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: Liberty dice_latch_typ_1p20V_25C.lib: '0.29x' is not a number}}

test resim-5.6 {the typ and slow Liberty files swapped fail on their corner} -body {
    set dir [::t34::copy resim_swapped]
    set d [file join $dir views lib]
    file rename [file join $d [::t34::libname dice_latch typ]] [file join $d tmp.lib]
    file rename [file join $d [::t34::libname dice_latch slow]] [file join $d [::t34::libname dice_latch typ]]
    file rename [file join $d tmp.lib] [file join $d [::t34::libname dice_latch slow]]
    lassign [::t34::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: dice_latch_typ_1p20V_25C.lib is for 1.08 V 125 C, not the typ corner}}

test resim-5.7 {a missing bench deck fails} -body {
    set dir [::t34::copy resim_nobench]
    file delete [file join $dir bench resim dice_latch.sp]
    lassign [::t34::check $dir] v fig code
    list $v $code $fig
} -match glob -result {FAIL 1 {cannot run: missing *bench/resim/dice_latch.sp}}

test resim-5.8 {a missing extracted netlist fails} -body {
    set dir [::t34::copy resim_nonet]
    file delete [file join $dir build dice_latch ext dice_latch.spice]
    lassign [::t34::check $dir] v fig code
    list $v $code $fig
} -result {FAIL 1 {cannot run: the ext view of dice_latch lacks its file build/dice_latch/ext/dice_latch.spice; run eslice::views dice_latch}}

test resim-5.9 {a slow Liberty without the cell fails} -body {
    set src [file join $::etest::root views lib [::t34::libname dice_latch slow]]
    set f [file join $::t34::cases dice_latch_slow.nocell.lib]
    set text [eslice::slurp $src]
    if {![regsub {cell \(\s*"?dice_latch"?\s*\)} $text {cell (other_latch)} text]} {error "no cell group"}
    eslice::spit $f $text
    lassign [::t34::with_libs resim_nocell [dict create slow $f]] v fig code
    list $v $code $fig
} -result {FAIL 1 {cannot run: Liberty dice_latch_slow_1p08V_125C.lib: 0 cell groups named dice_latch}}

test resim-5.10 {a typ Liberty whose value at the point is NaN fails} -body {
    set f [::t34::fixture typ 0 dice_latch_typ.nan.lib NaN]
    lassign [::t34::with_libs resim_nan [dict create typ $f]] v fig code
    list $v $code $fig
} -result {FAIL 1 {cannot run: Liberty dice_latch_typ_1p20V_25C.lib: 'NaN' is not a number}}

# --- the tile reg1x2 ------------------------------------------------------

test resim-6.1 {reg1x2: the real check passes at typ and slow (read from the sign-off)} -body {
    lassign [::etest::signoff_one reg1x2 7.6 resim] v fig
    ::t34::signoff_sims reg1x2
    list $v [expr {0.05 * min($::t34::sim(reg1x2,typ), $::t34::sim(reg1x2,slow)) > 0.002}] $fig
} -match glob -result {PASS 1 {E->Q\[0\] cell_rise at * ns, * pF: typ * ns vs table * ns (*); slow * ns vs table *}}

test resim-6.2 {reg1x2: slow table 6 % above, typ right: FAIL on slow alone} -body {
    lassign [::t34::scaled reg_slowp6 1.0 1.06 reg1x2] v fig code
    list $v $code [::t34::outside $fig] $fig
} -match glob -result {FAIL 1 slow *}

# The limit cases of the slice above, for the tile: 4 % off on each side
# passes; 6 % off on each side fails that corner alone.
foreach {id tag ktyp kslow verdict ecode outside what} {
    6.3 reg_p4m4   1.04 0.96 PASS 0 {}   {typ table 4 % above, slow 4 % below the re-simulated delay}
    6.4 reg_m4p4   0.96 1.04 PASS 0 {}   {typ table 4 % below, slow 4 % above}
    6.5 reg_typp6  1.06 1.0  FAIL 1 typ  {typ table 6 % above, slow right}
    6.6 reg_typm6  0.94 1.0  FAIL 1 typ  {typ table 6 % below, slow right}
    6.7 reg_slowm6 1.0  0.94 FAIL 1 slow {slow table 6 % below, typ right}
} {
    test resim-$id "reg1x2: $what: $verdict[expr {$outside eq "" ? "" : " on $outside alone"}]" -body {
        lassign [::t34::scaled $tag $ktyp $kslow reg1x2] v fig code
        list $v $code [::t34::outside $fig] $fig
    } -match glob -result [list $verdict $ecode $outside *]
}

cleanupTests
