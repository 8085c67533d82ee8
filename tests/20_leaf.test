# eslice::leaf dice_latch: the interface (eslice specification, section 2)
# and the delivered cell (flat, named, ports in order, pitch-matched).
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# md5 of every output of the built leaf, to show that a refused call
# leaves them untouched.
proc outputs {cell} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $::etest::root build $cell] -types f *]] {
        lappend out [file tail $f] [file size $f] [file mtime $f] \
            [eslice::md5 [list $f]]
    }
    return $out
}

test leaf-1.1 {the default leaf builds: flat GDS, .mag and its description} -body {
    eslice::leaf dice_latch -wn 0.30 -wp 0.45
    set d [file join $::etest::root build dice_latch]
    list [file exists $d/dice_latch.gds] [file exists $d/dice_latch.mag] \
        [dict get [eslice::describe dice_latch] kind] \
        [dict get [eslice::describe dice_latch] options]
} -result {1 1 leaf {wn 0.30 wp 0.45}}

test leaf-1.2 {the delivered GDS holds one cell, dice_latch: no generator cells} -body {
    ::etest::python_out cells {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
print(" ".join(sorted(c.name for c in ly.each_cell())))
} [file join $::etest::root build dice_latch dice_latch.gds]
} -result dice_latch

test leaf-1.3 {two builds give byte-identical layout files (.mag, GDS) and description} -body {
    set d [file join $::etest::root build dice_latch]
    set files [list $d/dice_latch.mag $d/dice_latch.gds $d/cell.dict]
    set a [eslice::md5 $files]
    eslice::leaf dice_latch -wn 0.30 -wp 0.45
    set b [eslice::md5 $files]
    list [expr {$a eq $b}] [llength $a] \
        [regexp -all -line {^timestamp 946684800$} [eslice::slurp $d/dice_latch.mag]]
} -result {1 3 1}

set before {}
test leaf-2.1 {a width below the kit minimum names the option, the value and the limit} -setup {
    set ::before [outputs dice_latch]
} -body {
    eslice::leaf dice_latch -wn 0.10 -wp 0.45
} -returnCodes error -result {eslice leaf dice_latch: option -wn value 0.10 is below the kit minimum width 0.15 um}

test leaf-2.2 {a width above what the slice holds names the option, the value and the limit} -body {
    eslice::leaf dice_latch -wn 0.30 -wp 0.70
} -returnCodes error -result {eslice leaf dice_latch: option -wp value 0.70 is above the largest width the slice holds, 0.615 um}

test leaf-2.3 {a width just past the largest is refused, the largest itself is accepted by the check} -body {
    list [catch {eslice::slice::dice_latch::check {wn 0.480 wp 0.45}} m] $m \
         [catch {eslice::slice::dice_latch::check {wn 0.475 wp 0.615}} m2] $m2
} -result {1 {eslice leaf dice_latch: option -wn value 0.480 is above the largest width the slice holds, 0.475 um} 0 {}}

test leaf-2.4 {a width just below the slice's least is refused, the least accepted} -body {
    list [catch {eslice::slice::dice_latch::check {wn 0.295 wp 0.45}} m] $m \
         [catch {eslice::slice::dice_latch::check {wn 0.30 wp 0.30}}]
} -result {1 {eslice leaf dice_latch: option -wn value 0.295 is below the least width the slice holds, 0.300 um (a narrower device has a dogbone contact that the site pitch does not hold)} 0}

test leaf-2.4a {a width between the kit minimum and the slice's least is refused} -body {
    eslice::leaf dice_latch -wp 0.15
} -returnCodes error -match glob -result {*option -wp value 0.15 is below the least width the slice holds, 0.300 um*}

test leaf-2.5 {a non-number names the option and the value} -body {
    eslice::leaf dice_latch -wp abc
} -returnCodes error -result {eslice leaf dice_latch: option -wp value 'abc' is not a number}

test leaf-2.6 {an unknown option names itself and the known options} -body {
    eslice::leaf dice_latch -wx 0.3
} -returnCodes error -result {eslice leaf dice_latch: unknown option '-wx' (value '0.3'); known options: -wn, -wp}

test leaf-2.7 {an option without a value is refused} -body {
    eslice::leaf dice_latch -wn
} -returnCodes error -result {eslice leaf dice_latch: option -wn has no value}

