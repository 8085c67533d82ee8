# Check 7.7: LEF (eslice specification, section 7).
#
# Two terms, one verdict line:
#   - the committed views/lef/<cell>.lef equals the regenerated
#     build/<cell>/<cell>.lef, as text, after nothing but line-ending
#     normalisation (CR LF and CR become LF);
#   - every shape of every pin of the committed LEF lies on layout shapes
#     of the same net and layer of build/<cell>/<cell>.gds
#     (scripts/lef_pins.py, which maps LEF layer names to GDS layers through
#     the kit's sg13g2.lyp and finds each pin's net from its label).
# A missing or unreadable file, a LEF that lef_pins.py cannot read, a pin
# with no shapes, a layer not in the kit's layer properties, or a missing RESULT line
# fails.

namespace eval eslice::lef {}
namespace eval eslice::checks {}

proc eslice::lef::normalise {text} {
    return [string map [list \r\n \n \r \n] $text]
}

# First differing line of two texts: "line N" (or "" when equal).
proc eslice::lef::firstdiff {a b} {
    set la [split $a \n]
    set lb [split $b \n]
    set n [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i] || $i >= [llength $la] || $i >= [llength $lb]} {
            return "line [expr {$i + 1}]"
        }
    }
    return ""
}

# Run scripts/lef_pins.py; returns a dict: pins, shapes, off, errors (counts),
# lines (the SHAPE OFF and ERROR lines).  Raises an error when it cannot run.
proc eslice::lef::pins {lef gds top dir} {
    foreach f [list $lef $gds] {
        if {![file isfile $f]} {error "lef: no $f"}
    }
    set lyp [eslice::kitfile libs.tech klayout tech sg13g2.lyp]
    set script [file join $eslice::root scripts lef_pins.py]
    set log [file join $dir lef_pins.out]
    set status [eslice::run $log -ok {0 1 2} [eslice::python] $script $lef $gds $top $lyp]
    set out [eslice::slurp $log]
    if {$status == 2} {
        set why [lindex [regexp -inline -line {^CANNOT (.*)$} $out] 1]
        if {$why eq ""} {set why "see $log"}
        error "lef_pins.py cannot run: $why"
    }
    return [eslice::lef::read_pins $out $status $lef $log]
}

# Read the output OUT of lef_pins.py (exit STATUS 0 or 1) on LEF: every
# line is a SHAPE line (pin, layer, box, ON or OFF, uncovered area), an
# ERROR line, or the one RESULT line, and the RESULT counts must be those
# of the lines above it: pins (distinct pin names of the SHAPE lines),
# shapes, OFF shapes and errors.  A line of another kind, a count that
# disagrees, an exit status that disagrees, or no pin shape at all is an
# error naming LOG.
proc eslice::lef::read_pins {out status lef log} {
    set shapes 0
    set off 0
    set errors 0
    set names {}
    set bad {}
    set result {}
    foreach l [split $out \n] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^SHAPE (\S+) (\S+) (\S+ \S+ \S+ \S+) (ON|OFF) (\S+)$} $l -> pin layer box state area]} {
            foreach x [concat $box $area] {
                if {![string is double -strict $x]} {error "lef_pins.py: cannot read '$l' (log $log)"}
            }
            incr shapes
            if {$pin ni $names} {lappend names $pin}
            if {$state eq "OFF"} {incr off; lappend bad $l}
            continue
        }
        if {[string match "ERROR *" $l]} {incr errors; lappend bad $l; continue}
        if {[regexp {^RESULT pins (\d+) shapes (\d+) off (\d+) errors (\d+)$} $l -> np ns no ne]} {
            if {$result ne ""} {error "lef_pins.py printed two RESULT lines (log $log)"}
            set result [list $np $ns $no $ne]
            continue
        }
        error "lef_pins.py: unparsed line '$l' (log $log)"
    }
    if {$result eq ""} {error "lef_pins.py printed no RESULT line (log $log)"}
    lassign $result np ns no ne
    if {$np != [llength $names] || $ns != $shapes || $no != $off || $ne != $errors} {
        error "lef_pins.py RESULT (pins $np shapes $ns off $no errors $ne) disagrees with its lines\
               (pins [llength $names] shapes $shapes off $off errors $errors) (log $log)"
    }
    # The exit status and the RESULT line must agree.
    if {($status == 0) != ($no == 0 && $ne == 0)} {
        error "lef_pins.py exit $status disagrees with its RESULT line (log $log)"
    }
    if {$np == 0 || $ns == 0} {error "lef_pins.py found no pin shapes in $lef"}
    return [dict create pins $np shapes $ns off $no errors $ne lines $bad]
}

# The verdict of 7.7 for a committed LEF against a regenerated one and the
# layout: one result dict.
proc eslice::lef::judge {cell committed regenerated gds dir} {
    set terms {}
    set pass 1
    if {![file isfile $committed]} {
        return [eslice::result 7.7 lef $cell 0 "no committed LEF $committed"]
    }
    if {![file isfile $regenerated]} {
        return [eslice::result 7.7 lef $cell 0 "no regenerated LEF $regenerated"]
    }
    set a [eslice::lef::normalise [eslice::slurp $committed]]
    set b [eslice::lef::normalise [eslice::slurp $regenerated]]
    if {$a eq $b} {
        lappend terms "equal to regenerated"
    } else {
        set pass 0
        lappend terms "differs from regenerated at [eslice::lef::firstdiff $a $b]"
    }
    if {[catch {eslice::lef::pins $committed $gds $cell $dir} p]} {
        set pass 0
        lappend terms "pins cannot be checked: [lindex [split $p \n] 0]"
    } else {
        set on [expr {[dict get $p shapes] - [dict get $p off]}]
        lappend terms "$on/[dict get $p shapes] pin shapes of [dict get $p pins] pins on their nets"
        if {[dict get $p off] > 0 || [dict get $p errors] > 0} {
            set pass 0
            set first [lrange [dict get $p lines] 0 2]
            lappend terms "[dict get $p off] off, [dict get $p errors] errors: [join $first {; }]"
        }
    }
    return [eslice::result 7.7 lef $cell $pass [join $terms {; }]]
}

proc eslice::checks::lef {cell desc} {
    set dir [eslice::builddir $cell check lef]
    set committed [file join $eslice::root views lef $cell.lef]
    set regenerated [eslice::fresh $cell lef $cell.lef]
    set gds [file join [eslice::builddir $cell] $cell.gds]
    return [eslice::lef::judge $cell $committed $regenerated $gds $dir]
}

eslice::register_check {leaf tile} 7.7 lef eslice::checks::lef
