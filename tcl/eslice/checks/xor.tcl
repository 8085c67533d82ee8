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
    if {![regexp -line {^RESULT cells (\d+) placements (\d+) least (\S+) (\S+) (\S+) (\S+) equal (\d+)$} \
              $out -> ncells nplace least lcell lorient lalign nequal]} {
        error "xor_kit.py printed no RESULT line (log $log)"
    }
    if {$ncells == 0 || $nplace == 0} {error "xor_kit.py compared no cell"}
    set equal [regexp -all -inline -line {^EQUAL .*$} $out]
    if {[llength $equal] != $nequal || ($status == 1) != ($nequal > 0)} {
        error "xor_kit.py output disagrees with its RESULT line (log $log)"
    }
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

proc eslice::checks::xor {cell desc} {
    set dir [eslice::builddir $cell check xor]
    set gds [file join [eslice::builddir $cell] $cell.gds]
    set kit [eslice::kitfile libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    return [eslice::xor::judge $cell $gds $cell $kit $dir]
}

eslice::register_check {leaf} 7.9 xor eslice::checks::xor