test leaf-2.8 {an unknown leaf is refused and names the known leaves} -body {
    eslice::leaf dice_nokit -wn 0.3
} -returnCodes error -result {eslice leaf: unknown leaf 'dice_nokit'; known leaves: dice_latch}

test leaf-2.9 {a width off the 0.005 um grid is refused} -body {
    eslice::leaf dice_latch -wn 0.302
} -returnCodes error -result {eslice leaf dice_latch: option -wn value 0.302 is not on the 0.005 um grid}

# Values that Tcl reads as numbers but that are no width: NaN, infinities,
# a value that overflows to infinity, hex, padding.  Each is refused before
# anything is written, anywhere (::etest::refused lists every file made or
# changed under the repository and beside it).
set n 9
foreach {opt v} {wn NaN wn Inf wn -Inf wn 1e999 wp nan wn 0x1 wp { 0.45} wn 00.30} {
    incr n
    test leaf-2.$n "-$opt '$v' is refused, naming the option and the value; nothing is written" -body {
        ::etest::refused [list eslice::leaf dice_latch -$opt $v]
    } -result [list 1 "eslice leaf dice_latch: option -$opt value '$v' is not a finite decimal number (digits without a leading zero, with an optional sign, point and exponent)" {}]
}

test leaf-2.18 {every refused call above left the earlier outputs untouched} -body {
    expr {[outputs dice_latch] eq $::before}
} -result 1

test leaf-3.1 {the extracted ports are D E Q VDD VSS, in this order} -setup {
    eslice::views dice_latch -only ext
} -body {
    set t [eslice::slurp [file join $::etest::root build dice_latch ext dice_latch_lvs.spice]]
    regexp -line {^\.subckt dice_latch (.*)$} $t -> ports
    string trim $ports
} -result {D E Q VDD VSS}

test leaf-3.2 {the extraction holds the 38 devices of the schematic, bulks on the rails} -body {
    set t [eslice::slurp [file join $::etest::root build dice_latch ext dice_latch_lvs.spice]]
    set n 0; set p 0; set bad {}
    foreach l [split $t \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ (\S+) sg13_lv_(n|p)mos } $l -> b t]} {
            if {$t eq "n"} {incr n; if {$b ne "VSS"} {lappend bad $l}} else {incr p; if {$b ne "VDD"} {lappend bad $l}}
        }
    }
    list $n $p $bad
} -result {19 19 {}}

test leaf-3.3 {the extraction with parasitics carries pre_layout=0 on every device} -body {
    set t [eslice::slurp [file join $::etest::root build dice_latch ext dice_latch.spice]]
    set dev 0; set tagged 0; set caps 0
    foreach l [split $t \n] {
        if {[regexp {sg13_lv_(n|p)mos } $l]} {incr dev; if {[string match {* pre_layout=0} $l]} {incr tagged}}
        if {[regexp {^C\d+ } $l]} {incr caps}
    }
    list $dev $tagged [expr {$caps > 50}]
} -result {38 38 1}

# Options other than the defaults build in a copy (the main build stays the
# default design); the slice at both ends of its width range must be clean
# in the kit's DRC: the 2x2 array is covered by 7.1 on the default only.
test leaf-4.1 {the least and largest widths give a slice clean in the kit DRC} -body {
    set dir [::etest::copy leaf-widths]
    set r [::etest::magic $dir {
        set out {}
        foreach w {{0.30 0.30} {0.475 0.615}} {
            lassign $w n p
            eslice::leaf dice_latch -wn $n -wp $p
            set gds [file join $eslice::root build dice_latch dice_latch.gds]
            set rd [file join $eslice::root build drc_$n]
            lappend out [dict get [eslice::drc::run $gds dice_latch $rd] errors]
        }
        puts "COUNTS $out"
    } widths]
    regexp {COUNTS ([^\n]*)} [dict get $r out] -> counts
    list [dict get $r code] $counts
} -result {0 {0 0}}

