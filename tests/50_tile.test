# eslice::tile: one word of dice_latch (eslice specification, sections 2,
# 3 and 5): the two-bit macro reg1x2 of the default design, the limit of 8
# bits (reg1x8), refused names and options, and two builds of the design
# that give byte-identical views.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# The view files of CELL: its layout, its description, each view's stamp
# and the files each stamp lists; as a dict of path (under build/CELL) ->
# md5.
proc tile_views {cell} {
    set d [file join $::etest::root build $cell]
    set files [::etest::view_files $cell]
    set out {}
    foreach f $files m [eslice::md5 [lmap f $files {file join $d $f}]] {dict set out $f $m}
    return $out
}

# The default design as its first build in this run made it (the views of
# both cells): their md5 for tile-5.1, and a copy of the files of the
# Liberty and Verilog views, which tile-5.1 puts back after its layout
# rebuild.
# ::tile_kept(CELL) lists the files kept (relative to build/CELL).
proc tile_keep {cell} {
    set d [file join $::etest::root build $cell]
    set keep [file join [temporaryDirectory] first $cell]
    file delete -force $keep
    set ::tile_kept($cell) {}
    foreach view {liberty verilog} {
        set st [string trim [eslice::slurp [file join $d $view.stamp]]]
        foreach f [list $view.stamp {*}[dict get $st files]] {
            file mkdir [file dirname [file join $keep $f]]
            file copy -force [file join $d $f] [file join $keep $f]
            lappend ::tile_kept($cell) $f
        }
    }
}
test tile-0.1 {the default design is built, with the five views of each cell (16 files each: layout, description, stamps and view files)} -body {
    ::etest::build_design
    set ::tile_first [dict create dice_latch [tile_views dice_latch] reg1x2 [tile_views reg1x2]]
    foreach cell {dice_latch reg1x2} {tile_keep $cell}
    list [dict size [dict get $::tile_first dice_latch]] [dict size [dict get $::tile_first reg1x2]]
} -result {16 16}

# KLayout Python that prints the top cell's labels as NAME:layer/datatype.
proc tile_pins_py {} {
    return {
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
}

proc tile_outputs {} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $::etest::root build reg1x2] -types f *]] {
        lappend out [file tail $f] [eslice::md5 [list $f]]
    }
    return $out
}

test tile-1.1 {the two-bit macro builds with its ports in the CDL order} -setup {
    if {![file exists [file join $::etest::root build dice_latch dice_latch.cdl]]
        || ![file exists [file join $::etest::root build dice_latch dice_latch.spice]]} {
        eslice::views dice_latch -only cdl
    }
} -body {
    eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch
    set d [eslice::describe reg1x2]
    list [dict get $d kind] [join [dict get $d ports]]
} -result {tile {E D[1] D[0] Q[1] Q[0] VDD VSS}}

test tile-1.2 {the tile's CDL and SPICE netlist: the leaf's (M cards, X calls) and one instance per bit} -body {
    set out {}
    foreach {ext card} {cdl M spice X} {
        set t [eslice::slurp [file join $::etest::root build reg1x2 reg1x2.$ext]]
        lappend out [regexp -line {^\.subckt reg1x2 E D\[1\] D\[0\] Q\[1\] Q\[0\] VDD VSS$} $t] \
            [regexp -line {^\.subckt dice_latch D E Q VDD VSS} $t] \
            [regexp -all -line {^xbit\d+ D\[\d\] E Q\[\d\] VDD VSS dice_latch$} $t] \
            [regexp -all -line "^$card\\S+ .* sg13_lv_\[np\]mos " $t]
    }
    set out
} -result {1 1 2 38 1 1 2 38}

