# Figures that the benches' comments state, tied to the files and runs
# they come from, so that a comment fails here when the committed Liberty
# or the bench stops bearing it out.
#
#   fig-1.*  bench/resim/*.sp: at the bench's point the committed E->Q
#            cell_rise and cell_fall differ by more than 7.6's limit at typ
#            and slow (a swapped table fails 7.6); the bench's driver does
#            not make the fastest slew index at slow
#   fig-2.*  bench/vectors/*.vec: every E pulse of a vector set is wider
#            than the min_pulse_width of E in the cell's committed Liberty
#            at the set's edge slew, at typ and slow
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::t76 {
    variable scratch [file join $::etest::root build tests figures]
    variable libdir [file join $::etest::root views lib]
    variable tags {typ typ_1p20V_25C slow slow_1p08V_125C}
}

proc ::t76::lib {cell corner} {
    return [file join $::t76::libdir ${cell}_[dict get $::t76::tags $corner].lib]
}

# The bench's arc and point: {pin related slew load} from its "* arc:" and
# "* point:" lines, read by check 7.6's own reader.
proc ::t76::point {cell} {
    set info [eslice::checks::resim::bench_info [file join $::etest::root bench resim $cell.sp]]
    return [list [dict get $info pin] [dict get $info related] [dict get $info slew] [dict get $info load]]
}

# E->Q cell_rise and cell_fall (ns) of CELL's committed Liberty at CORNER,
# at the bench's point.
proc ::t76::rise_fall {cell corner} {
    lassign [::t76::point $cell] pin related slew load
    set out {}
    foreach tab {cell_rise cell_fall} {
        set t [eslice::checks::resim::liberty_table [::t76::lib $cell $corner] $cell $pin $related $tab rising_edge]
        lappend out [lindex [eslice::checks::resim::table_value $t $slew $load] 0]
    }
    return $out
}

# The min_pulse_width of E (its rise_constraint, E high) in FILE as
# {index values} (ns), read by char/libparse.py.
proc ::t76::mpw {file cell} {
    file mkdir $::t76::scratch
    set py [file join $::t76::scratch mpw.py]
    eslice::spit $py [string map [list @CHAR@ [file join $::etest::root char]] {import sys
sys.path.insert(0, "@CHAR@")
import libparse
lib = libparse.parse(open(sys.argv[1]).read())
cells = [c for c in libparse.groups(lib, "cell") if c["args"][0] == sys.argv[2]]
pins = [p for p in libparse.pins(cells[0]) if p["args"][0] == "E"]
ts = [t for t in libparse.groups(pins[0], "timing")
      if libparse.attr(t, "timing_type") == "min_pulse_width"]
if len(cells) != 1 or len(pins) != 1 or len(ts) != 1:
    sys.exit("mpw: %d cells, %d pins E, %d min_pulse_width groups" % (len(cells), len(pins), len(ts)))
i1, _, vals = libparse.table(libparse.groups(ts[0], "rise_constraint")[0])
print(" ".join(map(repr, i1)))
print(" ".join(map(repr, vals[0])))
}]
    set log [file join $::t76::scratch mpw.out]
    eslice::run $log python3 $py $file $cell
    return [split [string trim [eslice::slurp $log]] \n]
}

