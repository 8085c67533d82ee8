# Check 7.9: originality (eslice specification, section 7).
#
# scripts/xor_kit.py XORs Activ, GatPoly and Metal1 of the slice
# (build/<cell>/<cell>.gds) against every cell of the kit's standard-cell
# GDS (libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds, where it lies), in
# all eight orientations, aligned at the origin and at matching boundaries
# (lower-left corners and centres).  A placement whose XOR is empty on all
# three layers makes the slice equal to that kit cell: FAIL.  The figure
# names the cells and placements compared and the smallest XOR area found,
# with its cell.  A missing kit GDS or slice layer, no cell compared, or a
# missing RESULT line fails.

namespace eval eslice::xor {}
namespace eval eslice::checks {}

# Compare GDS/TOP with every cell of LIBRARY; returns a result dict for
# CELL.  Used by the check with the kit library, and by the tests with a
# library made from the slice itself.
proc eslice::xor::judge {cell gds top library dir} {
    foreach f [list $gds $library] {
        if {![file isfile $f]} {error "xor: no $f"}
    }
    set script [file join $eslice::root scripts xor_kit.py]
    set log [file join $dir xor_kit.out]
    set status [eslice::run $log -ok {0 1 2} [eslice::python] $script $gds $top $library]
    set out [eslice::slurp $log]
    if {$status == 2} {
        set why [lindex [regexp -inline -line {^CANNOT (.*)$} $out] 1]
        if {$why eq ""} {set why "see $log"}
        error "xor_kit.py cannot run: $why"
    }
    lassign [eslice::xor::read $out $status $log] ncells nplace least lcell lorient lalign equal
    set nequal [llength $equal]
    set fig "$ncells cells, $nplace placements"
    if {$nequal > 0} {
        lassign [lindex $equal 0] - ecell eorient ealign
        append fig "; EQUAL to $ecell ($eorient, $ealign)"
        if {$nequal > 1} {append fig " and [expr {$nequal - 1}] more placements"}
    } else {
        append fig [format "; least XOR %.4f um2 with %s (%s, %s)" $least $lcell $lorient $lalign]
    }
    return [eslice::result 7.9 xor $cell [expr {$nequal == 0}] $fig]
}

# Read the output OUT of xor_kit.py (exit STATUS 0 or 1): every line is a
# CELL line (one per library cell compared: name, least XOR um2,
# orientation, alignment), an EQUAL line, or the one RESULT line; the
# RESULT line must agree with the lines above it (as many CELL lines as
# cells, eight orientations times five alignments per cell, the least
# XOR and its cell those of the CELL lines, as many EQUAL lines as it
# counts) and with the exit status.  Returns {cells placements least
# cell orientation alignment equal-lines}; anything else is an error.
proc eslice::xor::read {out status log} {
    set cells {}
    set equal {}
    set result {}
    foreach l [split $out \n] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^CELL (\S+) (\S+) (\S+) (\S+)$} $l -> c a o al] && [string is double -strict $a]} {
            lappend cells [list $c $a $o $al]
            continue
        }
        if {[regexp {^EQUAL \S+ \S+ \S+$} $l]} {lappend equal $l; continue}
        if {[regexp {^RESULT cells (\d+) placements (\d+) least (\S+) (\S+) (\S+) (\S+) equal (\d+)$} \
                 $l -> ncells nplace least lcell lorient lalign nequal]} {
            if {$result ne ""} {error "xor_kit.py printed two RESULT lines (log $log)"}
            set result [list $ncells $nplace $least $lcell $lorient $lalign $nequal]
            continue
        }
        error "xor_kit.py: unparsed line '$l' (log $log)"
    }
    if {$result eq ""} {error "xor_kit.py printed no RESULT line (log $log)"}
    lassign $result ncells nplace least lcell lorient lalign nequal
    if {$ncells == 0 || $nplace == 0} {error "xor_kit.py compared no cell"}
    if {[llength $cells] != $ncells || $nplace != 40 * $ncells} {
        error "xor_kit.py RESULT ($ncells cells, $nplace placements) disagrees with its\
               [llength $cells] CELL lines (8 orientations x 5 alignments each) (log $log)"
    }
    set best [lindex [lsort -real -index 1 $cells] 0]
    if {![string is double -strict $least] || [lindex $best 1] != $least} {
        error "xor_kit.py RESULT least $least is not the least of its CELL lines ([lindex $best 1]) (log $log)"
    }
    if {[llength $equal] != $nequal || ($status == 1) != ($nequal > 0)} {
        error "xor_kit.py output disagrees with its RESULT line (log $log)"
    }
    return [list $ncells $nplace $least $lcell $lorient $lalign $equal]
}

proc eslice::checks::xor {cell desc} {
    set dir [eslice::builddir $cell check xor]
    set gds [file join [eslice::builddir $cell] $cell.gds]
    set kit [eslice::kitfile libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    return [eslice::xor::judge $cell $gds $cell $kit $dir]
}

eslice::register_check {leaf} 7.9 xor eslice::checks::xor
