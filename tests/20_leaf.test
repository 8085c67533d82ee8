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
            [lindex [exec md5sum $f] 0]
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
    set py [file join [temporaryDirectory] cells.py]
    eslice::spit $py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
print(" ".join(sorted(c.name for c in ly.each_cell())))
}
    exec [eslice::python] $py [file join $::etest::root build dice_latch dice_latch.gds]
} -result dice_latch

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
    list [catch {eslice::slice::dice_latch::check {wn 0.480 wp 0.45}} m] \
         [catch {eslice::slice::dice_latch::check {wn 0.475 wp 0.615}} m2] $m2
} -result {1 0 {}}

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

test leaf-2.10 {every refused call above left the earlier outputs untouched} -body {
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

cleanupTests
