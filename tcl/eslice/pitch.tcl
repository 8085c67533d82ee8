# The one file of shared slice numbers (eslice specification, section 3).
# Every number is in microns and carries the rule or source it comes from.
# Rule names are those of the SG13G2 Process Layout Rules and the kit's
# KLayout DRC deck; "kit LEF" is sg13g2_tech.lef / sg13g2_stdcell.lef of
# the kit.  No other file of eslice holds a literal for these.
#
# Geometry of a slice, bottom to top (y) and left to right (x):
#   VSS rail (Metal1) centred on y = 0, substrate tie (Activ under pSD)
#   beneath it; NMOS row; the channel with the Metal1 signal tracks T0..T5;
#   PMOS row inside the NWell; VDD rail centred on y = height with the NWell
#   tie (Activ in NWell) beneath it.  Devices stand on a grid of sites (one
#   S/D contact per site); a gate lies between two sites, or the Activ is
#   broken there.

namespace eval eslice::pitch {
    variable p [dict create]

    # --- the slice frame ----------------------------------------------------
    # Bit pitch: 33 Metal2 pitches of the kit LEF (Metal2 PITCH 0.48), the
    # least that holds the dice_latch site row (30 sites, see dice_latch.tcl)
    # with the left/right pSD margin below.
    dict set p bit_pitch        15.84
    # Slice height: 11 Metal1/Metal3 pitches of the kit LEF (PITCH 0.42):
    # rails, both device rows and six channel tracks (see track_* below).
    dict set p slice_height     4.62
    # Routing pitches of the kit LEF, for pins on the router's grid.
    dict set p m1_pitch         0.42
    dict set p m2_pitch         0.48

    # --- rails and ties -----------------------------------------------------
    # Rails on Metal1, centred on the slice's bottom (VSS) and top (VDD)
    # edges, width as the kit cells' rails (kit LEF: VDD RECT 3.56..4.00 on a
    # 3.78 row, 0.44 wide).  Half of each rail lies in the slice, so mirrored
    # slices share a rail.
    dict set p rail_layer       metal1
    dict set p rail_width       0.44
    # Tie Activ under each rail: Cont.a 0.16 plus Cnt.c 0.07 on both sides.
    dict set p tie_height       0.30
    # Tie Activ ends this far inside the left and right slice edges, so the
    # NWell, which runs to the edge, encloses the NWell tie by NW.e 0.24 on
    # a lone slice; 0.30 with margin.  Abutted ties stay 0.60 apart (Act.b).
    dict set p tie_edge_inset   0.30
    # Tie contact pitch along the rail (Cnt.b 0.18 + Cnt.a 0.16 = 0.34; the
    # site pitch 0.51 is used so ties line up with the device sites).
    dict set p tie_pitch        0.51

    # --- device rows --------------------------------------------------------
    # NMOS Activ lower edge.  The substrate tie's pSD reaches 0.03 above its
    # Activ (pSD.c1 0.03) = 0.18; pSD.j (pSD space to NFET gate) 0.30 gives
    # 0.48; 0.02 margin.
    dict set p nrow_bottom      0.50
    # PMOS Activ upper edge: slice height less the tie half-height 0.15, less
    # pSD.d1 0.03 (pSD space to N+Activ in NWell), less pSD.i 0.30 (pSD
    # enclosure of PFET gate) = height - 0.48; 0.02 margin.
    dict set p prow_top_margin  0.50
    # S/D contact-to-contact site pitch: GatPoly length 0.13 plus twice the
    # gate-to-contact-centre distance 0.19 of the kit's Magic device
    # generator (Cnt.f 0.11 + Cnt.a/2 0.08).  Two Activ islands on adjacent
    # sites keep Act.b 0.21 (0.51 - 2 x 0.15).
    dict set p site_pitch       0.51
    # Activ extends 0.15 beyond the outer contact centres (Cnt.a/2 + Cnt.c).
    dict set p sd_extension     0.15

    # --- the NWell and pSD edges ----------------------------------------------
    # NWell lower edge: lowest PMOS Activ (the output inverter's, 0.90 wide:
    # 4.12 - 0.90 = 3.22) less NW.c 0.31 (NWell enclosure of P+Activ).
    dict set p nwell_bottom     2.91
    # NWell upper edge above the VDD rail centre: tie Activ half-height 0.15
    # plus NW.e 0.24 (NWell enclosure of the NWell tie), rounded up.
    dict set p nwell_top_ext    0.40
    # The NWell runs to the left and right slice edges, so abutted slices
    # share one NWell (one net: NW.b1 1.80 between NWells of different nets
    # does not arise inside a row of slices).
    # pSD edge margin: pSD reaches 0.18 beyond P+Activ (pSD.c) in Magic's
    # output; P+Activ keeps 0.335 from the left and right slice edges so
    # that the pSD of two abutted slices is either 0.31 apart (pSD.b) or
    # merged: 0.18 + 0.31/2 = 0.335.
    dict set p psd_edge_margin  0.335

    # --- channel tracks (Metal1) ----------------------------------------------
    # Six horizontal Metal1 tracks T0..T5 between the rows, 0.40 apart: a
    # Via1 landing (0.21 across: V1.a 0.19 + 2 x V1.c 0.01) half-width 0.105
    # + M1.b 0.18 + a 0.16 track's half-width 0.08 = 0.365.
    dict set p track_pitch      0.40
    dict set p track0           1.24
    dict set p track_count      6
    # Least distance from a row's Activ edge to the centre of a gate contact
    # pad on a track: Cnt.e 0.14 + Cnt.a/2 0.08 = 0.22, and from a row's
    # contact Metal1 (0.02 inside the Activ) M1.b 0.18 + 0.105 = 0.265.
    dict set p track_row_clear  0.265
    # Metal1 track width: M1.a 0.16.
    dict set p m1_width         0.16
    # Metal2 strap width: M2.a 0.20.
    dict set p m2_width         0.20
    # Metal3 width: M3.a 0.20.
    dict set p m3_width         0.20

    # --- guard ring ---------------------------------------------------------
    # Guard-ring width for the end slice (eslice specification, section 4;
    # the end slice is not built yet): Cnt.a 0.16 + 2 x Cnt.c 0.07.
    dict set p guard_ring_width 0.30
}

# The value of one pitch number; an unknown name is an error.
proc eslice::pitch {name} {
    variable pitch::p
    if {![dict exists $pitch::p $name]} {
        error "eslice::pitch: no pitch number '$name'"
    }
    return [dict get $pitch::p $name]
}

# The y of channel track K (0 .. track_count-1).
proc eslice::track {k} {
    if {$k < 0 || $k >= [eslice::pitch track_count]} {
        error "eslice::track: no track $k"
    }
    return [expr {[eslice::pitch track0] + $k * [eslice::pitch track_pitch]}]
}
