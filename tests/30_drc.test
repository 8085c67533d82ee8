# Check 7.1 (kit DRC) of dice_latch and its abutment array (eslice
# specification, sections 7 and 11).
#
#   drc-1.*  the .lyrdb reader, on reports in tests/cases/drc/: a clean one,
#            one with a planted error, a truncated, an empty and a missing
#            one, reports of another top cell, without the extra-rules
#            deck, with a garbled item, an item of an undeclared category,
#            an item tag in another form, two items sections; the worst
#            rules in both orders
#   drc-2.*  the kit's run_drc.py on test layouts made at test time by
#            tests/cases/drc/metal1_pair.py: two Metal1 lines 0.175 um apart
#            (fails M1.b, 0.18 um) and 0.180 um apart (passes); a wrong top
#            cell, a missing GDS and an empty layout fail
#   drc-3.*  the real check on the design built by ::etest::build_design,
#            read from the sign-off (tests/25_signoff.test):
#            the slice and its 2x2 abutment array pass; the array's shape;
#            a layout without a prBoundary has no array; the tile passes
#   drc-4.*  F3 and F5: patches to the layout code (tests/cases/faults/),
#            the leaf rebuilt in a copy and 7.1 run on it: Metal1 lines
#            0.175 um apart fail M1.b and 0.180 um apart pass; Activ 0.20 um
#            apart fails Act.b; a Metal1 box near the slice edge, clean in
#            the slice, fails M1.b in the abutment array only
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::drct {
    variable cases [file join $::etest::root tests cases drc]
    variable scratch [file join $::etest::root build tests drc]
}

proc ::drct::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::drct::dir {tag} {
    variable scratch
    set d [file join $scratch $tag]
    file delete -force $d
    file mkdir $d
    return $d
}

proc ::drct::seconds {t0} {
    return [format %.1f [expr {([eslice::clock_ms] - $t0) / 1000.0}]]
}

# Every 7.1 line of Magic output OUT, as {cell verdict figure}.
proc ::drct::lines {out} {
    set r {}
    foreach l [split $out \n] {
        if {[regexp {^7\.1\s+drc\s+(\S+)\s+(PASS|FAIL)\s+(.*)$} $l -> c v f]} {
            lappend r [list $c $v [string trim $f]]
        }
    }
    return $r
}

# Verdicts of the 7.1 lines, figures stripped of the run time.
proc ::drct::summary {out} {
    return [lmap x [::drct::lines $out] {
        list [lindex $x 0] [lindex $x 1] [regsub { in \d+ s$} [lindex $x 2] ""]
    }]
}

# The metal1_pair test layout SPACE um apart, as build/tests/drc/TAG/m1pair.gds.
proc ::drct::pair {tag space} {
    set d [::drct::dir $tag]
    set gds [file join $d m1pair.gds]
    eslice::run [file join $d make.log] [eslice::python] [::drct::case metal1_pair.py] $gds m1pair $space
    return $gds
}

# ---------------------------------------------------------------------------
# drc-1: the .lyrdb reader
# ---------------------------------------------------------------------------

test drc-1.1 {a clean report has zero errors and passes} -body {
    set r [eslice::drc::parse [::drct::case clean.lyrdb] m1pair]
    list [dict get $r errors] [dict get $r rules] \
        [dict get [eslice::drc::verdict m1pair m1pair $r] verdict]
} -result {0 {} PASS}

test drc-1.2 {a report with one planted error (M1.b) fails and names the rule} -body {
    set r [eslice::drc::parse [::drct::case one_error.lyrdb] m1pair]
    set v [eslice::drc::verdict m1pair m1pair $r]
    list [dict get $r errors] [dict get $v verdict] [dict get $v figure]
} -result {1 FAIL {1 errors (M1.b 1)}}

test drc-1.3 {a truncated report is an error, never a count} -body {
    eslice::drc::parse [::drct::case truncated.lyrdb] m1pair
} -returnCodes error -match glob -result {*truncated*}

test drc-1.4 {a missing report is an error} -body {
    eslice::drc::parse [file join [::drct::dir missing] none.lyrdb] m1pair
} -returnCodes error -match glob -result {drc: no report *none.lyrdb}

test drc-1.5 {an empty report is an error} -body {
    set f [file join [::drct::dir empty] empty.lyrdb]
    eslice::spit $f ""
    eslice::drc::parse $f m1pair
} -returnCodes error -match glob -result {drc: empty report *}

test drc-1.6 {a report of another top cell is an error} -body {
    eslice::drc::parse [::drct::case other_top.lyrdb] m1pair
} -returnCodes error -match glob -result {*reports top cell 'm1other', not 'm1pair'}

