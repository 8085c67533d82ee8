# The LEF view and check 7.7 of dice_latch and the tile reg1x2 (eslice
# specification, sections 6, 7 and 11).
#
#   lef-1.*  the view and the real check on the design built by
#            ::etest::build_design: the committed LEF equals the regenerated
#            one and every pin is on its shape, for the leaf and the tile;
#            the view is the same when written again; its contents (class,
#            symmetry, pin uses, pins on routing layers only)
#   lef-2.*  F9: a LEF pin moved off its shape (patches to a copy of the
#            committed LEF), one into empty space, one onto another net
#   lef-3.*  the two terms apart, and garbled or missing inputs: a LEF one
#            character off the regenerated one, CR LF line ends, a truncated
#            LEF, a pin with no shapes, an unknown layer, a layout port
#            missing from the LEF, a wrong ORIGIN, missing files
#   lef-4.*  lef_pins.py output read line by line: counts that disagree
#            with the lines, an unknown line, two RESULT lines, an exit
#            status that disagrees
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::left {
    variable scratch [file join $::etest::root build tests lef]
}

proc ::left::dir {tag} {
    variable scratch
    set d [file join $scratch $tag]
    file delete -force $d
    file mkdir $d
    return $d
}

# Files of a cell of the design built by ::etest::build_design (default:
# the leaf).
proc ::left::built {name {cell dice_latch}} {
    ::etest::build_design
    set f [file join $::etest::root build $cell $name]
    if {![file isfile $f]} {error "lef test: no $f"}
    return $f
}

# 7.7 of CELL in the sign-off (::etest::signoff, tests/lib.tcl: every
# check run once through the public command): {error-code verdict
# figure}, the code 1 unless the one 7.7 line passed.
proc ::left::check {cell} {
    lassign [::etest::signoff_one $cell 7.7 lef] v fig
    puts "7.7 $cell $v $fig"
    return [list [expr {$v ne "PASS"}] $v $fig]
}

# Judge LEF TEXT written as the committed LEF of a scratch folder against
# the regenerated LEF and layout of the built leaf: {verdict figure}.
proc ::left::judge {tag text} {
    set d [::left::dir $tag]
    set f [file join $d dice_latch.lef]
    eslice::spit $f $text
    set r [eslice::lef::judge dice_latch $f [::left::built dice_latch.lef] \
               [::left::built dice_latch.gds] $d]
    return [list [dict get $r verdict] [dict get $r figure]]
}

# The text of pin NAME's section in LEF text T.
proc ::left::pin {t name} {
    if {![regexp "\n  PIN $name\n(.*?)\n  END $name\n" $t -> body]} {
        error "lef test: no pin $name"
    }
    return $body
}

# ---------------------------------------------------------------------------
# lef-1: the view and the real check
# ---------------------------------------------------------------------------

test lef-1.1 {the leaf passes 7.7: committed LEF equal to the regenerated one, pins on their shapes} -body {
    ::left::check dice_latch
} -result {0 PASS {equal to regenerated; 5/5 pin shapes of 5 pins on their nets}}

test lef-1.2 {the LEF view is the same file when written again} -body {
    set d [::left::dir again]
    file copy [::left::built dice_latch.lef] [file join $d first.lef]
    eslice::views dice_latch -only lef
    expr {[eslice::slurp [file join $d first.lef]] eq [eslice::slurp [::left::built dice_latch.lef]]}
} -result 1

test lef-1.3 {the LEF: CLASS CORE, SYMMETRY X Y, VDD power, VSS ground, five pins} -body {
    set t [eslice::slurp [::left::built dice_latch.lef]]
    list [regexp {\n  CLASS CORE ;\n} $t] [regexp {\n  SYMMETRY X Y ;\n} $t] \
        [regexp {USE POWER ;} [::left::pin $t VDD]] [regexp {USE GROUND ;} [::left::pin $t VSS]] \
        [lsort [regexp -all -inline -line {^  PIN \S+$} $t]]
} -result {1 1 1 1 {{  PIN D} {  PIN E} {  PIN Q} {  PIN VDD} {  PIN VSS}}}

