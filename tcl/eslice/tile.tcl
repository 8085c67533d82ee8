# eslice::tile: a register macro of words x bits storage slices
# (eslice specification, section 5).
#
# Built so far: one word of dice_latch slices (no driver, read-bit, tap,
# decap, end or corner slices yet; those and the 16 x 8 dice_dffr tile are
# on the list of unmet figures).  Bits stand side by side, odd bits mirrored
# so that neighbours abut as in the slice's abutment array.  Pins:
#   E        the word line (the slices' Metal1 track T0, shared by abutment),
#            brought to the macro's lower edge on Metal2;
#   D[i]     the bit lines (Metal2), run to the lower edge;
#   Q[i]     the output straps (Metal2), run to the lower edge;
#   VDD, VSS Metal3 straps over the slice rails, joined to them through
#            Via1/Via2 stacks: the supply enters on Metal3 only
#            (eslice specification, section 3).
# The macro boundary adds a margin above and below the slices that holds
# the NWell overhang and the rails; its lower-left corner is the origin.

namespace eval eslice::tile_impl {
    # Sites of each slice carrying a supply via stack (rail sites: no
    # Metal2 of the slice near the rail there).
    variable supply_sites {6 12 20 26}
    # Site of bit 0 carrying the E stub (Metal2 from track T0 down).
    variable e_site 4
}

proc eslice::tile {name args} {
    eslice::check_name tile $name
    set opts [eslice::options "tile $name" {words 1 bits 2 leaf dice_latch} $args]
    set words [dict get $opts words]
    set bits [dict get $opts bits]
    set leafname [dict get $opts leaf]
    foreach k {words bits} {
        set v [dict get $opts $k]
        if {![regexp {^[0-9]+$} $v] || $v < 1} {
            error "eslice tile $name: option -$k value '$v' must be a whole number of at least 1"
        }
    }
    if {$leafname ni [eslice::slices]} {
        error "eslice tile $name: option -leaf value '$leafname' is not a known leaf; known leaves: [join [eslice::slices] {, }]"
    }
    if {$leafname ne "dice_latch"} {
        error "eslice tile $name: option -leaf value '$leafname': only dice_latch tiles are built so far"
    }
    if {$words != 1} {
        error "eslice tile $name: option -words value $words: a dice_latch tile holds 1 word (more words need the read-bit and word-line driver slices, not built yet)"
    }
    if {$bits > 8} {
        error "eslice tile $name: option -bits value $bits is above the limit of 8 bits of this tile"
    }
    if {$name eq $leafname} {
        error "eslice tile $name: the tile may not carry the name of its leaf"
    }
    eslice::kit
    # The leaf as built (its own options); built with its defaults if absent.
    if {![file exists [file join $eslice::root build $leafname $leafname.mag]]} {
        eslice::leaf $leafname
    }
    set leafdesc [eslice::describe $leafname]
    set stage [eslice::staging $name]
    if {[catch {
        set desc [eslice::tile_impl::draw $name $leafname $leafdesc $bits $stage]
        dict set desc kind tile
        dict set desc leaf $leafname
        dict set desc words $words
        dict set desc bits $bits
        dict set desc options $opts
        dict set desc leafoptions [dict get $leafdesc options]
        eslice::tile_impl::cdl $name $leafname $bits $stage
        eslice::spit [file join $stage cell.dict] $desc\n
    } msg eopts]} {
        file delete -force $stage
        return -options $eopts $msg
    }
    eslice::replace_build $name $stage
    eslice::remember $name $desc
    # The tile's CDL is made by its build, from the leaf's CDL view.
    eslice::stamp $name cdl [list $name.cdl $name.spice]
    return $name
}

