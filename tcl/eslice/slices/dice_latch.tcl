# dice_latch: a DICE latch slice, transparent while E is high.
# Pins D, E, Q, VDD, VSS (eslice specification, section 4).
#
# Circuit (schematics/dice_latch.sch is the drawn schematic):
# - Storage: four nodes X0..X3 in a DICE ring.  X_i has a PMOS pull-up
#   gated by X_(i-1) and an NMOS pull-down gated by X_(i+1) (indices mod 4);
#   stored D gives X0 = X2 = D and X1 = X3 = not D.  Widths -wn / -wp.
# - Write path, one per node, so that no single node outside the ring can
#   open all four writes at once (design notes, DICE latch: a shared
#   enable buffer flipped a sketch latch at 10 to 16 fC, ngspice on a
#   schematic sketch at typ and slow): node i has its own enable
#   inverter EN_i = not E and its own write driver, an inverter from its
#   data input DI_i to W_i followed by a transmission gate W_i -> X_i
#   (NMOS gated by E, PMOS by EN_i).  DI = D for the odd nodes (X = not D);
#   the even nodes take DN_i = not D from their own data inverter.  Every
#   write and buffer device has the storage widths -wn / -wp.
# - Output: Q = not X1 through one inverter (NMOS 0.45 um, PMOS 0.90 um).
#   A strike on X1 can glitch Q for the time the ring takes to restore X1;
#   the stored value holds.
#
# Layout: one row of sites (see pitch.tcl), left to right:
#   OUT | DN0 | EN0 | column 0 | EN1 | column 1 | DN2 | EN2 | column 2 |
#   EN3 | column 3
# A column is one three-gate strip in each row: rail | g1 | W_i | g2 | X_i
# | g3 | rail, with g1 the data input (one GatPoly line for both rows), g2
# the transmission gate (E below, EN_i above) and g3 the storage gate
# (X_(i+1) below, X_(i-1) above).  The storage nodes sit 6 to 8 sites apart,
# which keeps every pair of storage-node diffusions more than 2.0 um apart
# (eslice specification, section 7.10).  Metal2 straps join the rows at
# W, X, EN, DN and Q; Metal1 tracks T0..T5 run between the rows:
#   T0 E (the word line, full width)  T1 X-to-NMOS-gate links
#   T2 D                              T3 X0, X2 to PMOS gates; DN0, DN2
#   T4 X1 to a PMOS gate              T5 EN_i
# and two Metal3 links close the ring (X0 to column 3, X3 to column 0).
# D is a full-height Metal2 line (the bit line), Q the output strap on
# Metal2, E the Metal1 track T0 running edge to edge.

namespace eval eslice::slice::dice_latch {
    # Output inverter widths (um), fixed.
    variable out_wn 0.45
    variable out_wp 0.90
    # Channel length: the kit minimum for 1.2 V devices (Gat.a1 / Gat.a2).
    variable length 0.13
    # Sites of the row: element, first site, kind.
    variable row {
        {OUT  0 inv}  {DN0  2 inv}  {EN0  4 inv}  {C0  6 col}
        {EN1 10 inv}  {C1  12 col}  {DN2 16 inv}  {EN2 18 inv}
        {C2  20 col}  {EN3 24 inv}  {C3  26 col}
    }
    variable nsites 30
}

proc eslice::slice::dice_latch::defaults {} {
    return {wn 0.30 wp 0.45}
}

