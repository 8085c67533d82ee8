# The sign-off (eslice specification, section 7): every check of section 7
# on every cell that the tests build, run once per test run on the main
# build by ::etest::signoff (tests/lib.tcl), each verdict line asserted
# here.  It runs early (after the leaf tests, before the tests of single
# checks), so that later test files read its lines instead of running
# their check again.
#
#   signoff-1.*  the fixed lists of checks name every check registered for
#                a leaf, a tile and a block, and nothing else
#   signoff-2.*  dice_latch (the slice and its 2x2 abutment array):
#                eslice::check raises no error; one test per check, each
#                line PASS; no other line
#   signoff-3.*  reg1x2, the same
#   signoff-4.*  the block, the same
#   signoff-5.*  the reading of a report: a check that prints no line, a
#                FAIL, a line of an unlisted check and a line that does not
#                read are each told apart from a pass
#   signoff-6.*  planted copies of the committed views (each variant is
#                written by the test into the copy's views/ from the
#                committed file, so it follows a regeneration of that
#                file; none is kept under tests/cases/): one committed
#                Liberty figure 1.1 % off the regenerated one, per cell
#                and per corner (both signs among the four), fails exactly
#                the 7.5 line of that cell, naming the corner and the
#                figure; a specify delay changed in a committed Verilog
#                model fails 7.8 alone; a committed Liberty that sta warns
#                about fails 7.4 (and 7.5, whose word then differs).  In
#                each copy the Liberty gates 7.4, 7.5 and 7.8 run on both
#                cells; 7.6, which reads one point of the committed
#                Liberty, is not run in these copies (its planted tables
#                are in tests/34_resim.test).
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::t25 {
    variable root $::etest::root
    # the time this file takes, printed at its end
    variable t0 [eslice::clock_ms]
}

# ---------------------------------------------------------------------------
# signoff-1: the fixed lists against the registered checks
# ---------------------------------------------------------------------------

# The {id name} pairs registered for KIND, in the order eslice::check runs
# them.
proc ::t25::registered {kind} {
    return [lmap c [lsort -dictionary -index 0 $::eslice::checklist($kind)] {lrange $c 0 1}]
}

foreach {n cell kind} {1 dice_latch leaf 2 reg1x2 tile 3 block block} {
    test signoff-1.$n "the sign-off of $cell lists every check registered for a $kind, in order" -body {
        expr {[::t25::registered $kind] eq [lrange [dict get $::etest::signoff_cells $cell] 0 end]
              ? "equal" : "registered: [::t25::registered $kind]"}
    } -result equal
}

# ---------------------------------------------------------------------------
# signoff-2 to 4: the sign-off of each cell
# ---------------------------------------------------------------------------

# The lines each check must print: the cell, and for 7.1 of the slice its
# abutment array too.
proc ::t25::expected {cell id} {
    if {$cell eq "dice_latch" && $id eq "7.1"} {
        return [list [list $cell PASS] [list $cell:2x2 PASS]]
    }
    return [list [list $cell PASS]]
}

foreach {g cell} {2 dice_latch 3 reg1x2 4 block} {
    test signoff-$g.0 "eslice::check $cell (every check) raises no error" -body {
        set s [::etest::signoff $cell]
        puts [dict get $s report]
        list [dict get $s code] [dict get $s error]
    } -result {0 {}}
    set k 0
    foreach c [dict get $::etest::signoff_cells $cell] {
        incr k
        lassign $c id name
        test signoff-$g.$k "$cell: $id $name prints its lines, each PASS" -body {
            lrange [lindex [::etest::verdicts [dict get [::etest::signoff $cell] report] [list $c]] 0] 2 end
        } -result [::t25::expected $cell $id]
    }
    test signoff-$g.[incr k] "$cell: the report holds no line of another check and none that does not read" -body {
        set v [::etest::verdicts [dict get [::etest::signoff $cell] report] \
                   [dict get $::etest::signoff_cells $cell]]
        lsearch -all -inline -index 0 $v unlisted
    } -result {}
}

# ---------------------------------------------------------------------------
# signoff-5: reading a report
# ---------------------------------------------------------------------------

set ::t25::report {7.1   drc       dice_latch         PASS  0 errors
7.1   drc       dice_latch:2x2     PASS  0 errors
7.5   libregen  dice_latch         PASS  typ PASS: all 10 figures equal; slow PASS: all 10 figures equal
7.11  block-sta-typ block            PASS  worst setup slack 1 ns}

test signoff-5.1 {a report with every line PASS reads as the expected lines} -body {
    ::etest::verdicts $::t25::report {{7.1 drc} {7.5 libregen} {7.11 block-sta-typ}}
} -result {{7.1 drc {dice_latch PASS} {dice_latch:2x2 PASS}} {7.5 libregen {dice_latch PASS}} {7.11 block-sta-typ {block PASS}}}