test lef-1.4 {pins are on routing layers only (no GatPoly pin shapes), and no date is written} -body {
    set t [eslice::slurp [::left::built dice_latch.lef]]
    set layers {}
    foreach p {D E Q VDD VSS} {
        foreach {- l} [regexp -all -inline {LAYER (\S+) ;} [::left::pin $t $p]] {lappend layers $l}
    }
    list [lsort -unique $layers] [regexp {20[0-9][0-9]|DATE|[0-9]:[0-9][0-9]:[0-9]} $t]
} -result {{Metal1 Metal2} 0}

test lef-1.5 {the tile reg1x2 passes 7.7} -body {
    ::left::check reg1x2
} -result {0 PASS {equal to regenerated; 7/7 pin shapes of 7 pins on their nets}}

test lef-1.6 {the tile's LEF: CLASS BLOCK, no SYMMETRY, VDD and VSS on Metal3, seven pins} -body {
    set t [eslice::slurp [::left::built reg1x2.lef reg1x2]]
    list [regexp {\n  CLASS BLOCK ;\n} $t] [regexp {SYMMETRY} $t] \
        [regexp {USE POWER ;.*LAYER Metal3 ;} [::left::pin $t VDD]] \
        [regexp {USE GROUND ;.*LAYER Metal3 ;} [::left::pin $t VSS]] \
        [lsort [regexp -all -inline -line {^  PIN \S+$} $t]]
} -result {1 0 1 1 {{  PIN D[0]} {  PIN D[1]} {  PIN E} {  PIN Q[0]} {  PIN Q[1]} {  PIN VDD} {  PIN VSS}}}

# ---------------------------------------------------------------------------
# lef-2: F9, a LEF pin moved off its shape
# ---------------------------------------------------------------------------

# 7.7 on a copy of the repository with PATCH applied to its committed LEF,
# judged against the regenerated LEF and the layout of the built leaf.
proc ::left::f9 {tag patch} {
    set d [::etest::copy $tag]
    ::etest::patch $d $patch
    set lef [file join $d views lef dice_latch.lef]
    set w [::left::dir $tag]
    set r [eslice::lef::judge dice_latch $lef [::left::built dice_latch.lef] \
               [::left::built dice_latch.gds] $w]
    set p [eslice::lef::pins $lef [::left::built dice_latch.gds] dice_latch $w]
    return [list [dict get $r verdict] [dict get $p shapes] [dict get $p off] [dict get $p lines] \
                [string match "*1 off, 0 errors*" [dict get $r figure]]]
}

test lef-2.1 {F9: pin Q moved into empty space fails, the other four pins on their shapes} -body {
    ::left::f9 f9_off F9_lef_pin_moved_off.patch
} -match glob -result {FAIL 5 1 {{SHAPE Q Metal2 * OFF *}} 1}

test lef-2.2 {F9: pin Q moved onto another net's Metal2 (D) fails} -body {
    ::left::f9 f9_other F9_lef_pin_onto_other_net.patch
} -match glob -result {FAIL 5 1 {{SHAPE Q Metal2 * OFF *}} 1}

test lef-2.3 {the pin term alone: the F9 LEF as both committed and regenerated fails on the pin} -body {
    set d [::etest::copy f9_both]
    ::etest::patch $d F9_lef_pin_moved_off.patch
    set lef [file join $d views lef dice_latch.lef]
    set r [eslice::lef::judge dice_latch $lef $lef [::left::built dice_latch.gds] [::left::dir f9_both]]
    list [dict get $r verdict] [dict get $r figure]
} -match glob -result {FAIL {equal to regenerated; 4/5 pin shapes of 5 pins on their nets; 1 off, 0 errors: SHAPE Q Metal2 0.125 0.575 0.325 3.820 OFF 0.649000}}

# ---------------------------------------------------------------------------
# lef-3: one term at a time, garbled and missing inputs
# ---------------------------------------------------------------------------

