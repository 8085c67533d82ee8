# Check 7.10 (node spacing) of dice_latch (eslice specification, sections
# 7 and 8).
#
#   spacing-1.*  the real check on the leaf built by ::etest::build_design
#   spacing-2.*  test layouts written at test time by
#                tests/cases/spacing/make_case.py into build/: a pair at
#                1.99 um fails and at 2.00 um passes; each of the six pairs
#                short alone fails; diagonal (Euclidean) distances; only the
#                drain side of a gate counts; a node reached through Metal2
#   spacing-3.*  missing or garbled inputs fail
#   spacing-4.*  the least value, on unequal inputs in both orders
#   spacing-5.*  nothing to judge is never a pass: a cell description with
#                no storage node or one alone fails 7.10; node_spacing.py
#                output with a pair repeated in place of another, a pair of
#                nodes not asked for, a distance that disagrees with its
#                squared value, or no PAIR lines fails
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::spt {
    variable scratch [file join $::etest::root build tests spacing]
    variable maker [file join $::etest::root tests cases spacing make_case.py]
}

proc ::spt::dir {tag} {
    variable scratch
    set d [file join $scratch $tag]
    file delete -force $d
    file mkdir $d
    return $d
}

# Build a case GDS (top cell "sp") from make_case.py ITEMS; returns its path.
proc ::spt::gds {tag items} {
    variable maker
    set d [::spt::dir $tag]
    set gds [file join $d sp.gds]
    eslice::run [file join $d make.log] [eslice::python] $maker $gds sp {*}$items
    return $gds
}

# node items: 0.5 x 0.5 um diffusions at the lower-left corners of POS
# (name x y ...).
proc ::spt::nodes {pos} {
    set items {}
    foreach {n x y} $pos {lappend items node:$n:$x:$y:0.5:0.5}
    return $items
}

# Measure and judge a case: returns {verdict figure}.
proc ::spt::run {tag items {nodes {X0 X1 X2 X3}}} {
    set gds [::spt::gds $tag $items]
    set d [file dirname $gds]
    set m [eslice::spacing::measure $gds sp $nodes $d]
    set r [eslice::spacing::judge sp $m [file join $d spacing.rpt]]
    return [list [dict get $r verdict] [dict get $r figure]]
}

# The far layout (nodes at the corners of a 10 um square) with node B
# moved to GAP um right of node A: only the pair A-B is near.
proc ::spt::short {a b gap} {
    set pos {X0 {0 0} X1 {10 0} X2 {0 10} X3 {10 10}}
    lassign [dict get $pos $a] ax ay
    dict set pos $b [list [expr {$ax + 0.5 + $gap}] $ay]
    set out {}
    dict for {n xy} $pos {lappend out $n {*}$xy}
    return $out
}

# ---------------------------------------------------------------------------
# spacing-1: the real check
# ---------------------------------------------------------------------------

test spacing-1.1 {the leaf passes 7.10 in the sign-off, with all six pairs in the report} -body {
    lassign [::etest::signoff_one dice_latch 7.10 spacing] v fig
    set rpt [eslice::slurp [file join $::etest::root build dice_latch check spacing spacing.rpt]]
    set pairs [regexp -all -inline -line {^X\d\s+X\d\s+\S+\s+\S+$} $rpt]
    puts "7.10 dice_latch $v $fig"
    list $v [llength $pairs]
} -result {PASS 6}

# ---------------------------------------------------------------------------
# spacing-2: test layouts
# ---------------------------------------------------------------------------

test spacing-2.1 {X0-X1 1.99 um apart fails} -body {
    ::spt::run p199 [::spt::nodes {X0 0 0 X1 2.49 0 X2 0 10 X3 10 10}]
} -result {FAIL {least 1.990 um (X0-X1), limit 2.0 um; short: X0-X1}}

test spacing-2.2 {X0-X1 2.00 um apart passes} -body {
    ::spt::run p200 [::spt::nodes {X0 0 0 X1 2.50 0 X2 0 10 X3 10 10}]
} -result {PASS {least 2.000 um (X0-X1), limit 2.0 um}}