# The limits of -wn / -wp: {kit-minimum slice-least slice-largest}.  The
# kit minimum is the generator's wmin.  Below the height of a contacted
# S/D region (Cnt.a 0.16 + 2 x Cnt.c 0.07 = 0.30) the generator draws a
# dogbone and moves the contacts away from the gate, which the site pitch
# does not hold: 0.30 is the least width of the slice.  The largest device
# fits between the rail and the channel tracks.
proc eslice::slice::dice_latch::limits {} {
    set least [expr {[eslice::draw::rule contact_size] + 2 * [eslice::draw::rule diff_surround]}]
    set clear [eslice::pitch track_row_clear]
    set wn_max [expr {[eslice::track 0] - $clear - [eslice::pitch nrow_bottom]}]
    set ptop [expr {[eslice::pitch slice_height] - [eslice::pitch prow_top_margin]}]
    set wp_max [expr {$ptop - ([eslice::track 5] + $clear)}]
    set fl [list apply {{v} {format %.3f [expr {floor($v / 0.005 + 1e-6) * 0.005}]}}]
    return [dict create \
        wn [list [dict get [sg13g2::sg13_lv_nmos_defaults] wmin] [{*}$fl $least] [{*}$fl $wn_max]] \
        wp [list [dict get [sg13g2::sg13_lv_pmos_defaults] wmin] [{*}$fl $least] [{*}$fl $wp_max]]]
}

proc eslice::slice::dice_latch::check {opts} {
    dict for {k range} [limits] {
        set v [dict get $opts $k]
        lassign $range kitmin lo hi
        if {$v < $kitmin - 1e-9} {
            error "eslice leaf dice_latch: option -$k value $v is below the kit minimum width $kitmin um"
        }
        if {$v < $lo - 1e-9} {
            error "eslice leaf dice_latch: option -$k value $v is below the least width the slice holds, $lo um (a narrower device has a dogbone contact that the site pitch does not hold)"
        }
        if {$v > $hi + 1e-9} {
            error "eslice leaf dice_latch: option -$k value $v is above the largest width the slice holds, $hi um"
        }
        if {abs(round($v / 0.005) * 0.005 - $v) > 1e-9} {
            error "eslice leaf dice_latch: option -$k value $v is not on the 0.005 um grid"
        }
    }
}

# x of site s (fractional s: a gate between sites).
proc eslice::slice::dice_latch::x {s} {
    variable nsites
    set sp [eslice::pitch site_pitch]
    set x0 [expr {([eslice::pitch bit_pitch] - ($nsites - 1) * $sp) / 2.0}]
    return [expr {$x0 + $s * $sp}]
}

# The row elements that join a site to a rail, and those that carry a
# Metal2 strap (site -> net), per element.
proc eslice::slice::dice_latch::sites {} {
    return {
        OUT {rail {1} strap {0 Q}}
        DN0 {rail {2} strap {3 DN0}}
        EN0 {rail {4} strap {5 EN0}}
        C0  {rail {6 9} strap {7 W0 8 X0}}
        EN1 {rail {10} strap {11 EN1}}
        C1  {rail {12 15} strap {13 W1 14 X1}}
        DN2 {rail {16} strap {17 DN2}}
        EN2 {rail {18} strap {19 EN2}}
        C2  {rail {20 23} strap {21 W2 22 X2}}
        EN3 {rail {24} strap {25 EN3}}
        C3  {rail {26 29} strap {27 W3 28 X3}}
    }
}

# Gate pads: {element gate-site side track jog-site}.  side b = one GatPoly
# line through both rows, n / p = the NMOS / PMOS part of a split gate.
# A pad stands at the gate, or at jog-site when one is given (its Metal2
# or Metal1 neighbours need the room).
proc eslice::slice::dice_latch::gates {} {
    return {
        {OUT  0.5 b 1 {}}   {DN0  2.5 b 2 {}}   {EN0  4.5 b 0 {}}
        {C0   6.5 b 3 {}}   {C0   7.5 n 0 {}}   {C0   7.5 p 5 {}}
        {C0   8.5 n 1 9}    {C0   8.5 p 4 9}
        {EN1 10.5 b 0 {}}
        {C1  12.5 b 2 {}}   {C1  13.5 n 0 {}}   {C1  13.5 p 5 {}}
        {C1  14.5 n 1 15}   {C1  14.5 p 3 {}}
        {DN2 16.5 b 2 {}}   {EN2 18.5 b 0 {}}
        {C2  20.5 b 3 {}}   {C2  21.5 n 0 {}}   {C2  21.5 p 5 {}}
        {C2  22.5 n 1 23}   {C2  22.5 p 4 {}}
        {EN3 24.5 b 0 {}}
        {C3  26.5 b 2 {}}   {C3  27.5 n 0 {}}   {C3  27.5 p 5 {}}
        {C3  28.5 n 1 29}   {C3  28.5 p 3 {}}
    }
}

