# CDL view: the LVS netlists of a leaf, exported from its xschem schematic
# schematics/CELL.sch (eslice specification, sections 4 and 6), with the top
# level written as a .subckt, the convention of "Layout an Inverter in IHP
# SG13G2 with KLayout including DRC and LVS", section 29.  One schematic,
# two netlists, one for each LVS setup of check 7.2:
#
#   CELL.cdl    the CDL: kit MOS devices as M device cards
#               (MMN0 d g s b sg13_lv_nmos w= l= ng=1 m=1), the form of the
#               kit's own standard-cell CDL (libs.ref/sg13g2_stdcell/cdl).
#               xschem writes it from the symbols' lvs_format (lvs_netlist
#               set).  Read by the kit's KLayout deck (run_lvs.py) and by
#               the block's LVS (eslice::block::build appends it as it is).
#   CELL.spice  the same devices as subcircuit calls
#               (XMN0 d g s b sg13_lv_nmos w= l= ng=1 m=1), from the
#               symbols' format, the form Magic's ext2spice writes in the
#               layout netlist; read by netgen with the kit's setup.
#
# Why two.  The kit's KLayout reader takes a MOS device from an M card
# only; an X call of sg13_lv_nmos it reads as a call of an undefined
# subcircuit, and the comparison fails (measured: run_lvs.py, dice_latch,
# "netlists do not match").  netgen reads an M card as a four-pin FET
# (drain gate source bulk) and an X call as a black box with pins 1 to 4;
# the layout's X calls then do not equate with the CDL's M cards (measured:
# netgen 1.5.321 with the kit's setup, "Top level cell failed pin
# matching.").  Each netlist is the one its tool reads, both from the same
# schematic in two xschem runs; the export checks that they hold the same
# devices, nets and sizes, line by line.
#
# Option widths.  The schematic is the one source of the topology and of
# the sizing rule: each scaled device carries its width as an xschem
# expression of the leaf's options, for example w=tcleval($\{eslice_wn\}u).
# This view sets one xschem Tcl variable eslice_NAME per numeric option of
# the built cell (desc options, for dice_latch: wn and wp) before the
# netlist is made, so the netlists carry the widths the layout was drawn
# with and LVS compares them device by device.  A device whose width is
# fixed carries its number in the schematic.  Nothing in the netlists is
# edited afterwards except the first comment line (xschem writes the
# schematic's absolute path there; the view writes the path relative to
# the repository, so that the committed copies name no machine).
#
# The port order comes from the pins' sim_pinnumber attributes in the
# schematic.  Widths are checked by LVS (check 7.2), topology too.
#
# The export fails closed: a tool error (xschem exits non-zero, for example
# 10 when its netlister finds an undriven node, as in a schematic that lost
# part of its text), no netlist, an empty one, no or more than one .subckt
# line for the cell, ports not in the cell's order, an option the schematic
# names that the built cell does not give, a line that is not a kit MOS
# device card of the expected form (M or X) with numeric w and l (an option
# variable that was not set leaves "w=?" or "w="), another device count
# than the schematic places, or two netlists that differ in anything but
# the card letter, each raise an error.  A schematic that lost whole
# devices and still netlists cleanly passes here and fails LVS
# (tests/31_lvs.test, lvs-4.15).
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

# The two netlist forms: the card letter of a kit MOS device, and the file
# name extension of the view.  M: the CDL (KLayout deck, block); X: the
# SPICE netlist (netgen).
proc eslice::views::cdl_forms {} {
    return {cdl M spice X}
}