foreach {i a b} {3 X0 X1  4 X0 X2  5 X0 X3  6 X1 X2  7 X1 X3  8 X2 X3} {
    test spacing-2.$i "only $a-$b short (1.99 um), the other five pairs far: fails on $a-$b" -body {
        ::spt::run only_$a$b [::spt::nodes [::spt::short $a $b 1.99]]
    } -result [list FAIL "least 1.990 um ($a-$b), limit 2.0 um; short: $a-$b"]
}

test spacing-2.9 {diagonal neighbours 1.41 um apart in x and y (1.994 um) fail} -body {
    ::spt::run diag141 [::spt::nodes {X0 0 0 X1 1.91 1.91 X2 0 10 X3 10 10}]
} -result {FAIL {least 1.994 um (X0-X1), limit 2.0 um; short: X0-X1}}

test spacing-2.10 {diagonal neighbours 1.42 um apart in x and y (2.008 um) pass} -body {
    ::spt::run diag142 [::spt::nodes {X0 0 0 X1 1.92 1.92 X2 0 10 X3 10 10}]
} -result {PASS {least 2.008 um (X0-X1), limit 2.0 um}}

test spacing-2.11 {only the diffusion on the node's side of a gate counts} -body {
    # X0's device: Activ 0..2.0 um with a gate at 0.80..0.93 um; X0 contacts
    # the left side only.  X1 is 1.0 um from the right (source) side and
    # 2.2 um from X0's drain side.
    ::spt::run gate [concat {activ:0:0:2.0:0.5 poly:0.8:-0.2:0.13:0.9 cont:0.4:0.25
        m1:0.25:0.1:0.3:0.3 label:X0:0.4:0.25} [::spt::nodes {X1 3.0 0 X2 0 10 X3 10 10}]]
} -result {PASS {least 2.200 um (X0-X1), limit 2.0 um}}

test spacing-2.12 {a diffusion reached from the label through Via1 and Metal2 counts} -body {
    # X0's label sits on a Metal1 pad with no diffusion under it; Metal2
    # carries the node down to a diffusion 1.5 um from X1.
    ::spt::run via [concat {m1:-5:5:0.4:0.4 label:X0:-4.8:5.2 via1:-4.8:5.2 m2:-5:-0.2:0.4:5.6
        via1:-4.8:0.25 m1:-5:0.05:0.4:0.4 cont:-4.8:0.25 activ:-5.1:0:0.6:0.5} \
        [::spt::nodes {X1 -3 0 X2 0 10 X3 10 10}]]
} -result {FAIL {least 1.500 um (X0-X1), limit 2.0 um; short: X0-X1}}

# ---------------------------------------------------------------------------
# spacing-3: missing or garbled inputs
# ---------------------------------------------------------------------------

test spacing-3.1 {a missing node label fails} -body {
    ::spt::run nolabel [::spt::nodes {X0 0 0 X1 10 0 X2 0 10}]
} -returnCodes error -match glob -result {*cannot run: no label X3 in sp}

test spacing-3.2 {a node with no diffusion fails} -body {
    ::spt::run nodiff [concat [::spt::nodes {X0 0 0 X1 10 0 X2 0 10}] {m1:10:10:0.5:0.5 label:X3:10.25:10.25}]
} -returnCodes error -match glob -result {*node X3 has no drain diffusion*}

test spacing-3.3 {two nodes on one net fail} -body {
    ::spt::run onenet [concat [::spt::nodes {X0 0 0 X1 10 0 X2 0 10 X3 10 10}] {m1:0:0:10.5:0.3}]
} -returnCodes error -match glob -result {*nodes X0 and X1 are one net}

test spacing-3.4 {a missing GDS fails} -body {
    set d [::spt::dir nogds]
    eslice::spacing::measure [file join $d none.gds] sp {X0 X1 X2 X3} $d
} -returnCodes error -match glob -result {spacing: no GDS *none.gds}