test lef-3.1 {the regenerated LEF as committed passes} -body {
    ::left::judge same [eslice::slurp [::left::built dice_latch.lef]]
} -result {PASS {equal to regenerated; 5/5 pin shapes of 5 pins on their nets}}

test lef-3.2 {one character off the regenerated LEF (an OBS coordinate) fails on equality alone} -body {
    set t [eslice::slurp [::left::built dice_latch.lef]]
    set obs [string first "  OBS\n" $t]
    set i [string first "RECT " $t $obs]
    # The first digit of that RECT's first coordinate, changed by one.
    set c [string index $t [expr {$i + 5}]]
    set n [expr {$c eq "9" ? 8 : $c + 1}]
    ::left::judge onechar [string replace $t [expr {$i + 5}] [expr {$i + 5}] $n]
} -match glob -result {FAIL {differs from regenerated at line *; 5/5 pin shapes of 5 pins on their nets}}

test lef-3.3 {CR LF line ends alone are not a difference} -body {
    ::left::judge crlf [string map [list \n \r\n] [eslice::slurp [::left::built dice_latch.lef]]]
} -result {PASS {equal to regenerated; 5/5 pin shapes of 5 pins on their nets}}

test lef-3.4 {a truncated LEF fails: it differs and its pins cannot be read} -body {
    set t [eslice::slurp [::left::built dice_latch.lef]]
    ::left::judge truncated [string range $t 0 [expr {[string first "  END VDD" $t] - 1}]]
} -match glob -result {FAIL {differs from regenerated at line *; pins cannot be checked: lef_pins.py cannot run: LEF: *}}

test lef-3.5 {a pin with no shapes fails} -body {
    set t [eslice::slurp [::left::built dice_latch.lef]]
    regexp "\n  PIN E\n(.*?)\n  END E\n" $t -> body
    set i [string first $body $t]
    set bare "    DIRECTION INPUT ;\n    USE SIGNAL ;"
    ::left::judge noshape [string replace $t $i [expr {$i + [string length $body] - 1}] $bare]
} -match glob -result {FAIL {*pins cannot be checked: lef_pins.py cannot run: LEF: pin E has no shapes}}

test lef-3.6 {a pin on a layer the kit does not have fails} -body {
    set t [eslice::slurp [::left::built dice_latch.lef]]
    regexp "\n  PIN E\n(.*?)\n  END E\n" $t -> body
    set i [string first $body $t]
    set new [string map {"LAYER Metal1 ;" "LAYER Metal9 ;"} $body]
    ::left::judge badlayer [string replace $t $i [expr {$i + [string length $body] - 1}] $new]
} -match glob -result {FAIL {*pins cannot be checked: lef_pins.py cannot run: LEF layer Metal9 is not a drawing layer*}}

test lef-3.7 {a layout port missing from the LEF (pin renamed) fails} -body {
    set t [eslice::slurp [::left::built dice_latch.lef]]
    set t [string map {"\n  PIN E\n" "\n  PIN EN\n" "\n  END E\n" "\n  END EN\n"} $t]
    ::left::judge renamed $t
} -match glob -result {FAIL {*4/5 pin shapes of 5 pins on their nets; 1 off, 2 errors: *}}

test lef-3.8 {an ORIGIN that does not match the boundary fails} -body {
    set t [eslice::slurp [::left::built dice_latch.lef]]
    ::left::judge origin [regsub {ORIGIN \S+ \S+ ;} $t {ORIGIN 0.000 0.005 ;}]
} -match glob -result {FAIL {*5/5 pin shapes of 5 pins on their nets; 0 off, 1 errors: ERROR LEF ORIGIN 0 0.005, prBoundary gives 0 0}}

test lef-3.9 {a missing committed LEF fails} -body {
    set d [::left::dir nocommitted]
    set r [eslice::lef::judge dice_latch [file join $d none.lef] [::left::built dice_latch.lef] \
               [::left::built dice_latch.gds] $d]
    list [dict get $r verdict] [dict get $r figure]
} -match glob -result {FAIL {no committed LEF *none.lef}}

