# Check 7.9 (originality: XOR against the kit's standard cells) of
# dice_latch (eslice specification, section 7).
#
#   xor-1.*  the real check on the leaf built by ::etest::build_design,
#            against the kit's sg13g2_stdcell.gds
#   xor-2.*  libraries made at test time from the slice itself
#            (tests/cases/xor/make_lib.py): a copy and a mirrored placement
#            must be found equal and fail; a rotated one too; two near
#            copies (XOR 0.09 and 0.36 um2), in both orders, pass and name
#            the smaller
#   xor-3.*  missing or garbled inputs fail
#   xor-4.*  xor_kit.py output read line by line: counts of cells and
#            placements, the least value and the EQUAL lines against the
#            RESULT line; an unknown line
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::xort {
    variable scratch [file join $::etest::root build tests xor]
    variable maker [file join $::etest::root tests cases xor make_lib.py]
    variable spmaker [file join $::etest::root tests cases spacing make_case.py]
}

proc ::xort::dir {tag} {
    variable scratch
    set d [file join $scratch $tag]
    file delete -force $d
    file mkdir $d
    return $d
}

proc ::xort::slice {} {
    ::etest::build_design
    return [file join $::etest::root build dice_latch dice_latch.gds]
}

# A library of SPECS (make_lib.py) made from the slice; returns
# {verdict figure} of the XOR of the slice against it.
proc ::xort::against {tag specs} {
    variable maker
    set d [::xort::dir $tag]
    set lib [file join $d lib.gds]
    eslice::run [file join $d make.log] [eslice::python] $maker [::xort::slice] dice_latch $lib {*}$specs
    set r [eslice::xor::judge dice_latch [::xort::slice] dice_latch $lib $d]
    return [list [dict get $r verdict] [dict get $r figure]]
}

# ---------------------------------------------------------------------------
# xor-1: the real check
# ---------------------------------------------------------------------------

test xor-1.1 {the leaf is equal to no kit standard cell (7.9 in the sign-off)} -body {
    lassign [::etest::signoff_one dice_latch 7.9 xor] v fig
    puts "7.9 dice_latch $v $fig"
    list $v [regexp {^84 cells, 3360 placements; least XOR [0-9.]+ um2 with sg13g2_\S+ } $fig]
} -result {PASS 1}

# ---------------------------------------------------------------------------
# xor-2: libraries made from the slice
# ---------------------------------------------------------------------------

test xor-2.1 {a library holding the slice and a mirrored placement of it: equal, fails} -body {
    ::xort::against copy_mirror {copy:r0:0:0 mirror:m90:3.3:-1.25}
} -match glob -result {FAIL {2 cells, 80 placements; EQUAL to * and * more placements}}

test xor-2.2 {a library holding only a mirrored and moved placement: equal, fails} -body {
    ::xort::against mirror_only {mirror:m0:-2.005:7.1}
} -result {FAIL {1 cells, 40 placements; EQUAL to mirror (M0, bound-ll) and 3 more placements}}