test tile-1.3 {VDD and VSS pins are on Metal3 only; the signal pins on Metal2} -body {
    ::etest::python_out tpins [tile_pins_py] [file join $::etest::root build reg1x2 reg1x2.gds]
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

test tile-2.6 {bits past the limit (9) are refused; the limit itself builds (tile-2.21)} -body {
    eslice::tile reg1x2 -bits 9
} -returnCodes error -result {eslice tile reg1x2: option -bits value 9 is above the limit of 8 bits of this tile}

test tile-2.7 {an unknown option is refused} -body {
    eslice::tile reg1x2 -rows 1
} -returnCodes error -match glob -result {eslice tile reg1x2: unknown option '-rows'*}

# Names that are not identifiers, and numbers that Tcl reads but that are
# no count: each refused before anything is written, anywhere
# (::etest::refused lists every file made or changed under the repository
# and beside it).
set n 7
foreach name {../evil evil/x /tmp/evil {my reg} {} 9reg} {
    incr n
    test tile-2.$n "the tile name '$name' is refused; nothing is written" -body {
        ::etest::refused [list eslice::tile $name -words 1 -bits 2 -leaf dice_latch]
    } -result [list 1 "eslice tile: name '$name' is not an identifier (a letter or _, then letters, digits or _)" {}]
}
foreach {opt v} {words NaN bits Inf bits -Inf words 1e999 bits 0x8 bits 010} {
    incr n
    test tile-2.$n "-$opt '$v' is refused, naming the option and the value; nothing is written" -body {
        ::etest::refused [list eslice::tile reg1x2 -$opt $v]
    } -result [list 1 "eslice tile reg1x2: option -$opt value '$v' is not a finite decimal number (digits without a leading zero, with an optional sign, point and exponent)" {}]
}

test tile-2.20 {every refused call above left the earlier outputs untouched} -body {
    expr {[tile_outputs] eq $::tbefore}
} -result 1

# The limit of bits, 8, builds: its ports, its size, its pins in the GDS,
# and 7.2 (netgen LVS with the port order).  reg1x8 is a cell of this test.
test tile-2.21 {8 bits, the limit, build: ports in the CDL order, 8 bit pitches wide} -body {
    eslice::tile reg1x8 -words 1 -bits 8 -leaf dice_latch
    set d [eslice::describe reg1x8]
    lassign [dict get $d bbox] x1 y1 x2 y2
    list [join [dict get $d ports]] [expr {abs(($x2 - $x1) - 8 * [eslice::pitch bit_pitch]) < 1e-6}] \
        [expr {abs($y2 - [lindex [dict get [eslice::describe reg1x2] bbox] 3]) < 1e-6}]
} -result {{E D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0] VDD VSS} 1 1}

test tile-2.22 {8 bits: 16 signal pins on Metal2, VDD and VSS on Metal3, in the GDS} -body {
    set pins [::etest::python_out tpins8 [tile_pins_py] [file join $::etest::root build reg1x8 reg1x8.gds]]
    list [regexp -all {[DQ]\[[0-7]\]:10/25} $pins] [regexp -all {E:10/25} $pins] \
        [regexp -all {VDD:30/25} $pins] [regexp -all {VSS:30/25} $pins] [llength $pins]
} -result {16 1 1 1 19}

test tile-2.23 {8 bits: 7.2 matches, ports in order} -body {
    eslice::views reg1x8 -only ext
    eslice::check reg1x8 -only 7.2
} -match glob -result {7.2 *lvs *reg1x8 *PASS  netgen match, 8 devices; klayout match, 2 circuits; ports E D\[7\] D\[6\] D\[5\] D\[4\] D\[3\] D\[2\] D\[1\] D\[0\] Q\[7\] * VDD VSS}



test tile-3.1 {7.2 on the tile with both setups: netgen and the kit's KLayout deck match, ports in order} -setup {
    eslice::views dice_latch -only {ext cdl}
    eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch
    eslice::views reg1x2 -only ext
} -body {
    set t0 [eslice::clock_ms]
    set r [eslice::check reg1x2 -only 7.2]
    puts "tile-3.1: [format %.1f [expr {([eslice::clock_ms] - $t0) / 1000.0}]] s"
    set r
} -match glob -result {7.2 *lvs *reg1x2 *PASS  netgen match, 2 devices; klayout match, 2 circuits; ports E D\[1\] D\[0\] Q\[1\] Q\[0\] VDD VSS}

test tile-3.2 {netgen on the tile matches when two ports are swapped in the tile's .subckt line of its SPICE netlist; the port comparison does not} -body {
    set dir [file join $::etest::root build reg1x2]
    set net [file join [temporaryDirectory] reg1x2_swapped.spice]
    set t [eslice::slurp [file join $dir reg1x2.spice]]
    regsub -line {^\.subckt reg1x2 E D\[1\] D\[0\]} $t {.subckt reg1x2 E D[0] D[1]} t
    eslice::spit $net $t
    set r [eslice::lvs::run [file join $dir ext reg1x2_lvs.spice] $net reg1x2 \
               [file join [temporaryDirectory] lvs-swap]]
    list [dict get $r match] [dict get $r port_error]
} -result {1 {port 2: 'D[1]' against 'D[0]'}}