test lef-3.10 {a missing regenerated LEF fails} -body {
    set d [::left::dir noregen]
    set r [eslice::lef::judge dice_latch [::left::built dice_latch.lef] [file join $d none.lef] \
               [::left::built dice_latch.gds] $d]
    list [dict get $r verdict] [dict get $r figure]
} -match glob -result {FAIL {no regenerated LEF *none.lef}}

test lef-3.11 {a missing layout fails the pin term} -body {
    set d [::left::dir nogds]
    set r [eslice::lef::judge dice_latch [::left::built dice_latch.lef] [::left::built dice_latch.lef] [file join $d none.gds] $d]
    list [dict get $r verdict] [dict get $r figure]
} -match glob -result {FAIL {equal to regenerated; pins cannot be checked: lef: no *none.gds}}

# ---------------------------------------------------------------------------
# lef-4: lef_pins.py output read line by line
# ---------------------------------------------------------------------------

# lef_pins.py output for three pins, one shape each, all on; EXTRA lines
# go before RESULT, which is RESULT when given.
proc ::left::out {{extra {}} {result "RESULT pins 3 shapes 3 off 0 errors 0"}} {
    return "SHAPE D Metal2 0.935 0.000 1.135 4.620 ON 0.000000\nSHAPE E Metal1 0.000 1.160 15.840 1.320 ON 0.000000\nSHAPE Q Metal2 0.425 0.575 0.625 3.820 ON 0.000000\n$extra$result\n"
}

test lef-4.1 {the planted output reads (the cases below differ from it in one line)} -body {
    set p [eslice::lef::read_pins [::left::out] 0 planted.lef planted]
    list [dict get $p pins] [dict get $p shapes] [dict get $p off] [dict get $p errors]
} -result {3 3 0 0}

test lef-4.2 {a RESULT that counts more shapes than the SHAPE lines fails} -body {
    eslice::lef::read_pins [::left::out {} "RESULT pins 3 shapes 4 off 0 errors 0"] 0 planted.lef planted
} -returnCodes error -result {lef_pins.py RESULT (pins 3 shapes 4 off 0 errors 0) disagrees with its lines (pins 3 shapes 3 off 0 errors 0) (log planted)}

test lef-4.3 {an OFF shape that the RESULT line does not count fails} -body {
    eslice::lef::read_pins [::left::out "SHAPE Q Metal1 0.4 0.5 0.6 0.7 OFF 0.040000\n" "RESULT pins 3 shapes 4 off 0 errors 0"] 0 planted.lef planted
} -returnCodes error -result {lef_pins.py RESULT (pins 3 shapes 4 off 0 errors 0) disagrees with its lines (pins 3 shapes 4 off 1 errors 0) (log planted)}

test lef-4.4 {a line of another kind fails} -body {
    eslice::lef::read_pins [::left::out "WARNING layer Metal9 skipped\n"] 0 planted.lef planted
} -returnCodes error -result {lef_pins.py: unparsed line 'WARNING layer Metal9 skipped' (log planted)}

test lef-4.5 {two RESULT lines fail} -body {
    eslice::lef::read_pins [::left::out "RESULT pins 3 shapes 3 off 0 errors 0\n"] 0 planted.lef planted
} -returnCodes error -result {lef_pins.py printed two RESULT lines (log planted)}

test lef-4.6 {an ERROR line with exit 0 fails; with exit 1 it is a finding} -body {
    set t [::left::out "ERROR layout port X is not a LEF pin\n" "RESULT pins 3 shapes 3 off 0 errors 1"]
    list [catch {eslice::lef::read_pins $t 0 planted.lef planted} e] $e \
        [dict get [eslice::lef::read_pins $t 1 planted.lef planted] lines]
} -result {1 {lef_pins.py exit 0 disagrees with its RESULT line (log planted)} {{ERROR layout port X is not a LEF pin}}}

cleanupTests
