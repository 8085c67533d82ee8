# Power grid of eslice_block (PDN_TCL of flow/block/config.mk), run by the
# flow's floorplan step after the macro is placed.
#
# Standard cells: Metal1 rails on the rows, a TopMetal1/TopMetal2 core
# ring, TopMetal1 and TopMetal2 stripes, as the ihp-sg13g2 platform's grid.
#
# The macro (eslice specification, section 3): its VDD and VSS pins are
# on Metal3 or above, never on rails shared with standard-cell rows.  The
# platform's grid connects a macro's pins only through a macro grid
# (define_pdn_grid -macro) with add_pdn_connect from the pin layer to a
# grid layer that crosses the pins.  So the crossing layer's stripes of the
# core grid are laid out from the placed macro's pin shapes: one VDD and
# one VSS stripe cross the pins of both nets, and the rest of the stripes
# keep the same pitch over the core.  A pin layout this script cannot
# reach (no common span of VDD and VSS, too narrow, a rotated macro, pins
# on an unknown layer) stops the flow with an error naming it.

set macro_cell $::env(ESLICE_MACRO)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# ------------------------------------------------------------------------
# Global connections and the voltage domain
# ------------------------------------------------------------------------
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ------------------------------------------------------------------------
# The macro's supply pins, in block coordinates (microns)
# ------------------------------------------------------------------------
set insts {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $macro_cell} {lappend insts $inst}
}
if {[llength $insts] != 1} {
    error "pdn.tcl: expected one instance of $macro_cell, found [llength $insts]"
}
set minst [lindex $insts 0]
if {[$minst getOrient] ne "R0"} {
    error "pdn.tcl: $macro_cell instance [$minst getName] is [$minst getOrient]; this grid expects R0"
}
lassign [$minst getLocation] mx my
set pins [dict create]
set pinlayers {}
foreach mterm [[$minst getMaster] getMTerms] {
    set net [$mterm getName]
    if {$net ni {VDD VSS}} continue
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            set layer [[$box getTechLayer] getName]
            if {$layer ni $pinlayers} {lappend pinlayers $layer}
            dict lappend pins $net [list $layer \
                [expr {($mx + [$box xMin]) / double($dbu)}] [expr {($my + [$box yMin]) / double($dbu)}] \
                [expr {($mx + [$box xMax]) / double($dbu)}] [expr {($my + [$box yMax]) / double($dbu)}]]
        }
    }
}
foreach net {VDD VSS} {
    if {![dict exists $pins $net]} {error "pdn.tcl: $macro_cell has no $net pin shape"}
}
if {[llength $pinlayers] != 1} {
    error "pdn.tcl: $macro_cell supply pins on several layers ($pinlayers); this grid expects one"
}
set pinlayer [lindex $pinlayers 0]
# The top layer that crosses the pins: TopMetal1 is vertical, TopMetal2
# horizontal (the platform's technology LEF).
switch -- $pinlayer {
    Metal3 - Metal5 {set cross TopMetal1; set axis x}
    Metal4 - TopMetal1 {set cross TopMetal2; set axis y}
    default {error "pdn.tcl: $macro_cell supply pins on $pinlayer; expected Metal3, Metal4, Metal5 or TopMetal1"}
}

# The span (along the crossing stripes' pitch axis) that the largest VDD
# shape and the largest VSS shape share.
proc pdn_span {shapes axis} {
    set best {}
    set bestlen -1
    foreach s $shapes {
        lassign $s l x0 y0 x1 y1
        if {$axis eq "x"} {set a $x0; set b $x1} else {set a $y0; set b $y1}
        if {$b - $a > $bestlen} {set bestlen [expr {$b - $a}]; set best [list $a $b]}
    }
    return $best
}
lassign [pdn_span [dict get $pins VDD] $axis] va vb
lassign [pdn_span [dict get $pins VSS] $axis] sa sb
set lo [expr {max($va, $sa)}]
set hi [expr {min($vb, $sb)}]

# Stripes of the crossing layer: width 2.2 um (the platform's), one VDD
# stripe's edge 0.5 um inside the span's low end, the VSS stripe a gap g further;
# the pitch (two nets) is 2g, at most the platform's 75.6 um.
set width 2.2
set margin 0.5
set g [expr {min(37.8, $hi - $lo - $width - 2 * $margin)}]
# TopMetal1 and TopMetal2 spacing rules (TM1.b 1.64 um, TM2.b 2.00 um)
# need g >= width + spacing.
set minspace [expr {$cross eq "TopMetal1" ? 1.64 : 2.00}]
if {$g < $width + $minspace} {
    error "pdn.tcl: $macro_cell VDD and VSS pins share [format %.2f [expr {$hi - $lo}]] um along $axis; too narrow for a VDD and a VSS $cross stripe"
}
set pitch [expr {2.0 * $g}]
set core [$block getCoreArea]
set c0 [expr {($axis eq "x" ? [$core xMin] : [$core yMin]) / double($dbu)}]
# pdngen's -offset places a stripe's centre line.
set vdd_mid [expr {$lo + $margin + $width / 2.0}]
set offset [expr {fmod($vdd_mid - $c0, $pitch)}]
if {$offset < 0} {set offset [expr {$offset + $pitch}]}
# Snap to the manufacturing grid (5 nm).
proc pdn_snap {v} {return [expr {round($v * 200.0) / 200.0}]}
set pitch [pdn_snap $pitch]
set offset [pdn_snap $offset]
set spacing [pdn_snap [expr {$g - $width}]]
puts "pdn.tcl: $macro_cell supply on $pinlayer; $cross stripes width $width pitch $pitch offset $offset spacing $spacing (VDD centre at [pdn_snap $vdd_mid] um)"

# ------------------------------------------------------------------------
# Core grid
# ------------------------------------------------------------------------
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {core} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
    -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {core} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
    -followpins -extend_to_core_ring
foreach layer {TopMetal1 TopMetal2} {
    if {$layer eq $cross} {
        add_pdn_stripe -grid {core} -layer $layer -width $width -pitch $pitch \
            -offset $offset -spacing $spacing -starts_with POWER -extend_to_core_ring
    } else {
        add_pdn_stripe -grid {core} -layer $layer -width $width -pitch {75.6} \
            -offset {13.600} -extend_to_core_ring
    }
}
add_pdn_connect -grid {core} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {core} -layers {TopMetal1 TopMetal2}

# ------------------------------------------------------------------------
# Macro grid: the macro's pins to the crossing stripes
# ------------------------------------------------------------------------
define_pdn_grid -name {macro} -voltage_domains {CORE} -macro -cells [list $macro_cell] \
    -grid_over_boundary
add_pdn_connect -grid {macro} -layers [list $pinlayer $cross]
