# CDL view: the LVS netlist of a leaf, exported from its xschem schematic
# schematics/CELL.sch (eslice specification, sections 4 and 6), with the top
# level written as a .subckt, the convention of "Layout an Inverter in IHP
# SG13G2 with KLayout including DRC and LVS", section 29.
#
# xschem runs headless (-n -s -q -x) with schematics/xschemrc, which sources
# the kit's xschemrc where it lies ($PDK_ROOT/ihp-sg13g2/libs.tech/xschem)
# and sets top_is_subckt.  The netlist uses the symbols' "format" attribute,
# so the kit MOS devices are written as subcircuit calls (X... sg13_lv_nmos
# w= l=), as Magic's ext2spice writes them in the layout netlist.  (The
# symbols' lvs_format writes M elements instead; netgen does not equate
# those with the X calls of the layout: measured here with netgen and the
# kit's setup, "Top level cell failed pin matching.")
#
# Option widths.  The schematic is the one source of the topology and of
# the sizing rule: each scaled device carries its width as an xschem
# expression of the leaf's options, for example w=tcleval($\{eslice_wn\}u).
# This view sets one xschem Tcl variable eslice_NAME per numeric option of
# the built cell (desc options, for dice_latch: wn and wp) before the
# netlist is made, so the CDL carries the widths the layout was drawn with
# and LVS compares them device by device.  A device whose width is fixed
# carries its number in the schematic.  Nothing in the netlist is edited
# afterwards except the first comment line (xschem writes the schematic's
# absolute path there; the view writes the path relative to the
# repository, so that the committed copy names no machine).
#
# The port order comes from the pins' sim_pinnumber attributes in the
# schematic.  Widths are checked by LVS (check 7.2), topology too.
#
# The export fails closed: a tool error (xschem exits non-zero, for example
# 10 when its netlister finds an undriven node, as in a schematic that lost
# part of its text), no netlist, an empty one, no or more than one .subckt
# line for the cell, ports not in the cell's order, an option the schematic
# names that the built cell does not give, a line that is not a kit MOS
# device with numeric w and l (an option variable that was not set leaves
# "w=?" or "w="), or another device count than the schematic places, each
# raise an error.  A schematic that lost whole devices and still netlists
# cleanly passes here and fails LVS (tests/31_lvs.test, lvs-4.15).
namespace eval eslice::views {}

# The port order of each leaf's .subckt line (eslice specification,
# section 4: pins D, E, Q besides VDD, VSS for dice_latch).
proc eslice::views::cdl_ports {cell} {
    set ports {
        dice_latch {D E Q VDD VSS}
    }
    if {![dict exists $ports $cell]} {
        error "cdl: no port order is defined for cell '$cell'"
    }
    return [dict get $ports $cell]
}

# The kit MOS devices a schematic may use.
proc eslice::views::cdl_devices {} {
    return {sg13_lv_nmos sg13_lv_pmos}
}

# Netlist the schematic SCH of CELL with the option dict OPTS into WORK;
# returns the checked netlist text.  Used by the view and by the tests.
proc eslice::views::cdl_export {sch cell opts work} {
    if {![file isfile $sch]} {error "cdl: no schematic $sch"}
    set sch [file normalize $sch]
    set work [file normalize $work]
    set rc [file join [file dirname $sch] xschemrc]
    if {![file isfile $rc]} {error "cdl: no xschemrc beside the schematic ($rc)"}
    # The kit's xschemrc must be there; schematics/xschemrc sources it.
    eslice::kitfile libs.tech xschem xschemrc
    set exe [eslice::tool xschem]
    # xschem keeps its user folder in $HOME/.xschem and stops when it
    # cannot be made; it is created here when missing.
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    file delete -force $work
    file mkdir $work
    set tcl [list set undo_type memory]
    append tcl "; " [list set top_is_subckt 1]
    dict for {k v} $opts {
        if {[string is double -strict $v]} {
            append tcl "; " [list set eslice_$k $v]
        }
    }
    # Every option the schematic's expressions name must be given: the
    # defaults in schematics/xschemrc are for viewing only.
    foreach {- name} [regexp -all -inline {eslice_(\w+)} [eslice::slurp $sch]] {
        if {![dict exists $opts $name] || ![string is double -strict [dict get $opts $name]]} {
            error "cdl: the schematic uses option '$name', which the built cell $cell does not give as a number"
        }
    }
    set out [file join $work $cell.cdl]
    set log [file join $work xschem.log]
    eslice::run $log -dir $work -env [list PDK ihp-sg13g2] \
        $exe -n -s -q -x -r --rcfile $rc --tcl $tcl \
        -o $work -N $cell.cdl $sch
    if {![file isfile $out]} {error "cdl: xschem wrote no netlist (log $log)"}
    set text [eslice::slurp $out]
    if {[string trim $text] eq ""} {error "cdl: xschem wrote an empty netlist $out (log $log)"}
    eslice::views::cdl_verify $text $cell [eslice::views::cdl_ports $cell] \
        [eslice::views::cdl_count $sch]
    # The first comment names the schematic; keep it free of this machine's
    # absolute path.
    set rel [file join schematics [file tail $sch]]
    regsub {^\*\* sch_path: [^\n]*} $text "** sch_path: $rel" text
    return $text
}