# Linear interpolation of VALUES over INDEX at X, which must lie within
# the index (no extrapolation).
proc ::t76::interp {index values x} {
    if {$x < [lindex $index 0] || $x > [lindex $index end]} {
        error "interp: $x is outside the index $index"
    }
    for {set i 1} {$i < [llength $index]} {incr i} {
        set x0 [lindex $index $i-1]
        set x1 [lindex $index $i]
        if {$x <= $x1} {
            set y0 [lindex $values $i-1]
            set y1 [lindex $values $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# The E-high pulses (ps) of a vector set: each run of rows with the gate
# pin at 1, from its first row to the next row with the gate at 0 (or the
# end).  Read by check 7.3's own reader.
proc ::t76::pulses {vecfile} {
    set v [eslice::checks::extsim::read_vectors $vecfile]
    set gi [lsearch -exact [dict get $v inputs] [dict get $v gate]]
    set out {}
    set start -1
    foreach r [dict get $v rows] {
        set g [lindex $r 1 $gi]
        if {$g == 1 && $start < 0} {set start [lindex $r 0]}
        if {$g == 0 && $start >= 0} {
            lappend out [expr {[lindex $r 0] - $start}]
            set start -1
        }
    }
    if {$start >= 0} {lappend out [expr {[dict get $v end_ps] - $start}]}
    return $out
}

# Is every pulse (ps) wider than the min pulse width MPW (ns)?
proc ::t76::wider {pulses mpw} {
    foreach p $pulses {
        if {!($p > 1000.0 * $mpw)} {return 0}
    }
    return 1
}

test fig-1.1 {at the re-simulation point, swapping rise and fall of the committed Liberty fails 7.6, at both corners, both ways} -body {
    set r {}
    foreach cell {dice_latch reg1x2} {
        foreach corner {typ slow} {
            lassign [::t76::rise_fall $cell $corner] rise fall
            lappend r $cell $corner [eslice::checks::resim::within $rise $rise] \
                [eslice::checks::resim::within $rise $fall] [eslice::checks::resim::within $fall $rise]
        }
    }
    set r
} -result {dice_latch typ 1 0 0 dice_latch slow 1 0 0 reg1x2 typ 1 0 0 reg1x2 slow 1 0 0}

test fig-1.2 {the bench's driver does not make the fastest slew index, 0.0186 ns, at slow} -body {
    ::etest::build_design
    set d [file join $::t76::scratch fastest]
    file delete -force $d
    file mkdir $d
    set deck [file join $d dice_latch_fastest.sp]
    set text [eslice::slurp [file join $::etest::root bench resim dice_latch.sp]]
    set n [regsub {\* point: input_transition \S+} $text {* point: input_transition 0.0186} text]
    eslice::spit $deck $text
    set st [catch {eslice::checks::resim::simulate dice_latch \
                       [file join $::etest::root build dice_latch ext dice_latch.spice] \
                       $deck slow [file join $d slow]} err]
    list $n $st [regexp {^resim: (the driver cannot make a 0.0186 ns slew at slow|driver slew [0-9.]+ ns did not reach 0.0186 ns within 0.5 % in 8 runs at slow)} $err]
} -result {1 1 1}

test fig-2.1 {every E pulse of the vector sets is wider than the committed min_pulse_width of E, typ and slow} -body {
    set r {}
    foreach cell {dice_latch reg1x2} {
        set vecfile [file join $::etest::root bench vectors $cell.vec]
        set v [eslice::checks::extsim::read_vectors $vecfile]
        # the vectors' edges are linear from 0 to 100 %: 20 % to 80 % is 0.6 of them
        set slew [expr {0.6 * [dict get $v edge_ps] / 1000.0}]
        set pulses [::t76::pulses $vecfile]
        foreach corner {typ slow} {
            lassign [::t76::mpw [::t76::lib $cell $corner] $cell] index values
            lappend r $cell $corner [::t76::wider $pulses [::t76::interp $index $values $slew]]
        }
    }
    set r
} -result {dice_latch typ 1 dice_latch slow 1 reg1x2 typ 1 reg1x2 slow 1}

test fig-2.2 {the narrowest pulse of each vector set is 300 ps} -body {
    lmap cell {dice_latch reg1x2} {
        tcl::mathfunc::min {*}[::t76::pulses [file join $::etest::root bench vectors $cell.vec]]
    }
} -result {300 300}

test fig-2.3 {wider: one pulse at or below the width fails, in either order of the pulses} -body {
    list [::t76::wider {300 2000} 0.299] [::t76::wider {2000 300} 0.299] \
        [::t76::wider {300 2000} 0.300] [::t76::wider {2000 300} 0.301] \
        [::t76::wider {2000 300} 0.300]
} -result {1 1 0 0 0}

test fig-2.4 {interp: at index points, between them, and outside the index an error} -body {
    list [::t76::interp {0.0186 0.3294 1.263} {0.2 0.4 0.7} 0.0186] \
        [format %.4f [::t76::interp {0.0186 0.3294 1.263} {0.2 0.4 0.7} 0.174]] \
        [::t76::interp {0.0186 0.3294 1.263} {0.2 0.4 0.7} 1.263] \
        [catch {::t76::interp {0.0186 0.3294 1.263} {0.2 0.4 0.7} 0.01} e] $e
} -result {0.2 0.3000 0.7 1 {interp: 0.01 is outside the index 0.0186 0.3294 1.263}}

test fig-2.5 {pulses: the E-high runs of a small vector set, the last one to end_ps} -setup {
    set f [file join $::t76::scratch small.vec]
    file mkdir $::t76::scratch
    eslice::spit $f "cell c\ninputs E D\noutputs Q\ngate E\nedge_ps 40\nend_ps 5000\n0 1 0 yes\n1000 0 0 yes\n2000 1 1 no\n2300 1 0 no\n2600 0 0 yes\n4000 1 0 yes\n"
} -body {
    ::t76::pulses $f
} -result {1000 600 1000}

cleanupTests