test xor-2.3 {a library holding only a rotated and moved placement: equal, fails} -body {
    ::xort::against rotated {turned:r90:5:5}
} -match glob -result {FAIL {1 cells, 40 placements; EQUAL to turned (R270, *}}

test xor-2.4 {two near copies, the smaller difference first: passes, names it} -body {
    ::xort::against small_big {small:r0:0:0:0.3:0.3 big:r0:0:0:0.6:0.6}
} -result {PASS {2 cells, 80 placements; least XOR 0.0900 um2 with small (R0, origin)}}

test xor-2.5 {two near copies, the larger difference first: passes, names the smaller} -body {
    ::xort::against big_small {big:r0:0:0:0.6:0.6 small:r0:0:0:0.3:0.3}
} -result {PASS {2 cells, 80 placements; least XOR 0.0900 um2 with small (R0, origin)}}

# ---------------------------------------------------------------------------
# xor-3: missing or garbled inputs
# ---------------------------------------------------------------------------

test xor-3.1 {a missing library GDS fails} -body {
    set d [::xort::dir nolib]
    eslice::xor::judge dice_latch [::xort::slice] dice_latch [file join $d none.gds] $d
} -returnCodes error -match glob -result {xor: no *none.gds}

test xor-3.2 {a garbled library GDS fails} -body {
    set d [::xort::dir garbled]
    eslice::spit [file join $d lib.gds] "not a GDS file\n"
    eslice::xor::judge dice_latch [::xort::slice] dice_latch [file join $d lib.gds] $d
} -returnCodes error -match glob -result {*xor_kit.py cannot run: cannot read*}

test xor-3.3 {a slice without GatPoly fails (a compared layer is missing)} -body {
    set d [::xort::dir nopoly]
    set gds [file join $d sp.gds]
    eslice::run [file join $d make.log] [eslice::python] $::xort::spmaker $gds sp node:X0:0:0:0.5:0.5
    eslice::xor::judge sp $gds sp [eslice::kitfile libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds] $d
} -returnCodes error -match glob -result {*the slice sp has no GatPoly (5/0)}

test xor-3.4 {a library with no cell holding Activ, GatPoly or Metal1 fails (nothing compared)} -body {
    set d [::xort::dir emptylib]
    set lib [file join $d lib.gds]
    eslice::run [file join $d make.log] [eslice::python] $::xort::spmaker $lib onlyvia via1:0:0
    eslice::xor::judge dice_latch [::xort::slice] dice_latch $lib $d
} -returnCodes error -match glob -result {*no library cell with Activ, GatPoly or Metal1*}

test xor-3.5 {a missing slice top cell fails} -body {
    set d [::xort::dir notop]
    eslice::xor::judge dice_latch [::xort::slice] nokit_cell \
        [eslice::kitfile libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds] $d
} -returnCodes error -match glob -result {*no cell nokit_cell in *}

# ---------------------------------------------------------------------------
# xor-4: xor_kit.py output read line by line
# ---------------------------------------------------------------------------

# xor_kit.py output for two library cells (XOR 0.09 and 0.36 um2); the
# RESULT line is RESULT when given, EXTRA lines go before it.
proc ::xort::out {{extra {}} {result "RESULT cells 2 placements 80 least 0.090000 small R0 origin equal 0"}} {
    return "CELL small 0.090000 R0 origin\nCELL big 0.360000 R0 origin\n$extra$result\n"
}

test xor-4.1 {the planted output reads (the cases below differ from it in one line)} -body {
    lrange [eslice::xor::read [::xort::out] 0 planted] 0 5
} -result {2 80 0.090000 small R0 origin}

test xor-4.2 {a RESULT that counts a cell with no CELL line fails} -body {
    eslice::xor::read [::xort::out {} "RESULT cells 3 placements 120 least 0.090000 small R0 origin equal 0"] 0 planted
} -returnCodes error -result {xor_kit.py RESULT (3 cells, 120 placements) disagrees with its 2 CELL lines (8 orientations x 5 alignments each) (log planted)}

test xor-4.3 {fewer placements than eight orientations times five alignments per cell fail} -body {
    eslice::xor::read [::xort::out {} "RESULT cells 2 placements 2 least 0.090000 small R0 origin equal 0"] 0 planted
} -returnCodes error -result {xor_kit.py RESULT (2 cells, 2 placements) disagrees with its 2 CELL lines (8 orientations x 5 alignments each) (log planted)}

test xor-4.4 {a RESULT least that is not the least CELL line fails} -body {
    eslice::xor::read [::xort::out {} "RESULT cells 2 placements 80 least 0.360000 big R0 origin equal 0"] 0 planted
} -returnCodes error -result {xor_kit.py RESULT least 0.360000 is not the least of its CELL lines (0.090000) (log planted)}

test xor-4.5 {an unknown line fails} -body {
    eslice::xor::read [::xort::out "SKIP sg13g2_logo no layers\n"] 0 planted
} -returnCodes error -result {xor_kit.py: unparsed line 'SKIP sg13g2_logo no layers' (log planted)}

test xor-4.6 {an EQUAL line that the RESULT does not count, or exit 0 with an equal placement, fails} -body {
    set a [catch {eslice::xor::read [::xort::out "EQUAL small R0 origin\n"] 1 planted} e1]
    set b [catch {eslice::xor::read [::xort::out "EQUAL small R0 origin\n" "RESULT cells 2 placements 80 least 0.090000 small R0 origin equal 1"] 0 planted} e2]
    list $a $e1 $b $e2
} -result {1 {xor_kit.py output disagrees with its RESULT line (log planted)} 1 {xor_kit.py output disagrees with its RESULT line (log planted)}}

cleanupTests