test drc-1.7 {a report without the extra-rules deck (no M1.d category) is an error} -body {
    eslice::drc::parse [::drct::case no_extra_deck.lyrdb] m1pair
} -returnCodes error -match glob -result {*lacks category M1.d*}

test drc-1.8 {an item with a garbled category tag is an error} -body {
    eslice::drc::parse [::drct::case garbled_item.lyrdb] m1pair
} -returnCodes error -match glob -result {drc: */tests/cases/drc/garbled_item.lyrdb has an item without a category}

test drc-1.9 {worst rules first: M1.b 1 then M1.d 3 in the file} -body {
    set r [eslice::drc::parse [::drct::case b_then_d.lyrdb] m1pair]
    list [dict get $r errors] [dict get $r rules] \
        [dict get [eslice::drc::verdict m1pair m1pair $r] figure]
} -result {4 {{M1.d 3} {M1.b 1}} {4 errors (M1.d 3, M1.b 1)}}

test drc-1.10 {worst rules first: M1.d 3 then M1.b 1 in the file} -body {
    set r [eslice::drc::parse [::drct::case d_then_b.lyrdb] m1pair]
    list [dict get $r errors] [dict get $r rules] \
        [dict get [eslice::drc::verdict m1pair m1pair $r] figure]
} -result {4 {{M1.d 3} {M1.b 1}} {4 errors (M1.d 3, M1.b 1)}}

test drc-1.11 {an item of a category the report does not declare is an error} -body {
    eslice::drc::parse [::drct::case undeclared_category.lyrdb] m1pair
} -returnCodes error -match glob -result {drc: */undeclared_category.lyrdb has an item of category 'M9.z', which it does not declare}