# ---------------------------------------------------------------------------
# leaf-5: a rebuilt leaf clears the views of its earlier build, and a check
# refuses a view made from another layout.  In a copy: the good leaf with
# its extraction and CDL, then the leaf rebuilt with an inner node cut
# (F8, tests/cases/faults/) and no views.  7.2 and 7.3 must FAIL with the
# no-view reason, and again with the stale reason once the extraction of
# the good layout is put back beside the damaged one; never PASS.
# ---------------------------------------------------------------------------

proc ::leaft_stale {} {
    if {[info exists ::leaft_stale_out]} {return $::leaft_stale_out}
    set dir [::etest::copy stale_views]
    set r1 [::etest::magic $dir {
        eslice::leaf dice_latch
        eslice::views dice_latch -only {ext cdl}
        catch {eslice::check dice_latch -only 7.2}
        set b [file join $eslice::root build dice_latch]
        set old [file join $eslice::root build old]
        file mkdir $old
        foreach f {ext ext.stamp dice_latch.cdl dice_latch.spice cdl.stamp} {file copy [file join $b $f] $old}
    } good]
    ::etest::patch $dir F8_x1_output_wire_cut.patch
    set r2 [::etest::magic $dir {
        eslice::leaf dice_latch
        set b [file join $eslice::root build dice_latch]
        puts "FILES [lsort [glob -tails -directory $b *]]"
        catch {eslice::check dice_latch -only {7.2 7.3}}
        foreach f [glob -directory [file join $eslice::root build old] *] {file copy $f $b}
        catch {eslice::check dice_latch -only {7.2 7.3}}
    } damaged]
    set ::leaft_stale_out [list $r1 $r2]
}

# The verdicts and figures of check ID in OUT, in order.
proc ::leaft_lines {out id} {
    set res {}
    foreach {- v fig} [regexp -all -inline -line "^[string map {. \\.} $id]\\s+\\S+\\s+dice_latch\\s+(PASS|FAIL)\\s+(.*)$" $out] {
        lappend res $v [regsub {\(log [^)]*\)} $fig {(log)}]
    }
    return $res
}

test leaf-5.1 {control: the good leaf passes 7.2 in the copy} -body {
    lassign [::leaft_stale] r1
    list [dict get $r1 code] [lindex [::leaft_lines [dict get $r1 out] 7.2] 0]
} -result {0 PASS}

test leaf-5.2 {a rebuilt leaf leaves only its layout and description: the earlier views are gone} -body {
    lassign [::leaft_stale] - r2
    regexp -line {^FILES (.*)$} [dict get $r2 out] -> files
    list [dict get $r2 code] $files
} -result {0 {cell.dict dice_latch.gds dice_latch.mag}}

test leaf-5.3 {7.2 and 7.3 after a rebuild without views: FAIL, no view; then the stale extraction refused, the KLayout deck (on the GDS) finds the damage} -body {
    lassign [::leaft_stale] - r2
    set out [dict get $r2 out]
    list [::leaft_lines $out 7.2] [::leaft_lines $out 7.3]
} -result {{FAIL {netgen: cannot run: no ext view of dice_latch (no stamp build/dice_latch/ext.stamp): run eslice::views dice_latch; klayout: cannot run: no cdl view of dice_latch (no stamp build/dice_latch/cdl.stamp): run eslice::views dice_latch; port order of the layout: no ext view of dice_latch (no stamp build/dice_latch/ext.stamp): run eslice::views dice_latch; port order of the SPICE netlist: no cdl view of dice_latch (no stamp build/dice_latch/cdl.stamp): run eslice::views dice_latch; port order of the CDL: no cdl view of dice_latch (no stamp build/dice_latch/cdl.stamp): run eslice::views dice_latch} FAIL {netgen: cannot run: the ext view of dice_latch is stale: build/dice_latch/dice_latch.mag changed since the view was made; run eslice::views dice_latch; klayout: netlists do not match (dice_latch: devices 6, nets 4, pins 0 not matched); port order of the layout: the ext view of dice_latch is stale: build/dice_latch/dice_latch.mag changed since the view was made; run eslice::views dice_latch}} {FAIL {cannot run: no ext view of dice_latch (no stamp build/dice_latch/ext.stamp): run eslice::views dice_latch} FAIL {cannot run: the ext view of dice_latch is stale: build/dice_latch/dice_latch.mag changed since the view was made; run eslice::views dice_latch}}}

cleanupTests