# Netlist the schematic SCH of CELL with the option dict OPTS into WORK, in
# both forms; returns a dict {cdl TEXT spice TEXT} of checked netlists.
# Used by the view and by the tests.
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
    set ports [eslice::views::cdl_ports $cell]
    set ndev [eslice::views::cdl_count $sch]
    set rel [file join schematics [file tail $sch]]
    set texts [dict create]
    dict for {ext card} [eslice::views::cdl_forms] {
        # lvs_netlist 1: xschem writes each symbol's lvs_format (M cards);
        # 0: its format (X calls).
        set lvs [expr {$card eq "M"}]
        set out [file join $work $cell.$ext]
        set log [file join $work xschem_$ext.log]
        eslice::run $log -dir $work -env [list PDK ihp-sg13g2] \
            $exe -n -s -q -x -r --rcfile $rc --tcl "$tcl; [list set lvs_netlist $lvs]" \
            -o $work -N $cell.$ext $sch
        if {![file isfile $out]} {error "cdl: xschem wrote no netlist $cell.$ext (log $log)"}
        set text [eslice::slurp $out]
        if {[string trim $text] eq ""} {error "cdl: xschem wrote an empty netlist $out (log $log)"}
        eslice::views::cdl_verify $text $cell $ports $ndev $card
        # The first comment names the schematic; keep it free of this
        # machine's absolute path.
        regsub {^\*\* sch_path: [^\n]*} $text "** sch_path: $rel" text
        dict set texts $ext $text
    }
    eslice::views::cdl_same [dict get $texts cdl] [dict get $texts spice] $cell
    return $texts
}

# How many kit MOS instances the schematic places.
proc eslice::views::cdl_count {sch} {
    set n 0
    foreach l [split [eslice::slurp $sch] \n] {
        if {[regexp {^C \{[^\}]*/(sg13_[lh]v_[np]mos)\.sym\}} $l -> model]} {incr n}
    }
    return $n
}

# The lines of a netlist TEXT with SPICE continuation lines (+ ...) joined
# to the line before.
proc eslice::views::cdl_lines {text} {
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^\+(.*)$} $l -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $l
        }
    }
    return $lines
}

# Check a netlist text of CELL: one .subckt CELL line with PORTS in order,
# one .ends, only comment lines and kit MOS device cards of letter CARD (M
# or X) with numeric w and l, and NDEV devices.  Raises an error naming the
# first fault; returns the device count.
proc eslice::views::cdl_verify {text cell ports ndev card} {
    if {$card ni {M X}} {error "cdl: no netlist form '$card' (M or X)"}
    set models [eslice::views::cdl_devices]
    set state before
    set nsub 0
    set devs 0
    set lineno 0
    foreach l [eslice::views::cdl_lines $text] {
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
        # CARDname d g s b model w=NUMu l=NUMu ng=1 m=1
        set num {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
        if {![regexp "^${card}\\S+ \\S+ \\S+ \\S+ \\S+ (\\S+) w=($num)u l=($num)u ng=1 m=1\$" $t -> model w l]} {
            error "cdl: line $lineno is not a kit MOS device card '$card...' with numeric w and l: $t"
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

# The two forms of one schematic hold the same lines but for the card
# letter of each device (CDL: M, SPICE: X): compared line by line.  Raises
# an error naming the first difference.
proc eslice::views::cdl_same {cdl spice cell} {
    set a [eslice::views::cdl_lines $cdl]
    set b [eslice::views::cdl_lines $spice]
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $a $i]
        set y [lindex $b $i]
        if {[regexp {^M(\S.*)$} $x -> xr] && [regexp {^X(\S.*)$} $y -> yr]} {
            set x $xr
            set y $yr
        }
        if {$x ne $y} {
            error "cdl: the CDL and the SPICE netlist of $cell differ at line [expr {$i + 1}]: '$x' against '$y'"
        }
    }
}

# The view: CELL.cdl (M cards) and CELL.spice (X calls).
proc eslice::views::cdl {cell desc stage} {
    set sch [file join $eslice::root schematics $cell.sch]
    set opts [expr {[dict exists $desc options] ? [dict get $desc options] : {}}]
    set work [file join $stage cdlwork]
    set texts [eslice::views::cdl_export $sch $cell $opts $work]
    set files {}
    dict for {ext text} $texts {
        eslice::spit [file join $stage $cell.$ext] $text
        lappend files $cell.$ext
    }
    file delete -force $work
    return $files
}

eslice::register_view {leaf} cdl eslice::views::cdl
