# LEF view (eslice specification, section 6): a cell abstract for a slice,
# a block abstract for the tile, written by Magic's `lef write` from the
# built cell build/<cell>/<cell>.mag into $stage/<cell>.lef.
#
#   slice (leaf): CLASS CORE, SYMMETRY X Y (slices are placed mirrored in x
#                 and in y, as in the abutment array of check 7.1), written
#                 with `lef write -pinonly`: each pin is its port rectangle
#                 (the label's shape on its routing layer), and every other
#                 shape, the rest of the pin nets included, is written
#                 exactly as OBS.  Without -pinonly Magic writes the whole
#                 net of a port as pin geometry, its GatPoly gate shapes
#                 included.  -hide is not used for a slice: the abstract
#                 keeps the real metal of the slice.
#   tile:         CLASS BLOCK, written with `lef write -hide`: each pin is
#                 its port rectangle, and each layer the tile uses is
#                 obstructed over the extent of its shapes except around the
#                 pins (the usual hard-macro abstract: a router does not
#                 route through the macro on those layers).
# Pins: VDD is USE POWER and VSS USE GROUND; every other pin USE SIGNAL.
# DIRECTION comes from the layout's port class when the layout sets one;
# otherwise from the pin name (the pin lists of the eslice specification,
# sections 4 and 5): VDD, VSS inout; D*, E, CLK, RESET_B, WEN*, REN*, A
# input; Q*, Y output.  A port of another name without a class is an error.
# No SITE is written: slices are placed by eslice::tile, not on kit rows.
#
# Magic's LEF has no date or path in it, so the same layout gives the same
# file; check 7.7 compares it with the committed views/lef/<cell>.lef.
# The LEF properties and port settings are set on the loaded cell only for
# the write and restored afterwards, so the cell in memory is unchanged.

namespace eval eslice::views {}
namespace eval eslice::lef {}

# Direction of a pin from its name, for a port whose class the layout left
# at "default".
proc eslice::lef::direction {name} {
    set base [regsub {\[[0-9]+\]$} $name ""]
    switch -glob -- $base {
        VDD - VSS                  {return inout}
        D - E - CLK - RESET_B - WEN - REN - A {return input}
        Q - Y                      {return output}
    }
    error "lef: no direction for pin '$name' (set its port class in the layout)"
}

proc eslice::views::lef {cell desc stage} {
    set src [file join [eslice::builddir $cell] $cell.mag]
    if {![file exists $src]} {error "lef: no layout $src"}
    set kind [dict get $desc kind]
    switch -- $kind {
        leaf    {set class CORE; set hide 0}
        tile    {set class BLOCK; set hide 1}
        default {error "lef: no LEF abstract for a $kind"}
    }
    set out [file join $stage $cell.lef]
    file delete -force $out
    # The layout as built (a cell drawn in this session is reloaded from
    # build/<cell>/<cell>.mag).
    eslice::load_built $cell
    # Remember what is changed, to restore it after the write.
    set saved {}
    foreach p {LEFclass LEFsymmetry LEFsite} {
        dict set saved $p [::magic::property $p]
    }
    set ports {}
    set i [::magic::port first]
    while {$i ne "" && $i >= 0} {
        lappend ports [list $i [::magic::port $i name] [::magic::port $i class] [::magic::port $i use]]
        set i [::magic::port $i next]
    }
    if {[llength $ports] == 0} {error "lef: cell $cell has no ports"}
    set code [catch {
        ::magic::property LEFclass $class
        if {$kind eq "leaf"} {::magic::property LEFsymmetry "X Y"}
        foreach p $ports {
            lassign $p i name pclass puse
            switch -- $name {
                VDD     {::magic::port $i use power}
                VSS     {::magic::port $i use ground}
                default {::magic::port $i use signal}
            }
            if {$pclass eq "default"} {
                ::magic::port $i class [eslice::lef::direction $name]
            }
        }
        if {$hide} {
            ::magic::lef write $out -hide
        } else {
            ::magic::lef write $out -pinonly
        }
    } msg opts]
    # Restore the cell as it was loaded.
    foreach p $ports {
        lassign $p i name pclass puse
        ::magic::port $i class $pclass
        ::magic::port $i use $puse
    }
    dict for {p v} $saved {
        if {$v eq ""} {::magic::property $p {}} else {::magic::property $p $v}
    }
    if {$code} {error "lef: Magic lef write of $cell failed: $msg"}
    if {![file exists $out] || [file size $out] == 0} {
        error "lef: Magic wrote no $out"
    }
    set text [eslice::slurp $out]
    foreach need [list "MACRO $cell" "CLASS $class" "END $cell"] {
        if {[string first $need $text] < 0} {
            error "lef: $out lacks '$need'"
        }
    }
    return [list $cell.lef]
}

eslice::register_view {leaf tile} lef eslice::views::lef