test signoff-5.2 {a check that printed no line gives no entry (its sign-off test then fails)} -body {
    set t [join [lsearch -all -inline -not [split $::t25::report \n] {7.5 *}] \n]
    set v [::etest::verdicts $t {{7.1 drc} {7.5 libregen}}]
    list [lindex $v 1] [expr {[lrange [lindex $v 1] 2 end] eq [::t25::expected dice_latch 7.5]}]
} -result {{7.5 libregen} 0}

test signoff-5.3 {a FAIL on the array alone is a FAIL of 7.1, with its figure} -body {
    set t [string map {{dice_latch:2x2     PASS  0 errors} {dice_latch:2x2     FAIL  1 errors (M1.b 1)}} $::t25::report]
    lindex [::etest::verdicts $t {{7.1 drc}}] 0
} -result {7.1 drc {dice_latch PASS} {dice_latch:2x2 FAIL {1 errors (M1.b 1)}}}

test signoff-5.4 {a line of an unlisted check and a line that does not read are kept} -body {
    set t "$::t25::report\n7.99  other     dice_latch         PASS  x\ngarbage line"
    lsearch -all -inline -index 0 [::etest::verdicts $t {{7.1 drc} {7.5 libregen} {7.11 block-sta-typ}}] unlisted
} -result {{unlisted {7.99  other     dice_latch         PASS  x}} {unlisted {garbage line}}}

test signoff-5.5 {a verdict other than PASS or FAIL does not read as a verdict line} -body {
    ::etest::report_lines "7.5   libregen  dice_latch         SKIP  not run"
} -result {{{} {} {} {} {7.5   libregen  dice_latch         SKIP  not run}}}

# ---------------------------------------------------------------------------
# signoff-6: planted copies of the committed views
# ---------------------------------------------------------------------------

proc ::t25::libname {cell corner} {
    return ${cell}_[dict get {typ typ_1p20V_25C slow slow_1p08V_125C} $corner].lib
}

# A copy of the product holding, in its build folder, the view files of
# dice_latch and reg1x2 from the main build (::etest::build_design), with
# the stamps that say what each was made from.
proc ::t25::copy {tag} {
    ::etest::build_design
    set dir [::etest::copy $tag]
    # the built views with their stamps, which the checks take as fresh
    ::etest::copy_views $dir {dice_latch reg1x2}
    return $dir
}

# Run the Liberty gates 7.4, 7.5 and 7.8 on both cells in DIR: a list of
# {id cell verdict figure}, in the order printed, and the exit code.
proc ::t25::gates {dir} {
    set r [::etest::magic $dir {
        set failed 0
        foreach c {dice_latch reg1x2} {
            if {[catch {eslice::check $c -only {7.4 7.5 7.8}}]} {incr failed}
        }
        puts "ESLICE-FAILED $failed"
    } gates]
    set out {}
    foreach l [split [dict get $r out] \n] {
        if {[regexp {^(7\.[458])\s+\S+\s+(\S+)\s+(PASS|FAIL)  (.*)$} $l -> id c v fig]} {
            lappend out [list $id $c $v $fig]
        }
    }
    set failed ""
    regexp -line {^ESLICE-FAILED (\d+)$} [dict get $r out] -> failed
    return [list $out $failed]
}

# The verdicts of GATES ({id cell verdict figure} lines) as "id cell
# verdict", and the figure of line ID of CELL.
proc ::t25::verdicts {gates} {
    return [lmap g $gates {lrange $g 0 2}]
}
proc ::t25::figure {gates id cell} {
    foreach g $gates {
        if {[lindex $g 0] eq $id && [lindex $g 1] eq $cell} {return [lindex $g 3]}
    }
    return ""
}

# The six lines of the gates with only ID of CELL failing.
proc ::t25::only_fails {fails} {
    set out {}
    foreach c {dice_latch reg1x2} {
        foreach id {7.4 7.5 7.8} {
            lappend out [list $id $c [expr {"$id $c" in $fails ? "FAIL" : "PASS"}]]
        }
    }
    return $out
}

# A glob pattern that matches TEXT literally.
proc ::t25::literal {text} {
    return [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $text]
}

# A figure of a timing table in the committed Liberty file COMMITTED whose
# regenerated value (in REGENERATED) is at least 0.05 ns (so that 1.1 % of
# it exceeds the 0.5 ps floor) and whose text occurs once in COMMITTED:
# the first such, in file order.  Returns {path committed-text regenerated}.
proc ::t25::timing_figure {committed regenerated} {
    set a [eslice::lib::flatten [eslice::lib::read $committed]]
    set b [eslice::lib::flatten [eslice::lib::read $regenerated]]
    set text [eslice::slurp $committed]
    dict for {k v} $a {
        lassign $v kind val floor
        if {$kind ne "num" || $floor == 0 || ![dict exists $b $k]} continue
        set vb [lindex [dict get $b $k] 1]
        if {abs($vb) < 0.05} continue
        set re "\[\" ,(\][string map {. \\. - \\-} $val](?=\[\", ;)\])"
        if {[regexp -all $re $text] == 1} {return [list $k $val $vb]}
    }
    error "no timing figure of at least 0.05 ns with a unique text in $committed"
}