test spacing-3.5 {a garbled GDS fails} -body {
    set d [::spt::dir garbled]
    eslice::spit [file join $d sp.gds] "not a GDS file\n"
    eslice::spacing::measure [file join $d sp.gds] sp {X0 X1 X2 X3} $d
} -returnCodes error -match glob -result {*node_spacing.py cannot run: cannot read*}

test spacing-3.6 {a label not on a metal shape fails} -body {
    ::spt::run offmetal [concat [::spt::nodes {X0 0 0 X1 10 0 X2 0 10}] {activ:10:10:0.5:0.5 label:X3:20:20}]
} -returnCodes error -match glob -result {*label X3 at (20.000, 20.000) is not on a layer-8 shape}

# ---------------------------------------------------------------------------
# spacing-4: the least value, both orders
# ---------------------------------------------------------------------------

test spacing-4.1 {least of two unequal pairs, smaller first} -body {
    eslice::spacing::least {{X0 X1 2.1 4410000} {X2 X3 3.0 9000000}}
} -result {X0 X1 2.1 4410000}

test spacing-4.2 {least of two unequal pairs, smaller last} -body {
    eslice::spacing::least {{X2 X3 3.0 9000000} {X0 X1 2.1 4410000}}
} -result {X0 X1 2.1 4410000}

test spacing-4.3 {a node with two diffusions: the nearer one counts (nearer on the right)} -body {
    # X0 has its labelled diffusion at 0..0.5 um, 2.1 um from X1, and a
    # second one at -0.9..-0.4 um joined on Metal1, 3.0 um from X1.
    ::spt::run two_near_right [concat [::spt::nodes {X0 0 0}] \
        {activ:-0.9:0:0.5:0.5 cont:-0.65:0.25 m1:-0.8:0.1:1.2:0.3} \
        [::spt::nodes {X1 2.6 0 X2 0 10 X3 10 10}]]
} -result {PASS {least 2.100 um (X0-X1), limit 2.0 um}}

test spacing-4.4 {a node with two diffusions: the nearer one counts (nearer on the left)} -body {
    # The same, mirrored: X1 on the left, X0's second diffusion on the right.
    ::spt::run two_near_left [concat [::spt::nodes {X0 0 0}] \
        {activ:0.9:0:0.5:0.5 cont:1.15:0.25 m1:0.1:0.1:1.2:0.3} \
        [::spt::nodes {X1 -2.6 0 X2 0 10 X3 10 10}]]
} -result {PASS {least 2.100 um (X0-X1), limit 2.0 um}}

test spacing-4.5 {the figure names the least of six unequal pairs: the last pair} -body {
    # X2-X3 is the nearest pair (2.3 um), X0-X1 next (2.6 um).
    ::spt::run six_last [::spt::nodes {X0 0 0 X1 3.1 0 X2 0 10 X3 2.8 10}]
} -result {PASS {least 2.300 um (X2-X3), limit 2.0 um}}

test spacing-4.6 {the figure names the least of six unequal pairs: the first pair} -body {
    # X0-X1 is the nearest pair (2.3 um), X2-X3 next (2.6 um).
    ::spt::run six_first [::spt::nodes {X0 0 0 X1 2.8 0 X2 0 10 X3 3.1 10}]
} -result {PASS {least 2.300 um (X0-X1), limit 2.0 um}}

# ---------------------------------------------------------------------------
# spacing-5: nothing to judge
# ---------------------------------------------------------------------------

# A planted cell: DESC written as build/tests/spacing/NAME/cell.dict, and
# 7.10 run on it through eslice::check: {error-raised verdict-line}.
proc ::spt::check_planted {name desc} {
    set d [::spt::dir $name]
    eslice::spit [file join $d cell.dict] $desc\n
    set cell tests/spacing/$name
    set code [catch {eslice::check $cell -only 7.10} out]
    set rpt [string trim [eslice::slurp [file join $::etest::root build $cell check.rpt]]]
    return [list $code [regsub -all {\s+} $rpt " "]]
}