proc eslice::tile_impl::draw {name leafname leafdesc bits stage} {
    variable supply_sites
    variable e_site
    lassign [dict get $leafdesc bbox] lx ly W H
    set pitchW [eslice::pitch bit_pitch]
    if {abs($W - $pitchW) > 1e-6} {error "tile: leaf width $W is not the bit pitch $pitchW"}
    set m1p [eslice::pitch m1_pitch]
    # Margin above and below the slices: the NWell overhang rounded up to
    # the Metal1 pitch (one pitch: 0.42 > nwell_top_ext 0.40).
    set margin [expr {ceil([eslice::pitch nwell_top_ext] / $m1p) * $m1p}]
    set rw [eslice::pitch rail_width]
    set m2w [eslice::pitch m2_width]
    set va $::eslice::draw::via_area
    set vlong [expr {$va + 2 * $::eslice::draw::via_end}]

    eslice::load_built $leafname
    foreach c [list $name] {
        if {[lsearch -exact [cellname list allcells] $c] >= 0} {cellname delete $c}
    }
    load $name -silent
    catch {random seed 1}
    # The slices stand on y = margin, so the macro's boundary starts at the
    # origin (its LEF then needs no ORIGIN offset).  Bit i at x = i W; odd
    # bits mirrored about their left edge.
    set y0 $margin
    for {set i 0} {$i < $bits} {incr i} {
        box 0 0 0 0
        if {$i % 2 == 0} {
            getcell $leafname child 0 0 parent [eslice::draw::fmt [expr {$i * $W}]]um [eslice::draw::fmt $y0]um
        } else {
            getcell $leafname h child 0 0 parent [eslice::draw::fmt [expr {($i + 1) * $W}]]um [eslice::draw::fmt $y0]um
        }
    }
    set TW [expr {$bits * $W}]
    set ytop [expr {$H + 2 * $margin}]
    # Tile x of a leaf site, for bit i.
    set sx [list apply {{s i W} {
        set x [eslice::slice::dice_latch::x $s]
        expr {$i % 2 == 0 ? $i * $W + $x : ($i + 1) * $W - $x}
    }}]
    set yvss $y0
    set yvdd [expr {$y0 + $H}]

    # Supply: Metal3 straps over the rails, Via1/Via2 stacks at rail sites.
    eslice::draw::rect m3 0 [expr {$yvss - $rw/2}] $TW [expr {$yvss + $rw/2}]
    eslice::draw::rect m3 0 [expr {$yvdd - $rw/2}] $TW [expr {$yvdd + $rw/2}]
    # Metal2 of a stack stands alone: least area M2.d.
    set m2h [expr {ceil($::eslice::draw::m2_min_area / $m2w / 0.005) * 0.005 + 0.02}]
    for {set i 0} {$i < $bits} {incr i} {
        foreach s $supply_sites {
            set x [{*}$sx $s $i $W]
            foreach y [list $yvss $yvdd] {
                eslice::draw::via1 $x $y x
                eslice::draw::via2 $x $y
                eslice::draw::crect m2 $x $y $m2w $m2h
            }
        }
    }
    # Signal pins at the lower edge on Metal2: the pin is the part of the
    # Metal2 below the slice.
    set pins {}
    set half [expr {$m2w / 2}]
    for {set i 0} {$i < $bits} {incr i} {
        set xd [{*}$sx 1 $i $W]
        set xq [{*}$sx 0 $i $W]
        # D: the slice's bit line extended down to the edge.
        eslice::draw::rect m2 [expr {$xd - $half}] 0 [expr {$xd + $half}] $y0
        # Q: the output strap extended down to the edge.
        set qtop [expr {$y0 + [lindex [dict get $leafdesc pins Q] 2] + $vlong}]
        eslice::draw::rect m2 [expr {$xq - $half}] 0 [expr {$xq + $half}] $qtop
        lappend pins "D\[$i\]" [list m2 [expr {$xd - $half}] 0 [expr {$xd + $half}] $y0 input]
        lappend pins "Q\[$i\]" [list m2 [expr {$xq - $half}] 0 [expr {$xq + $half}] $y0 output]
    }
    # E: a Via1 on track T0 and a Metal2 stub down to the edge (bit 0).
    set xe [{*}$sx $e_site 0 $W]
    set T0 [expr {$y0 + [eslice::track 0]}]
    eslice::draw::via1 $xe $T0 x
    eslice::draw::rect m2 [expr {$xe - $half}] 0 [expr {$xe + $half}] [expr {$T0 + $vlong/2}]
    set pins [linsert $pins 0 E [list m2 [expr {$xe - $half}] 0 [expr {$xe + $half}] $y0 input]]
    lappend pins VDD [list m3 0 [expr {$yvdd - $rw/2}] $TW [expr {$yvdd + $rw/2}] inout]
    lappend pins VSS [list m3 0 [expr {$yvss - $rw/2}] $TW [expr {$yvss + $rw/2}] inout]

    # Ports in the order of the CDL .subckt line.
    set order [port_order $bits]
    set idx 0
    foreach p $order {
        incr idx
        lassign [dict get $pins $p] layer x1 y1 x2 y2 dir
        set use [expr {$p eq "VDD" ? "power" : ($p eq "VSS" ? "ground" : "signal")}]
        eslice::draw::port $p $layer $x1 $y1 $x2 $y2 $idx $use $dir
    }
    eslice::draw::fixbbox 0 0 $TW $ytop
    select clear
    eslice::draw::save_cell $name $stage
    return [dict create bbox [list 0 0 $TW $ytop] pins $pins ports $order slice_y $y0]
}

# Port order: E, D[bits-1..0], Q[bits-1..0], VDD, VSS.
proc eslice::tile_impl::port_order {bits} {
    set order E
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {lappend order "D\[$i\]"}
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {lappend order "Q\[$i\]"}
    return [concat $order VDD VSS]
}

# The tile's LVS netlists, one per form of the leaf's CDL view
# (views/cdl.tcl): NAME.cdl over the leaf's CDL (M device cards, for the
# kit's KLayout deck and the block) and NAME.spice over the leaf's SPICE
# netlist (X calls, for netgen).  Each holds the leaf as exported from its
# schematic, then the tile's structure: one instance of the leaf per bit,
# the word line E shared.
proc eslice::tile_impl::cdl {name leafname bits stage} {
    foreach {ext what} {cdl "CDL (M device cards)" spice "SPICE netlist (X calls)"} {
        set leafnet [eslice::fresh $leafname cdl $leafname.$ext]
        set t "* $name: [expr {$bits}] bits of $leafname in one word, written by eslice::tile\n"
        append t "* from the tile structure; $leafname below is its $what.\n"
        append t [string trim [eslice::slurp $leafnet]]\n\n
        append t ".subckt $name [join [port_order $bits] { }]\n"
        for {set i 0} {$i < $bits} {incr i} {
            append t "xbit$i D\[$i\] E Q\[$i\] VDD VSS $leafname\n"
        }
        append t ".ends $name\n"
        eslice::spit [file join $stage $name.$ext] $t
    }
}
