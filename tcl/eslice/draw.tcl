# Drawing primitives for slices, in microns, into the Magic edit cell.
# Devices come from the kit's Magic device generators
# (sg13g2::sg13_lv_nmos / sg13_lv_pmos); wiring, contacts, ties, wells and
# rails are painted here.  Contact and via sizes are read from the kit
# generator's rule set (sg13g2::ruleset) where it has them; the others
# carry their rule name.

namespace eval eslice::draw {
    # Via1 cut V1.a 0.19 inside Magic's 0.20 via area (border 0.005 in the
    # kit's cifoutput "squares-grid 5 190 220"); Metal1 V1.c 0.01 and
    # endcap V1.c1 0.05; Metal2 M2.c 0.005 and endcap M2.c1 0.05.
    variable via_area   0.20
    variable via_end    0.05
    variable via_side   0.005
    # Via2 the same (V2.a 0.19, V2.c 0.005, M3.c1 0.05).
    # Metal1 area M1.d 0.09 um2, Metal2 area M2.d 0.144 um2.
    variable m1_min_area 0.09
    variable m2_min_area 0.144
}

proc eslice::draw::rule {name} {
    return [dict get $::sg13g2::ruleset $name]
}

# Paint LAYER over the rectangle x1 y1 x2 y2 (um, any corner order).
proc eslice::draw::rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    if {$xb - $xa < 1e-6 || $yb - $ya < 1e-6} {
        error "eslice::draw::rect: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box [fmt $xa]um [fmt $ya]um [fmt $xb]um [fmt $yb]um
    paint $layer
}

