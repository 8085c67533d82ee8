# eslice::tile: one word x two bits of dice_latch (eslice specification,
# sections 2, 3 and 5).
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

proc tile_outputs {} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $::etest::root build reg1x2] -types f *]] {
        lappend out [file tail $f] [lindex [exec md5sum $f] 0]
    }
    return $out
}

test tile-1.1 {the two-bit macro builds with its ports in the CDL order} -setup {
    if {![file exists [file join $::etest::root build dice_latch dice_latch.cdl]]} {
        eslice::views dice_latch -only cdl
    }
} -body {
    eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch
    set d [eslice::describe reg1x2]
    list [dict get $d kind] [join [dict get $d ports]]
} -result {tile {E D[1] D[0] Q[1] Q[0] VDD VSS}}

test tile-1.2 {the tile CDL: the leaf's CDL and one instance per bit} -body {
    set t [eslice::slurp [file join $::etest::root build reg1x2 reg1x2.cdl]]
    list [regexp -line {^\.subckt reg1x2 E D\[1\] D\[0\] Q\[1\] Q\[0\] VDD VSS$} $t] \
        [regexp -line {^\.subckt dice_latch D E Q VDD VSS} $t] \
        [regexp -all -line {^xbit\d+ D\[\d\] E Q\[\d\] VDD VSS dice_latch$} $t]
} -result {1 1 2}

test tile-1.3 {VDD and VSS pins are on Metal3 only; the signal pins on Metal2} -body {
    set py [file join [temporaryDirectory] tpins.py]
    eslice::spit $py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
t = ly.top_cell()
out = []
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for s in t.shapes(li).each():
        if s.is_text():
            out.append("%s:%d/%d" % (s.text.string, info.layer, info.datatype))
print(" ".join(sorted(out)))
}
    exec [eslice::python] $py [file join $::etest::root build reg1x2 reg1x2.gds]
} -result {D[0]:10/25 D[1]:10/25 E:10/25 Q[0]:10/25 Q[1]:10/25 VDD:30/25 VSS:30/25}

test tile-1.4 {the macro boundary holds the slices and their NWell overhang} -body {
    set d [eslice::describe reg1x2]
    lassign [dict get $d bbox] x1 y1 x2 y2
    set y0 [dict get $d slice_y]
    list $x1 $y1 [expr {$x2 - $x1}] [expr {$y0 >= [eslice::pitch nwell_top_ext]}] \
        [expr {$y2 >= $y0 + [eslice::pitch slice_height] + [eslice::pitch nwell_top_ext]}]
} -result [list 0 0 [expr {2 * [eslice::pitch bit_pitch]}] 1 1]

test tile-2.1 {-words 0 names the option, the value and the limit} -setup {
    set ::tbefore [tile_outputs]
} -body {
    eslice::tile reg1x2 -words 0 -bits 2 -leaf dice_latch
} -returnCodes error -result {eslice tile reg1x2: option -words value '0' must be a whole number of at least 1}

test tile-2.2 {a non-number of bits is refused} -body {
    eslice::tile reg1x2 -bits two
} -returnCodes error -result {eslice tile reg1x2: option -bits value 'two' is not a number}

test tile-2.3 {a fraction of bits is refused} -body {
    eslice::tile reg1x2 -bits 1.5
} -returnCodes error -result {eslice tile reg1x2: option -bits value '1.5' must be a whole number of at least 1}

test tile-2.4 {an unknown leaf is refused} -body {
    eslice::tile reg1x2 -leaf nokit_dff
} -returnCodes error -result {eslice tile reg1x2: option -leaf value 'nokit_dff' is not a known leaf; known leaves: dice_latch}

test tile-2.5 {more words than a latch tile holds name the limit} -body {
    eslice::tile reg1x2 -words 2
} -returnCodes error -match glob -result {eslice tile reg1x2: option -words value 2: a dice_latch tile holds 1 word*}

test tile-2.6 {bits past the limit are refused, the limit itself is accepted by the check} -body {
    eslice::tile reg1x2 -bits 9
} -returnCodes error -result {eslice tile reg1x2: option -bits value 9 is above the limit of 8 bits of this tile}

test tile-2.7 {an unknown option is refused} -body {
    eslice::tile reg1x2 -rows 1
} -returnCodes error -match glob -result {eslice tile reg1x2: unknown option '-rows'*}

test tile-2.8 {every refused call above left the earlier outputs untouched} -body {
    expr {[tile_outputs] eq $::tbefore}
} -result 1



test tile-3.1 {7.2 on the tile: the extraction matches the tile CDL, ports in order} -setup {
    eslice::views dice_latch -only {ext cdl}
    eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch
    eslice::views reg1x2 -only ext
} -body {
    eslice::check reg1x2 -only 7.2
} -match glob -result {7.2 *lvs *reg1x2 *PASS  match*ports E D\[1\] D\[0\] Q\[1\] Q\[0\] VDD VSS}

test tile-3.2 {7.2 on the tile fails when two ports are swapped in the tile's .subckt line} -body {
    set dir [file join $::etest::root build reg1x2]
    set cdl [file join [temporaryDirectory] reg1x2_swapped.cdl]
    set t [eslice::slurp [file join $dir reg1x2.cdl]]
    regsub -line {^\.subckt reg1x2 E D\[1\] D\[0\]} $t {.subckt reg1x2 E D[0] D[1]} t
    eslice::spit $cdl $t
    set r [eslice::lvs::run [file join $dir ext reg1x2_lvs.spice] $cdl reg1x2 \
               [file join [temporaryDirectory] lvs-swap]]
    list [dict get $r match] [expr {[dict get $r port_error] ne ""}]
} -result {1 1}
cleanupTests
