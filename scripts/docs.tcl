# What docs/ shows of the design, made by the project's own scripts:
#
# - Pictures (not a check): each slice, its abutment array, the tile and
#   the block, drawn by scripts/render_png.py (KLayout's Python module,
#   with the kit's layer properties where they lie:
#   $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp).  The main job
#   (scripts/main.tcl) draws them into build/<cell>/; `make docs`
#   (scripts/make_docs.tcl) draws the same pictures into docs/.
# - The datasheet section of docs/dice_latch.md: the text that
#   scripts/datasheet.py prints from the committed Liberty (views/lib) and
#   the kit's, between two marker lines; `make docs` rewrites it, and
#   tests/70_datasheet.test fails while it differs from what the script
#   prints.
#
#   eslice::pictures::all                    {name gds top folder view} of each
#   eslice::pictures::draw GDS TOP PNG ?LOG? ?VIEW?
#                                            one picture; returns the script's
#                                            PICTURE line; an error names the
#                                            script and quotes its message
#   eslice::docs::datasheet                  the section as the script prints it
#   eslice::docs::section TEXT               the section between the markers of TEXT
#   eslice::docs::splice TEXT SECTION        TEXT with its section replaced
#   eslice::docs::make                       `make docs`: both of the above
namespace eval eslice::pictures {
    # Width of every picture in pixels: at 1000 the devices, rails and
    # pins of dice_latch stand apart, and each committed picture stays
    # under the 100 kB that tests/75_pictures.test pic-2.1 allows.
    variable width 1000
}
namespace eval eslice::docs {
    variable begin "<!-- begin datasheet: written by `make docs` (scripts/datasheet.py); change the script, not this text -->"
    variable end "<!-- end datasheet -->"
}

# The pictures of the main job's design, as {name gds top folder view}:
# name (the PNG's name without .png), the GDS and the folder of the PNG
# (relative to build/), the GDS's top cell, and the view: "cell" (devices,
# rails, pins) or "wiring" (render_png.py --wiring: the block's metals,
# vias and pins as outlines).  The abutment array is the one check 7.1
# builds (checks/drc.tcl); its picture goes beside the slice's.
proc eslice::pictures::all {} {
    return [list \
        [list dice_latch         dice_latch/dice_latch.gds                   dice_latch         dice_latch cell] \
        [list dice_latch_abut2x2 dice_latch/check/drc/dice_latch_abut2x2.gds dice_latch_abut2x2 dice_latch cell] \
        [list reg1x2             reg1x2/reg1x2.gds                           reg1x2             reg1x2     cell] \
        [list block              block/block.gds                             $eslice::block::top block  wiring]]
}

# Draw TOP of GDS into PNG in VIEW (cell or wiring).  The run's output
# goes to LOG (default: beside PNG, <name>.picture.log); a failed run (a missing GDS or layer
# properties file, an empty picture) is an error that names
# render_png.py and quotes its message.
proc eslice::pictures::draw {gds top png {log ""} {view cell}} {
    variable width
    set script [file join $eslice::root scripts render_png.py]
    if {[catch {eslice::kitfile libs.tech klayout tech sg13g2.lyp} lyp]} {
        error "render_png.py: no picture of $top: no layer properties ($lyp)"
    }
    if {$log eq ""} {set log [file rootname $png].picture.log}
    # A picture of an earlier run is never left to pass for this run's.
    file delete -force $png
    switch -- $view {
        cell    {set opt {}}
        wiring  {set opt --wiring}
        default {error "render_png.py: no picture of $top: unknown view '$view' (cell or wiring)"}
    }
    if {[catch {eslice::run $log [eslice::python] $script {*}$opt $gds $top $lyp $png $width} err]} {
        set why ""
        if {[file readable $log]} {
            set why [string trim [lindex [split [string trim [eslice::slurp $log]] \n] end]]
        }
        error "render_png.py: no picture of $top: [expr {$why ne {} ? $why : $err}]"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "render_png.py: no picture $png"
    }
    if {![regexp -line {^PICTURE .*$} [eslice::slurp $log] line]} {
        error "render_png.py: no PICTURE line in $log"
    }
    return $line
}

# The datasheet section as scripts/datasheet.py prints it from the
# committed Liberty (views/lib, named relative to the repository) and the
# kit's.  A failed run is an error naming the script.
proc eslice::docs::datasheet {} {
    set log [file join $eslice::root build docs datasheet.log]
    set kit [eslice::kitfile libs.ref sg13g2_stdcell lib]
    if {[catch {eslice::run $log -dir $eslice::root python3 \
                    [file join scripts datasheet.py] --libdir views/lib $kit} err]} {
        set why $err
        if {[file readable $log]} {set why [string trim [eslice::slurp $log]]}
        error "datasheet.py: $why"
    }
    return [string trimright [eslice::slurp $log] \n]
}

# The lines of TEXT between its one begin and one end marker line.
proc eslice::docs::section {text} {
    variable begin
    variable end
    lassign [eslice::docs::markers $text] b e
    return [join [lrange [split $text \n] [expr {$b + 1}] [expr {$e - 1}]] \n]
}

# TEXT with the lines between its markers replaced by SECTION.
proc eslice::docs::splice {text section} {
    lassign [eslice::docs::markers $text] b e
    set lines [split $text \n]
    return [join [concat [lrange $lines 0 $b] [split $section \n] [lrange $lines $e end]] \n]
}

# Line numbers of the begin and end markers; each must stand once, in
# this order.
proc eslice::docs::markers {text} {
    variable begin
    variable end
    set lines [split $text \n]
    set b [lsearch -all -exact $lines $begin]
    set e [lsearch -all -exact $lines $end]
    if {[llength $b] != 1 || [llength $e] != 1 || $e <= $b} {
        error "docs: the datasheet markers stand [llength $b] and [llength $e] times (each must stand once, begin before end)"
    }
    return [list [lindex $b 0] [lindex $e 0]]
}

# `make docs`: the datasheet section of docs/dice_latch.md from the
# committed Liberty, and the pictures of the build (`make` first) into
# docs/.  Every part is tried; an error lists the parts that failed.
proc eslice::docs::make {} {
    set failed {}
    set doc [file join $eslice::root docs dice_latch.md]
    if {[catch {
        set text [eslice::slurp $doc]
        set new [eslice::docs::splice $text [eslice::docs::datasheet]]
        if {$new ne $text} {eslice::spit $doc $new}
        puts "docs: datasheet section of docs/dice_latch.md [expr {$new ne $text ? {rewritten} : {unchanged}}]"
    } err]} {
        puts "docs: FAILED: $err"
        lappend failed datasheet
    }
    set logs [file join $eslice::root build docs]
    foreach pic [eslice::pictures::all] {
        lassign $pic name gds top folder view
        if {[catch {
            puts [eslice::pictures::draw [file join $eslice::root build $gds] $top \
                      [file join $eslice::root docs $name.png] [file join $logs $name.picture.log] $view]
        } err]} {
            puts "docs: FAILED: $err (run `make` first: the pictures are drawn from its build)"
            lappend failed "picture $name"
        }
    }
    if {[llength $failed]} {error "docs: [llength $failed] part(s) failed: [join $failed {; }]"}
}