test drc-1.12 {an item tag in another form than <item> is an error, never an item left uncounted} -body {
    eslice::drc::parse [::drct::case item_form.lyrdb] m1pair
} -returnCodes error -match glob -result {drc: */item_form.lyrdb has 1 item tag(s) not in KLayout's form <item>}

test drc-1.13 {a report with two items sections (the error in the second) is an error} -body {
    eslice::drc::parse [::drct::case two_items.lyrdb] m1pair
} -returnCodes error -match glob -result {drc: */two_items.lyrdb has no single items section}

test drc-1.14 {a reader told to require no category is an error, never a check of nothing} -body {
    eslice::drc::parse [::drct::case clean.lyrdb] m1pair {}
} -returnCodes error -match glob -result {drc: no category named that */clean.lyrdb must declare}

# ---------------------------------------------------------------------------
# drc-2: the kit's run_drc.py on test layouts
# ---------------------------------------------------------------------------

test drc-2.1 {two Metal1 lines 0.175 um apart fail M1.b (0.18 um)} -body {
    set t0 [eslice::clock_ms]
    set gds [::drct::pair m175 0.175]
    set r [eslice::drc::run $gds m1pair [file join [file dirname $gds] run]]
    puts "drc-2.1: [::drct::seconds $t0] s"
    list [dict get $r errors] [dict get $r rules]
} -result {1 {{M1.b 1}}}

test drc-2.2 {two Metal1 lines 0.180 um apart pass} -body {
    set t0 [eslice::clock_ms]
    set gds [::drct::pair m180 0.180]
    set r [eslice::drc::run $gds m1pair [file join [file dirname $gds] run]]
    puts "drc-2.2: [::drct::seconds $t0] s"
    set v [eslice::drc::verdict m1pair m1pair $r]
    list [dict get $r errors] [dict get $v verdict]
} -result {0 PASS}

test drc-2.3 {a wrong top cell leaves no report: the run fails} -body {
    set gds [::drct::pair wrongtop 0.180]
    set v [eslice::drc::judge m1pair m1pair $gds nokit_cell [file join [file dirname $gds] run]]
    list [dict get $v verdict] [string match "cannot run: *" [dict get $v figure]]
} -result {FAIL 1}

test drc-2.4 {a missing GDS fails} -body {
    set d [::drct::dir nogds]
    set v [eslice::drc::judge m1pair m1pair [file join $d none.gds] m1pair [file join $d run]]
    list [dict get $v verdict] [dict get $v figure]
} -match glob -result {FAIL {cannot run: drc: no GDS *none.gds}}

test drc-2.5 {an empty layout (a top cell with no shapes) fails, never a clean pass} -body {
    set d [::drct::dir empty_gds]
    set gds [file join $d m1pair.gds]
    eslice::run [file join $d make.log] [eslice::python] -c \
        "import klayout.db as db; ly = db.Layout(); ly.create_cell('m1pair'); ly.write('$gds')"
    set v [eslice::drc::judge m1pair m1pair $gds m1pair [file join $d run]]
    list [dict get $v verdict] [dict get $v figure]
} -match glob -result {FAIL {cannot run: drc: the deck read no polygons from *m1pair.gds (cell m1pair)}}

# ---------------------------------------------------------------------------
# drc-3: the real check
# ---------------------------------------------------------------------------

# The 7.1 lines of CELL in the sign-off (::etest::signoff, tests/lib.tcl:
# every check run once on the design built by ::etest::build_design):
# {error-code summary}, the code 1 when a 7.1 line failed or none printed.
proc ::drct::real {cell} {
    set rpt [::etest::signoff_text $cell 7.1 drc]
    puts $rpt
    set s [::drct::summary $rpt]
    set code [expr {[llength $s] == 0 || [lsearch -index 1 $s FAIL] >= 0}]
    return [list $code $s]
}

test drc-3.1 {the leaf passes 7.1, as a slice and as a 2x2 abutment array} -body {
    ::drct::real dice_latch
} -result {0 {{dice_latch PASS {0 errors}} {dice_latch:2x2 PASS {0 errors}}}}

test drc-3.2 {the abutment array holds the slice four times, mirrored, edge to edge} -body {
    set gds [file join $::etest::root build dice_latch check drc dice_latch_abut2x2.gds]
    set script [file join [::drct::dir arrayshape] shape.py]
    eslice::spit $script {
import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.cell("dice_latch_abut2x2")
b = db.Region(ly.cell("dice_latch").shapes(ly.find_layer(189, 4))).bbox()
out = []
for inst in top.each_inst():
    t = inst.trans
    bb = b.transformed(t)
    out.append("%s %s %d %d" % (inst.cell.name, "mirror" if t.is_mirror() else "plain",
                               (bb.left - b.left) // b.width(), (bb.bottom - b.bottom) // b.height()))
print(" ".join(sorted(out)))
}
    set log [file join [file dirname $script] shape.log]
    eslice::run $log [eslice::python] $script $gds
    string trim [eslice::slurp $log]
} -result {dice_latch mirror 0 1 dice_latch mirror 1 0 dice_latch plain 0 0 dice_latch plain 1 1}

test drc-3.3 {a layout without a prBoundary gets no abutment array (fails)} -body {
    set gds [::drct::pair noboundary 0.180]
    eslice::drc::abut m1pair $gds [file dirname $gds]
} -returnCodes error -match glob -result {drc: no abutment array of m1pair: abut_array: no prBoundary layer (189/4)*}

test drc-3.4 {the tile reg1x2 passes 7.1 (one GDS: a tile has no abutment array)} -body {
    ::drct::real reg1x2
} -result {0 {{reg1x2 PASS {0 errors}}}}

# ---------------------------------------------------------------------------
# drc-4: F3 and F5, patches to the layout code, the leaf rebuilt in a copy
# ---------------------------------------------------------------------------

# Build the leaf in a copy of the repository with PATCH applied and run 7.1
# on it; returns {exit-code summary}.
proc ::drct::fault {tag patch} {
    set t0 [eslice::clock_ms]
    set d [::etest::copy $tag]
    ::etest::patch $d $patch
    set r [::etest::magic $d {
        eslice::leaf dice_latch
        eslice::check dice_latch -only 7.1
    }]
    puts "$tag: [::drct::seconds $t0] s"
    puts [join [::drct::lines [dict get $r out]] \n]
    return [list [dict get $r code] [::drct::summary [dict get $r out]]]
}

test drc-4.1 {F3: two Metal1 lines 0.175 um apart fail M1.b, in the slice and in the array} -body {
    ::drct::fault f3_175 F3_m1_space_175.patch
} -match glob -result {1 {{dice_latch FAIL {1 errors (M1.b 1)}} {dice_latch:2x2 FAIL {* errors (M1.b *)}}}}

test drc-4.2 {F3 at the rule: the same lines 0.180 um apart pass} -body {
    ::drct::fault f3_180 F3_m1_space_180.patch
} -result {0 {{dice_latch PASS {0 errors}} {dice_latch:2x2 PASS {0 errors}}}}

test drc-4.3 {F5: two Activ shapes 0.20 um apart fail Act.b (0.21 um)} -body {
    ::drct::fault f5_020 F5_activ_space_020.patch
} -match glob -result {1 {{dice_latch FAIL {1 errors (Act.b 1)}} {dice_latch:2x2 FAIL {* errors (Act.b *)}}}}

test drc-4.4 {F5 across the abutment: a Metal1 box 0.11 um from its mirror image fails in the array only} -body {
    ::drct::fault f5_abut F5_m1_abutment_011.patch
} -match glob -result {1 {{dice_latch PASS {0 errors}} {dice_latch:2x2 FAIL {* errors (M1.b *)}}}}

cleanupTests
