# The pitch file: every shared slice number lives in tcl/eslice/pitch.tcl
# with its rule or source, and the built slice has those dimensions
# (eslice specification, section 3).
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# Values of the pitch file, as written there.
proc pitchvalues {} {
    set out {}
    foreach l [split [eslice::slurp [file join $::etest::root tcl eslice pitch.tcl]] \n] {
        if {[regexp {^\s*dict set p (\S+)\s+(\S+)} $l -> k v]} {dict set out $k $v}
    }
    return $out
}

test pitch-1.1 {every number the specification names is in the pitch file} -body {
    set missing {}
    foreach k {bit_pitch slice_height rail_layer rail_width track0 track_pitch
               track_count nwell_bottom nwell_top_ext psd_edge_margin
               guard_ring_width tie_edge_inset} {
        if {![dict exists [pitchvalues] $k]} {lappend missing $k}
    }
    set missing
} -result {}

test pitch-1.2 {every pitch number carries a comment naming its rule or source} -body {
    set bare {}
    set comment 0
    foreach l [split [eslice::slurp [file join $::etest::root tcl eslice pitch.tcl]] \n] {
        if {[regexp {^\s*#} $l]} {set comment 1; continue}
        if {[regexp {^\s*dict set p (\S+)} $l -> k]} {
            if {!$comment} {lappend bare $k}
            continue
        }
        set comment 0
    }
    set bare
} -result {}

test pitch-1.3 {no other package file holds a literal of the distinctive pitch numbers} -body {
    set v [pitchvalues]
    set hits {}
    foreach k {bit_pitch slice_height rail_width track0 nwell_bottom psd_edge_margin} {
        set lit [dict get $v $k]
        set re "(^|\[^0-9.\])[string map {. \\.} $lit](\[^0-9\]|$)"
        foreach f [glob -directory [file join $::etest::root tcl eslice] -types f *.tcl */*.tcl] {
            if {[file tail $f] eq "pitch.tcl"} continue
            set n 0
            foreach l [split [eslice::slurp $f] \n] {
                incr n
                if {[regexp {^\s*#} $l]} continue
                if {[regexp $re $l]} {lappend hits "[file tail $f]:$n $k"}
            }
        }
    }
    set hits
} -result {}

test pitch-1.4 {an unknown pitch name is an error} -body {
    eslice::pitch no_such_number
} -returnCodes error -match glob -result {*no pitch number 'no_such_number'*}

test pitch-1.5 {the tracks lie between the rows of the widest devices the options allow} -body {
    set lim [eslice::slice::dice_latch::limits]
    set H [eslice::pitch slice_height]
    set nmax [lindex [dict get $lim wn] 1]
    set pmax [lindex [dict get $lim wp] 1]
    set clear [eslice::pitch track_row_clear]
    list [expr {[eslice::pitch nrow_bottom] + $nmax + $clear <= [eslice::track 0] + 1e-9}] \
         [expr {$H - [eslice::pitch prow_top_margin] - $pmax - $clear >= [eslice::track 5] - 1e-9}]
} -result {1 1}

test pitch-2.1 {the built slice is one bit pitch by one slice height} -setup {
    eslice::leaf dice_latch -wn 0.30 -wp 0.45
} -body {
    set d [eslice::describe dice_latch]
    lrange [dict get $d bbox] 2 3
} -result [list [eslice::pitch bit_pitch] [eslice::pitch slice_height]]

test pitch-2.2 {the built slice's boundary, rails and E track in the GDS} -body {
    set py [file join [temporaryDirectory] geo.py]
    eslice::spit $py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
t = ly.top_cell()
b = db.Region(t.begin_shapes_rec(ly.layer(189, 4))).bbox().to_dtype(ly.dbu)
pins = db.Region(t.begin_shapes_rec(ly.layer(8, 2)))
hs = sorted(round(p.bbox().height() * ly.dbu, 3) for p in pins.each())
print("%.3f %.3f %s" % (b.width(), b.height(), " ".join("%.3f" % h for h in hs)))
}
    set out [exec {*}[eslice::bounded [list [eslice::python] $py [file join $::etest::root build dice_latch dice_latch.gds]]]]
    lassign $out w h h1 h2 h3
    list $w $h $h1 $h2 $h3
} -result [list [format %.3f [eslice::pitch bit_pitch]] [format %.3f [eslice::pitch slice_height]] \
               [format %.3f [eslice::pitch m1_width]] [format %.3f [eslice::pitch rail_width]] \
               [format %.3f [eslice::pitch rail_width]]]

cleanupTests