# A box centred on x y, w wide and h high.
proc eslice::draw::crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] \
        [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# Round to Magic's 0.005 um grid and print without float noise.
proc eslice::draw::fmt {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# Generate one MOS device with the kit generator and place its centre at
# x y.  nf fingers share their S/D contacts; gates carry no contact of
# the generator's (the slice draws its own gate pads).  The generator's
# check procedure is run first: it clamps bad values, so a changed W or L
# is an error here rather than a silent change of the device.
proc eslice::draw::mos {type w l nf x y} {
    set gen sg13g2::sg13_lv_$type
    set params [dict create w $w l $l m 1 nf $nf guard 0 topc 0 botc 0 \
                    viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 0 \
                    gate_ring 0 full_metal 1]
    set full [dict merge [${gen}_defaults] $params]
    set checked [${gen}_check $full]
    foreach k {w l nf} {
        if {abs([dict get $checked $k] - [dict get $params $k]) > 1e-9} {
            error "eslice: the kit generator changed $type $k from [dict get $params $k] to [dict get $checked $k]"
        }
    }
    set cell [magic::gencell_makecell $gen {*}$params]
    if {$cell eq "" || [lsearch -exact [cellname list allcells] $cell] < 0} {
        error "eslice: the kit generator made no $type cell for $params"
    }
    box 0 0 0 0
    getcell $cell child 0 0 parent [fmt $x]um [fmt $y]um
    return $cell
}

# A gate contact pad centred on x y: GatPoly around a Cont (Cnt.d 0.07),
# Metal1 over it with its endcap along x (M1.c1 0.05).
proc eslice::draw::polypad {x y} {
    set c [rule contact_size]
    set ps [rule poly_surround]
    set ms [rule metal_surround]
    crect poly $x $y [expr {$c + 2*$ps}] [expr {$c + 2*$ps}]
    crect pc $x $y $c $c
    crect m1 $x $y [expr {$c + 2*$ms}] $c
}

# Via1 centred on x y.  Metal1 landing long along x (a track) or y (a
# row contact); Metal2 landing long along y (a strap).
proc eslice::draw::via1 {x y {m1dir x}} {
    variable via_area; variable via_end; variable via_side
    set long [expr {$via_area + 2*$via_end}]
    set short [expr {$via_area + 2*$via_side}]
    crect via1 $x $y $via_area $via_area
    if {$m1dir eq "x"} {
        crect m1 $x $y $long $short
    } else {
        crect m1 $x $y $short $long
    }
    crect m2 $x $y $via_area $long
}

# Via2 centred on x y: Metal2 landing long along y, Metal3 long along x.
proc eslice::draw::via2 {x y} {
    variable via_area; variable via_end
    set long [expr {$via_area + 2*$via_end}]
    crect via2 $x $y $via_area $via_area
    crect m2 $x $y $via_area $long
    crect m3 $x $y $long $via_area
}

# A net label (not a port) at the point x y on LAYER.
proc eslice::draw::label {name layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::label $name c $layer
}

# A port: a label over the rectangle x1 y1 x2 y2 on LAYER, made port
# INDEX.  USE is signal, power or ground; DIR is input, output or inout.
proc eslice::draw::port {name layer x1 y1 x2 y2 index use dir} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    magic::label $name c $layer
    select clear
    select area label
    magic::port make $index
    magic::port use $use
    magic::port class [dict get {input input output output inout bidirectional} $dir]
    select clear
}

# Set the cell's abutment box (FIXED_BBOX) to x1 y1 x2 y2 in um; Magic
# writes it as the prBoundary and LEF uses it.  Magic reads the property
# in the current display units (values given in internal units while the
# units were microns were stored 200 times too large: one internal unit is
# 0.005 um with the kit's Magic tech, the "Scale value" Magic prints when
# it writes LEF), so the units are set to microns around it.
proc eslice::draw::fixbbox {x1 y1 x2 y2} {
    set saved [units]
    units microns
    property FIXED_BBOX "[fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]"
    units {*}$saved
}

# Save the edit cell NAME as STAGE/NAME.mag and write STAGE/NAME.gds.  A
# cell made in this session is saved to the working folder, so both are
# written from the stage; a missing file afterwards is an error.  Magic
# writes the time of the save into both (the .mag timestamp lines, the
# GDS library and structure dates); they are set to one fixed time, so
# that two builds of one design give byte-identical files.
proc eslice::draw::save_cell {name stage} {
    set here [pwd]
    cd $stage
    set code [catch {save $name; gds write $name.gds} msg]
    cd $here
    if {$code} {error "eslice: Magic could not write $name: $msg"}
    foreach f [list $name.mag $name.gds] {
        if {![file exists [file join $stage $f]]} {error "eslice: Magic wrote no $f for $name"}
    }
    fix_mag_time [file join $stage $name.mag]
    fix_gds_dates [file join $stage $name.gds]
}

namespace eval eslice::draw {
    # The one time written into every layout file: 2000-01-01 00:00:00
    # UTC, as seconds (.mag) and as GDS date fields (year since 1900,
    # month, day, hour, minute, second).
    variable fixed_time 946684800
    variable gds_date {100 1 1 0 0 0}
}

# Every "timestamp N" line of a .mag file (the cell's own, and the one
# each "use" records for its child) set to the fixed time: parent and
# child stay consistent, as every saved cell carries the same time.
proc eslice::draw::fix_mag_time {file} {
    variable fixed_time
    set text [eslice::slurp $file]
    set n [regsub -all -line {^timestamp [0-9]+$} $text "timestamp $fixed_time" text]
    if {$n == 0} {error "eslice: $file has no timestamp line"}
    eslice::spit $file $text
}

# The modification and access dates of the GDS BGNLIB (record type 1) and
# every BGNSTR (type 5) record set to the fixed time.  Each of those
# records is 28 bytes: its 4-byte header and 12 two-byte fields (year
# since 1900, month, day, hour, minute, second, twice), as Magic writes
# them.
proc eslice::draw::fix_gds_dates {file} {
    variable gds_date
    set date [binary format S12 [concat $gds_date $gds_date]]
    set fh [open $file rb]
    set data [read $fh]
    close $fh
    set n [string length $data]
    set i 0
    set out {}
    set from 0
    set seen 0
    while {$i + 4 <= $n} {
        binary scan $data @${i}Sucu len type
        if {$len < 4} {error "eslice: $file: GDS record of length $len at byte $i"}
        if {$type in {1 5}} {
            if {$len != 28} {error "eslice: $file: GDS date record of length $len at byte $i"}
            append out [string range $data $from [expr {$i + 3}]] $date
            set from [expr {$i + 28}]
            incr seen
        }
        incr i $len
        # ENDLIB (type 4) ends the library; padding may follow.
        if {$type == 4} break
    }
    if {$seen == 0} {error "eslice: $file: no GDS library or structure header"}
    append out [string range $data $from end]
    set fh [open $file wb]
    puts -nonewline $fh $out
    close $fh
}