test tile-3.3 {the kit's run_lvs.py on the tile matches when two ports are swapped in the tile's .subckt line of its CDL; the port comparison does not} -body {
    set dir [file join $::etest::root build reg1x2]
    set cdl [file join [temporaryDirectory] reg1x2_swapped.cdl]
    set t [eslice::slurp [file join $dir reg1x2.cdl]]
    regsub -line {^\.subckt reg1x2 E D\[1\] D\[0\]} $t {.subckt reg1x2 E D[0] D[1]} t
    eslice::spit $cdl $t
    set v [eslice::lvs::klayout_run [file join $dir reg1x2.gds] $cdl reg1x2 \
               [file join [temporaryDirectory] kl-swap]]
    list [dict get $v match] [eslice::lvs::port_diff [eslice::lvs::subckt_ports $cdl reg1x2] \
                                  [dict get [eslice::describe reg1x2] ports]]
} -result {1 {port 2: 'D[0]' against 'D[1]'}}

test tile-3.4 {one bit wired to the other bit's D in the tile's netlists: netgen and the KLayout deck each find no match} -body {
    set dir [file join $::etest::root build reg1x2]
    set out {}
    foreach ext {spice cdl} {
        set f [file join [temporaryDirectory] reg1x2_wrongnet.$ext]
        set t [eslice::slurp [file join $dir reg1x2.$ext]]
        if {![regsub -line {^xbit1 D\[1\] } $t {xbit1 D[0] } t]} {error "no xbit1 line in reg1x2.$ext"}
        eslice::spit $f $t
        if {$ext eq "spice"} {
            set r [eslice::lvs::run [file join $dir ext reg1x2_lvs.spice] $f reg1x2 \
                       [file join [temporaryDirectory] lvs-wrongnet]]
            lappend out [dict get $r match] [dict get $r reason]
        } else {
            set v [eslice::lvs::klayout_run [file join $dir reg1x2.gds] $f reg1x2 \
                       [file join [temporaryDirectory] kl-wrongnet]]
            lappend out [dict get $v match] [dict get $v reason]
        }
    }
    set out
} -result {0 {netlists do not match} 0 {netlists do not match (reg1x2: devices 0, nets 3, pins 0 not matched)}}

# A second build of the layout of the whole design in this process (leaf
# and tile, their extraction, CDL and LEF) gives byte-identical files:
# .mag, GDS, description, extraction, CDL, LEF and the stamps.  The
# Liberty and Verilog of the first build are then put back, and each is
# fresh: every source it was made from (the extracted netlist among them)
# is unchanged.  That the Liberty and Verilog themselves come out
# byte-identical from two builds is views-1.2 and views-1.5 (the committed
# views against this run's).  The test leaves the default design built
# for the test files after this one.
test tile-5.1 {two builds of the design's layout give byte-identical views; the first Liberty and Verilog stay fresh} -body {
    eslice::leaf dice_latch -wn 0.30 -wp 0.45
    eslice::views dice_latch -only {ext cdl lef}
    eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch
    eslice::views reg1x2 -only {ext lef}
    set diff {}
    set kept 0
    foreach cell {dice_latch reg1x2} {
        set keep [file join [temporaryDirectory] first $cell]
        set restored $::tile_kept($cell)
        set a [dict get $::tile_first $cell]
        set b [tile_views $cell]
        foreach f [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
            if {$f in $restored} continue
            if {![dict exists $a $f] || ![dict exists $b $f] || [dict get $a $f] ne [dict get $b $f]} {
                lappend diff $cell/$f
            }
        }
        foreach f $restored {
            file mkdir [file dirname [file join $::etest::root build $cell $f]]
            file copy -force [file join $keep $f] [file join $::etest::root build $cell $f]
            incr kept
        }
        foreach view {liberty verilog} {
            if {[catch {eslice::fresh $cell $view} err]} {lappend diff $err}
        }
    }
    list [expr {[dict size [dict get $::tile_first dice_latch]] + [dict size [dict get $::tile_first reg1x2]]}] $kept $diff
} -result {32 10 {}}
cleanupTests