# How many kit MOS instances the schematic places.
proc eslice::views::cdl_count {sch} {
    set n 0
    foreach l [split [eslice::slurp $sch] \n] {
        if {[regexp {^C \{[^\}]*/(sg13_[lh]v_[np]mos)\.sym\}} $l -> model]} {incr n}
    }
    return $n
}

# Check a netlist text of CELL: one .subckt CELL line with PORTS in order,
# one .ends, only comment lines and kit MOS device calls with numeric w and
# l, and NDEV devices.  Raises an error naming the first fault.
proc eslice::views::cdl_verify {text cell ports ndev} {
    set models [eslice::views::cdl_devices]
    # SPICE continuation lines (+ ...) are joined to the line before.
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^\+(.*)$} $l -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $l
        }
    }
    set state before
    set nsub 0
    set devs 0
    set lineno 0
    foreach l $lines {
        incr lineno
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set first [string tolower [lindex $t 0]]
        if {$first eq ".subckt"} {
            incr nsub
            if {$state ne "before"} {error "cdl: a second .subckt line (line $lineno): $t"}
            if {[lindex $t 1] ne $cell} {
                error "cdl: the .subckt line names '[lindex $t 1]', not '$cell'"
            }
            set got [lrange $t 2 end]
            if {$got ne $ports} {
                error "cdl: .subckt $cell has ports '[join $got { }]'; the port order must be '[join $ports { }]'"
            }
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {error "cdl: .ends without .subckt (line $lineno)"}
            set state after
            continue
        }
        if {$first eq ".end"} {
            if {$state eq "inside"} {error "cdl: .end inside the .subckt (line $lineno)"}
            continue
        }
        if {$state ne "inside"} {error "cdl: line $lineno outside the .subckt: $t"}
        # Xname d g s b model w=NUMu l=NUMu ng=1 m=1
        set num {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
        if {![regexp "^X\\S+ \\S+ \\S+ \\S+ \\S+ (\\S+) w=($num)u l=($num)u ng=1 m=1\$" $t -> model w l]} {
            error "cdl: line $lineno is not a kit MOS device with numeric w and l: $t"
        }
        if {$model ni $models} {error "cdl: line $lineno uses model '$model', not one of $models"}
        if {$w <= 0 || $l <= 0} {error "cdl: line $lineno has a zero width or length: $t"}
        incr devs
    }
    if {$nsub == 0} {error "cdl: no .subckt line for $cell"}
    if {$state ne "after"} {error "cdl: the .subckt of $cell has no .ends"}
    if {$devs == 0} {error "cdl: the .subckt of $cell holds no device"}
    if {$devs != $ndev} {
        error "cdl: the netlist holds $devs devices, the schematic places $ndev"
    }
    return $devs
}

proc eslice::views::cdl {cell desc stage} {
    set sch [file join $eslice::root schematics $cell.sch]
    set opts [expr {[dict exists $desc options] ? [dict get $desc options] : {}}]
    set work [file join $stage cdlwork]
    set text [eslice::views::cdl_export $sch $cell $opts $work]
    eslice::spit [file join $stage $cell.cdl] $text
    file delete -force $work
    return [list $cell.cdl]
}

eslice::register_view {leaf} cdl eslice::views::cdl