# Metal1 track segments: {track net from to}, from/to in sites; an end at
# a strap site ends in a Via1 landing, an end at a gate ends in its pad.
# Track 0 (E) runs edge to edge and is drawn apart.
proc eslice::slice::dice_latch::segments {} {
    return {
        {1 X1 0.5 14}  {1 X2 15 22}  {1 X3 23 28}
        {2 D 1 26.5}
        {3 DN0 3 6.5}  {3 X0 8 14.5}  {3 DN2 17 20.5}  {3 X2 22 28.5}
        {4 X1 14 22.5}
        {5 EN0 5 7.5}  {5 EN1 11 13.5}  {5 EN2 19 21.5}  {5 EN3 25 27.5}
    }
}

# Via1 from a strap (or the D line) down to a track: {site track}.
proc eslice::slice::dice_latch::track_vias {} {
    return {
        {1 2} {3 3} {5 5} {8 3} {11 5} {14 1} {14 4} {17 3} {19 5}
        {22 1} {22 3} {25 5} {28 1}
    }
}

# The two Metal3 links that close the ring: {net from-site to-site track}:
# a Via2 on the strap at from-site, a stacked Via2/Via1 on the gate pad at
# to-site.
proc eslice::slice::dice_latch::links {} {
    return {{X0 8 29 1} {X3 28 9 4}}
}