# In copy DIR, set one timing figure of the committed Liberty of CELL at
# CORNER to FACTOR times its regenerated value.  Returns {path new old}.
proc ::t25::plant_figure {dir cell corner factor} {
    set committed [file join $dir views lib [::t25::libname $cell $corner]]
    set regenerated [file join $dir build $cell [::t25::libname $cell $corner]]
    lassign [::t25::timing_figure $committed $regenerated] path old vb
    set new [format %.6g [expr {$vb * $factor}]]
    set re "(\[\" ,(\])[string map {. \\. - \\-} $old](?=\[\", ;)\])"
    set text [eslice::slurp $committed]
    regsub $re $text "\\1$new" text
    eslice::spit $committed $text
    return [list $path $new $old]
}

set ::t25::n 0
foreach {cell corner factor} {dice_latch typ 1.011 dice_latch slow 0.989
                              reg1x2 typ 0.989 reg1x2 slow 1.011} {
    set other [expr {$corner eq "typ" ? "slow" : "typ"}]
    test signoff-6.[incr ::t25::n] "a committed $corner figure of $cell x$factor of the regenerated one fails only 7.5 of $cell, naming $corner and the figure" -body {
        set dir [::t25::copy plant_${cell}_${corner}]
        lassign [::t25::plant_figure $dir $cell $corner $factor] path new old
        lassign [::t25::gates $dir] g failed
        set fig [::t25::figure $g 7.5 $cell]
        set ratio 0
        regexp {largest deviation ([0-9.]+) of its limit} $fig -> ratio
        list [::t25::verdicts $g] $failed \
            [string match "*$corner FAIL: * figures, largest deviation * of its limit ($new committed, * at [::t25::literal $path]*" $fig] \
            [expr {$ratio > 1.0}] [regexp "$other PASS: " $fig] $fig
    } -match glob -result [list [::t25::only_fails [list "7.5 $cell"]] 1 1 1 1 *]
}

# The specify statement of output Q (eslice-pins Q=...) of the module
# whose eslice-pins line comes last in TEXT: change the first value of its
# (posedge E => ...) statement by one unit of its sixth significant digit.
# Returns {text q old new}.
proc ::t25::plant_specify {text} {
    set starts [regexp -all -indices -inline {// eslice-pins: D=\S+ E=\S+ Q=(\S+)} $text]
    if {[llength $starts] == 0} {error "no eslice-pins line"}
    lassign [lindex $starts end-1] s
    regexp -start $s {// eslice-pins: D=\S+ E=\S+ Q=(\S+)} $text -> q
    if {![regexp -start $s -indices {\(posedge E => \(Q : D\)\) = \(([-0-9.eE+]+),} $text -> at]} {
        error "no E arc after the last eslice-pins line"
    }
    lassign $at a b
    set old [string range $text $a $b]
    set unit [expr {10.0 ** (floor(log10(abs($old))) - 5)}]
    set new [format %.6g [expr {$old + $unit}]]
    return [list [string replace $text $a $b $new] $q $old $new]
}

test signoff-6.5 {a specify delay changed in reg1x2's committed model (its last bit's E arc) fails only 7.8 of reg1x2, naming it} -body {
    set dir [::t25::copy plant_specify]
    set v [file join $dir views verilog reg1x2.v]
    lassign [::t25::plant_specify [eslice::slurp $v]] text q old new
    eslice::spit $v $text
    lassign [::t25::gates $dir] g failed
    set fig [::t25::figure $g 7.8 reg1x2]
    list [::t25::verdicts $g] $failed \
        [string match "built: * delays equal their Liberty values; committed: [::t25::literal $q] epath: specify $new, Liberty *" $fig] $fig
} -match glob -result [list [::t25::only_fails {{7.8 reg1x2}}] 1 1 *]

test signoff-6.6 {a committed Liberty that sta warns about fails 7.4 of its cell (and 7.5, the word differs); the rest pass} -body {
    set dir [::t25::copy plant_warn]
    set f [file join $dir views lib [::t25::libname dice_latch slow]]
    set text [eslice::slurp $f]
    if {![regexp -indices {timing_sense : (\w+);} $text -> at]} {error "no timing_sense in $f"}
    set sense [string range $text {*}$at]
    eslice::spit $f [string replace $text {*}$at ${sense}x]
    lassign [::t25::gates $dir] g failed
    set f4 [::t25::figure $g 7.4 dice_latch]
    set f5 [::t25::figure $g 7.5 dice_latch]
    list [::t25::verdicts $g] $failed \
        [string match "1 of 4 files not clean; first: views/lib/[::t25::libname dice_latch slow]: Warning*${sense}x*" $f4] \
        [string match "typ PASS: *; slow FAIL: */timing_sense: '${sense}x' committed, '$sense' regenerated" $f5] $f4
} -match glob -result [list [::t25::only_fails {{7.4 dice_latch} {7.5 dice_latch}}] 1 1 1 *]

puts "25_signoff.test: [format %.1f [expr {([eslice::clock_ms] - $::t25::t0) / 1000.0}]] s"
cleanupTests
