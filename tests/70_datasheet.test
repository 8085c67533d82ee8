# The datasheet (scripts/datasheet.py): dice_latch beside the kit's
# sg13g2_dlhq_1 and sg13g2_dfrbp_1.  Every figure it prints is compared
# with the same figure read by another reader: the Tcl Liberty reader of
# check 7.6 for tables, plain pattern reads of the Liberty text for scalar
# attributes, and the pitch file for the area.  A swapped rise and fall, a
# wrong corner, cell or pin, or a wrong index point fails.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::t70 {
    variable kitdir [eslice::kitfile libs.ref sg13g2_stdcell lib]
    variable rows {}
}

proc ::t70::run {} {
    ::etest::build_design
    set out [exec python3 [file join $::etest::root scripts datasheet.py] \
                 [file join $::etest::root build] $::t70::kitdir]
    set rows {}
    set corner ""
    foreach l [split $out \n] {
        if {![regexp {^\| (.+) \| (typ|slow|) \| (.+) \| (.+) \| (.+) \|$} $l -> f c a b d]} continue
        dict set rows [list $f $c] [list $a $b $d]
    }
    set ::t70::rows $rows
    return $rows
}

# A scalar attribute of a cell in a Liberty file, read by pattern.
proc ::t70::scalar {file cell name} {
    set t [eslice::slurp $file]
    set i [string first "cell ($cell)" $t]
    if {$i < 0} {set i [string first "cell (\"$cell\")" $t]}
    if {$i < 0} {error "no cell $cell in $file"}
    if {![regexp -start $i "\\m$name : (\[-0-9.eE\]+);" $t -> v]} {error "no $name"}
    return $v
}

proc ::t70::lib {corner which} {
    set tag [dict get {typ typ_1p20V_25C slow slow_1p08V_125C} $corner]
    if {$which eq "ours"} {
        return [file join $::etest::root build dice_latch dice_latch_$tag.lib]
    }
    return [file join $::t70::kitdir sg13g2_stdcell_$tag.lib]
}

# Rise / fall of a delay table at the datasheet's point, by 7.6's reader.
proc ::t70::delay {file cell pin related ttype} {
    set out {}
    foreach tab {cell_rise cell_fall} {
        set t [eslice::checks::resim::liberty_table $file $cell $pin $related $tab $ttype]
        lappend out [format %.3f [lindex [eslice::checks::resim::table_value $t 0.0186 0.039] 0]]
    }
    return [join $out " / "]
}

test ds-1.1 {the datasheet prints every row at both corners} -body {
    set rows [::t70::run]
    llength [dict keys $rows]
} -result 13

test ds-1.2 {the area of dice_latch is the bit pitch by the slice height} -body {
    lindex [dict get $::t70::rows {{area (um2)} {}}] 0
} -result [format %.2f [expr {[eslice::pitch bit_pitch] * [eslice::pitch slice_height]}]]

test ds-1.3 {the kit cells' area and leakage are the kit Liberty's} -body {
    set r {}
    foreach {cell col} {sg13g2_dlhq_1 1 sg13g2_dfrbp_1 2} {
        lappend r [expr {[lindex [dict get $::t70::rows {{area (um2)} {}}] $col] \
                         == [format %.2f [::t70::scalar [::t70::lib typ kit] $cell area]]}]
        foreach c {typ slow} {
            lappend r [expr {[lindex [dict get $::t70::rows [list {leakage (pW, cell mean)} $c]] $col] \
                             == [format %.1f [::t70::scalar [::t70::lib $c kit] $cell cell_leakage_power]]}]
        }
    }
    set r
} -result {1 1 1 1 1 1}

test ds-1.4 {enable to Q and D to Q of dice_latch and dlhq_1, rise then fall, at both corners} -body {
    set r {}
    foreach c {typ slow} {
        set row [dict get $::t70::rows [list {E/GATE/CLK -> Q, rise / fall (ns)} $c]]
        lappend r [expr {[lindex $row 0] eq [::t70::delay [::t70::lib $c ours] dice_latch Q E rising_edge]}]
        lappend r [expr {[lindex $row 1] eq [::t70::delay [::t70::lib $c kit] sg13g2_dlhq_1 Q GATE rising_edge]}]
        lappend r [expr {[lindex $row 2] eq [::t70::delay [::t70::lib $c kit] sg13g2_dfrbp_1 Q CLK rising_edge]}]
        set row [dict get $::t70::rows [list {D -> Q transparent, rise / fall (ns)} $c]]
        lappend r [expr {[lindex $row 0] eq [::t70::delay [::t70::lib $c ours] dice_latch Q D combinational]}]
        lappend r [expr {[lindex $row 1] eq [::t70::delay [::t70::lib $c kit] sg13g2_dlhq_1 Q D combinational]}]
    }
    set r
} -result {1 1 1 1 1 1 1 1 1 1}

test ds-1.5 {the slow corner is slower than typ in every delay of the datasheet} -body {
    set bad {}
    foreach f {{E/GATE/CLK -> Q, rise / fall (ns)} {D -> Q transparent, rise / fall (ns)}} {
        foreach col {0 1 2} {
            set t [lindex [dict get $::t70::rows [list $f typ]] $col]
            set s [lindex [dict get $::t70::rows [list $f slow]] $col]
            if {$t eq "-"} continue
            foreach tv [split $t /] sv [split $s /] {
                if {!([string trim $sv] > [string trim $tv])} {lappend bad "$f col $col"}
            }
        }
    }
    set bad
} -result {}

test ds-2.1 {a missing Liberty file stops the datasheet with an error} -body {
    set d [file join [temporaryDirectory] ds-empty]
    file mkdir $d
    catch {exec python3 [file join $::etest::root scripts datasheet.py] $d $::t70::kitdir} m
    string match *datasheet:* $m
} -result 1

cleanupTests