# Draw the slice NAME into STAGE; returns the description dict.
proc eslice::slice::dice_latch::draw {name opts stage} {
    variable row
    variable out_wn
    variable out_wp
    variable length
    variable nsites
    set wn [dict get $opts wn]
    set wp [dict get $opts wp]
    set W [eslice::pitch bit_pitch]
    set H [eslice::pitch slice_height]
    set ext [eslice::pitch sd_extension]
    set margin [eslice::pitch psd_edge_margin]
    if {[x 0] - $ext < $margin - 1e-9 || $W - ([x [expr {$nsites - 1}]] + $ext) < $margin - 1e-9} {
        error "dice_latch: the site row does not fit the bit pitch $W um with the pSD edge margin $margin um"
    }
    set nbot [eslice::pitch nrow_bottom]
    set ptop [expr {$H - [eslice::pitch prow_top_margin]}]
    set m2w [eslice::pitch m2_width]
    set m3w [eslice::pitch m3_width]
    set cs [eslice::draw::rule contact_size]
    set cdh [expr {$cs + 2 * [eslice::draw::rule diff_surround]}]
    set cmw [expr {$cs + 2 * [eslice::draw::rule metal_surround]}]
    set padhw [expr {($cs + 2 * [eslice::draw::rule poly_surround]) / 2.0}]
    set va $::eslice::draw::via_area
    set ve $::eslice::draw::via_end
    set vlong [expr {$va + 2 * $ve}]
    set hl [expr {$length / 2.0}]
    set gext [eslice::draw::rule gate_extension]

    set work ${name}_work
    foreach c [list $work $name] {
        if {[lsearch -exact [cellname list allcells] $c] >= 0} {cellname delete $c}
    }
    load $work -silent
    catch {random seed 1}

    # --- devices --------------------------------------------------------------
    set dev {}
    foreach e $row {
        lassign $e el s kind
        if {$el eq "OUT"} {set n $out_wn; set p $out_wp} else {set n $wn; set p $wp}
        set nf [expr {$kind eq "col" ? 3 : 1}]
        set xc [expr {([x $s] + [x [expr {$s + $nf}]]) / 2.0}]
        set yn [expr {$nbot + max($n, $cdh) / 2.0}]
        set yp [expr {$ptop - max($p, $cdh) / 2.0}]
        eslice::draw::mos nmos $n $length $nf $xc $yn
        eslice::draw::mos pmos $p $length $nf $xc $yp
        dict set dev $el [dict create yn $yn yp $yp \
            npoly [expr {$yn + $n / 2.0 + $gext}] ppoly [expr {$yp - $p / 2.0 - $gext}]]
    }

    # --- rails, ties, NWell -----------------------------------------------------
    set rw [eslice::pitch rail_width]
    set th [eslice::pitch tie_height]
    eslice::draw::rect m1 0 [expr {-$rw / 2}] $W [expr {$rw / 2}]
    eslice::draw::rect m1 0 [expr {$H - $rw / 2}] $W [expr {$H + $rw / 2}]
    eslice::draw::rect nwell 0 [eslice::pitch nwell_bottom] $W [expr {$H + [eslice::pitch nwell_top_ext]}]
    set ti [eslice::pitch tie_edge_inset]
    eslice::draw::rect psd $ti [expr {-$th / 2}] [expr {$W - $ti}] [expr {$th / 2}]
    eslice::draw::rect nsd $ti [expr {$H - $th / 2}] [expr {$W - $ti}] [expr {$H + $th / 2}]
    for {set s 0} {$s < $nsites} {incr s} {
        eslice::draw::crect psc [x $s] 0 $cs $cs
        eslice::draw::crect nsc [x $s] $H $cs $cs
    }

    # --- row contacts: to a rail, or to a Metal2 strap -------------------------
    set islh [expr {ceil($::eslice::draw::m1_min_area / $cmw / 0.005) * 0.005}]
    set labels {}
    dict for {el spec} [sites] {
        set yn [dict get $dev $el yn]
        set yp [dict get $dev $el yp]
        foreach s [dict get $spec rail] {
            eslice::draw::rect m1 [expr {[x $s] - $cmw/2}] 0 [expr {[x $s] + $cmw/2}] $yn
            eslice::draw::rect m1 [expr {[x $s] - $cmw/2}] $yp [expr {[x $s] + $cmw/2}] $H
        }
        foreach {s net} [dict get $spec strap] {
            set xs [x $s]
            eslice::draw::crect m1 $xs $yn $cmw $islh
            eslice::draw::crect m1 $xs $yp $cmw $islh
            eslice::draw::via1 $xs $yn y
            eslice::draw::via1 $xs $yp y
            eslice::draw::rect m2 [expr {$xs - $m2w/2}] [expr {$yn - $vlong/2}] \
                [expr {$xs + $m2w/2}] [expr {$yp + $vlong/2}]
            if {$net ne "Q"} {
                lappend labels [list $net m1 $xs [expr {$yn - $islh/2 + 0.03}]]
            }
        }
    }

    # --- gates and their pads ---------------------------------------------------
    foreach g [gates] {
        lassign $g el gs side k jog
        set xg [x $gs]
        set ty [eslice::track $k]
        set npoly [dict get $dev $el npoly]
        set ppoly [dict get $dev $el ppoly]
        set xp [expr {$jog eq "" ? $xg : [x $jog]}]
        switch -- $side {
            b {eslice::draw::rect poly [expr {$xg - $hl}] $npoly [expr {$xg + $hl}] $ppoly}
            n {eslice::draw::rect poly [expr {$xg - $hl}] $npoly [expr {$xg + $hl}] [expr {$ty + $hl}]}
            p {eslice::draw::rect poly [expr {$xg - $hl}] [expr {$ty - $hl}] [expr {$xg + $hl}] $ppoly}
        }
        if {$jog ne ""} {
            # The jog is as high as the pad: a lower strip would leave a
            # GatPoly notch under 0.18 (Gat.b) between gate and pad.
            eslice::draw::rect poly [expr {$xg - $hl}] [expr {$ty - $padhw}] $xp [expr {$ty + $padhw}]
        }
        eslice::draw::polypad $xp $ty
    }

    # --- Metal1 tracks ------------------------------------------------------------
    set m1w [eslice::pitch m1_width]
    set T0 [eslice::track 0]
    eslice::draw::rect m1 0 [expr {$T0 - $m1w/2}] $W [expr {$T0 + $m1w/2}]
    foreach seg [segments] {
        lassign $seg k net a b
        set y [eslice::track $k]
        set xa [expr {[x $a] - ($a == int($a) ? $vlong/2 : $padhw)}]
        set xb [expr {[x $b] + ($b == int($b) ? $vlong/2 : $padhw)}]
        eslice::draw::rect m1 $xa [expr {$y - $m1w/2}] $xb [expr {$y + $m1w/2}]
    }
    foreach v [track_vias] {
        lassign $v s k
        eslice::draw::via1 [x $s] [eslice::track $k] x
    }

    # --- D line: the bit line, Metal2, edge to edge ---------------------------------
    set xd [x 1]
    eslice::draw::rect m2 [expr {$xd - $m2w/2}] 0 [expr {$xd + $m2w/2}] $H

    # --- Metal3 links closing the ring ------------------------------------------
    set m2h [expr {ceil($::eslice::draw::m2_min_area / $m2w / 0.005) * 0.005}]
    set m1l [expr {ceil($::eslice::draw::m1_min_area / ($va + 2*$::eslice::draw::via_side) / 0.005) * 0.005}]
    foreach l [links] {
        lassign $l net from to k
        set y [eslice::track $k]
        eslice::draw::via2 [x $from] $y
        eslice::draw::via2 [x $to] $y
        eslice::draw::via1 [x $to] $y x
        # The landing pads at to-site stand alone on Metal1 and Metal2:
        # least-area pads (M1.d, M2.d), Metal1 stretched away from the strap.
        eslice::draw::rect m1 [expr {[x $to] - $vlong/2}] [expr {$y - ($va/2 + $::eslice::draw::via_side)}] \
            [expr {[x $to] - $vlong/2 + $m1l}] [expr {$y + ($va/2 + $::eslice::draw::via_side)}]
        eslice::draw::crect m2 [x $to] $y $m2w $m2h
        eslice::draw::rect m3 [expr {min([x $from], [x $to]) - $vlong/2}] [expr {$y - $m3w/2}] \
            [expr {max([x $from], [x $to]) + $vlong/2}] [expr {$y + $m3w/2}]
    }

    # --- flatten, labels, ports -------------------------------------------------
    select top cell
    flatten -nolabels $name
    load $name -silent
    set devcells [cellname list children $work]
    cellname delete $work
    foreach c $devcells {catch {cellname delete $c}}
    foreach l $labels {
        eslice::draw::label {*}$l
    }
    # Port labels cover the pin shapes (the label rectangle is the pin in
    # GDS and LEF): D the bit line, E track T0, Q the output strap, the
    # rails within the slice.
    set xq [x 0]
    set hm [expr {$m2w / 2}]
    set hw1 [expr {$m1w / 2}]
    set pins [list \
        D   [list m2 [expr {$xd - $hm}] 0 [expr {$xd + $hm}] $H 1 signal input] \
        E   [list m1 0 [expr {$T0 - $hw1}] $W [expr {$T0 + $hw1}] 2 signal input] \
        Q   [list m2 [expr {$xq - $hm}] [expr {[dict get $dev OUT yn] - $vlong/2}] \
                 [expr {$xq + $hm}] [expr {[dict get $dev OUT yp] + $vlong/2}] 3 signal output] \
        VDD [list m1 0 [expr {$H - $rw/2}] $W [expr {$H + $rw/2}] 4 power inout] \
        VSS [list m1 0 [expr {-$rw/2}] $W [expr {$rw/2}] 5 ground inout]]
    foreach {pin spec} $pins {
        eslice::draw::port $pin {*}$spec
    }
    eslice::draw::fixbbox 0 0 $W $H
    select clear
    eslice::draw::save_cell $name $stage
    return [dict create bbox [list 0 0 $W $H] pins $pins]
}