test spacing-5.1 {a cell description with no storage nodes fails 7.10, never "no storage nodes" PASS} -body {
    ::spt::check_planted nonodes {kind leaf slice dice_latch nodes {}}
} -result {1 {7.10 spacing tests/spacing/nonodes FAIL no storage nodes in the cell description (nodes {}): no pair to judge}}

test spacing-5.2 {a cell description with one storage node fails 7.10} -body {
    ::spt::check_planted onenode {kind leaf slice dice_latch nodes X0}
} -result {1 {7.10 spacing tests/spacing/onenode FAIL one storage node in the cell description (X0): no pair to judge}}

# node_spacing.py output for X0..X3 (all pairs 3.0 um apart, dbu 0.001 um),
# with the PAIR lines replaced by PAIRS when given.
proc ::spt::out {{pairs {}}} {
    if {$pairs eq {}} {
        foreach {a b} {X0 X1 X0 X2 X0 X3 X1 X2 X1 X3 X2 X3} {lappend pairs [list $a $b 3.0000 9000000]}
    }
    set t "NODE X0 1 0.25\nNODE X1 1 0.25\nNODE X2 1 0.25\nNODE X3 1 0.25\nDBU 0.001\n"
    foreach p $pairs {
        lassign $p a b um d2
        append t "PAIR $a $b $um $d2 0.0000 0.0000 3.0000 0.0000\n"
    }
    append t "RESULT nodes 4 pairs 6\n"
    return $t
}

test spacing-5.3 {the planted output of six good pairs reads (the cases below differ from it in one line)} -body {
    set m [eslice::spacing::parse [::spt::out] {X0 X1 X2 X3} planted]
    list [llength [dict get $m pairs]] [dict get $m dbu]
} -result {6 0.001}

test spacing-5.4 {a pair given twice in place of another (X2-X3 missing) fails} -body {
    set pairs {}
    foreach {a b} {X0 X1 X0 X2 X0 X3 X1 X2 X1 X3 X0 X1} {lappend pairs [list $a $b 3.0000 9000000]}
    eslice::spacing::parse [::spt::out $pairs] {X0 X1 X2 X3} planted
} -returnCodes error -result {node_spacing.py gave the pair X0-X1 twice (log planted)}

test spacing-5.5 {a pair of a node not asked for fails} -body {
    set pairs {}
    foreach {a b} {X0 X1 X0 X2 X0 X3 X1 X2 X1 X3 X2 X9} {lappend pairs [list $a $b 3.0000 9000000]}
    eslice::spacing::parse [::spt::out $pairs] {X0 X1 X2 X3} planted
} -returnCodes error -result {node_spacing.py gave a pair X2-X9 of nodes not asked for (log planted)}

test spacing-5.6 {a distance that is not the root of its squared value fails} -body {
    set pairs {}
    foreach {a b} {X0 X1 X0 X2 X0 X3 X1 X2 X1 X3} {lappend pairs [list $a $b 3.0000 9000000]}
    lappend pairs {X2 X3 3.0000 1000000}
    eslice::spacing::parse [::spt::out $pairs] {X0 X1 X2 X3} planted
} -returnCodes error -result {node_spacing.py: pair X2-X3 is 3.0000 um but its squared distance 1000000 gives 1.0000 um (log planted)}

test spacing-5.7 {output with a RESULT line and no PAIR line fails} -body {
    eslice::spacing::parse [regsub -all -line {^PAIR .*\n} [::spt::out] ""] {X0 X1 X2 X3} planted
} -returnCodes error -result {node_spacing.py gave 0 pairs, not 6 (log planted)}

test spacing-5.8 {a garbled PAIR line fails} -body {
    eslice::spacing::parse [string map {"PAIR X1 X3 3.0000" "PAIR X1 X3 3.0 um"} [::spt::out]] {X0 X1 X2 X3} planted
} -returnCodes error -match glob -result {node_spacing.py: cannot read 'PAIR X1 X3 3.0 um *' (log planted)}

cleanupTests
