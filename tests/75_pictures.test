# Pictures of the cells (scripts/render_png.py through
# eslice::pictures::draw of scripts/docs.tcl), which the main job draws
# into build/<cell>/ and `make docs` into docs/.
#
#   pic-1.*  pictures of the cells built by ::etest::build_design: written,
#            a PNG of the set width, not background only (read back by
#            KLayout's PixelBuffer, apart from the script's own count)
#   pic-2.*  the committed pictures in docs/: present, small, not blank,
#            each shown by a docs page, and every picture a page shows is
#            committed
#   pic-3.*  missing or garbled inputs fail, naming the script, and leave
#            no picture: no GDS, no layer properties (to the script, and
#            to the Tcl step through a kit without them), a garbled or
#            foreign layer properties file, a garbled GDS, no top cell, a
#            cell with no shown layer (background only); the block's wiring
#            view hides the device layers
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [file join $::etest::root scripts docs.tcl]

namespace eval ::t75 {
    variable scratch [file join $::etest::root build tests pictures]
    variable script [file join $::etest::root scripts render_png.py]
    variable onebox [file join $::etest::root tests cases pictures one_box_gds.py]
    variable lyp [eslice::kitfile libs.tech klayout tech sg13g2.lyp]
    # The committed pictures and the largest size taken as small (bytes).
    variable docs {dice_latch dice_latch_abut2x2 reg1x2 block}
    variable small 100000
}

proc ::t75::dir {tag} {
    variable scratch
    set d [file join $scratch $tag]
    file delete -force $d
    file mkdir $d
    return $d
}

# Width and height of a PNG from its IHDR; an error when the file does not
# start with the PNG signature.
proc ::t75::png_size {f} {
    set fh [open $f rb]
    set head [read $fh 24]
    close $fh
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n"} {error "$f is not a PNG"}
    binary scan [string range $head 16 23] II w h
    return [list $w $h]
}

# Pixels of a PNG that are not black (the pictures' background), counted
# by KLayout's PixelBuffer: a reader apart from render_png.py's own count.
proc ::t75::drawn {f} {
    set py [file join [::t75::dir readback] drawn.py]
    eslice::spit $py {import sys
import klayout.lay as lay
pb = lay.PixelBuffer.read_png(sys.argv[1])
print(sum(1 for y in range(pb.height()) for x in range(pb.width())
          if pb.pixel(x, y) & 0xFFFFFF))
}
    set log [file join [file dirname $py] drawn.out]
    eslice::run $log [eslice::python] $py $f
    return [string trim [eslice::slurp $log]]
}

# Run render_png.py directly; returns {exit-status last-line}.
proc ::t75::script {args} {
    variable script
    set log [file join [::t75::dir script] run.log]
    set st [catch {eslice::run $log [eslice::python] $script {*}$args} err]
    set last [string trim [lindex [split [string trim [eslice::slurp $log]] \n] end]]
    return [list $st $last]
}

# A GDS of one box on LAYER/DATATYPE, top cell TOP.
proc ::t75::onebox {tag top layer datatype} {
    variable onebox
    set d [::t75::dir $tag]
    set gds [file join $d $top.gds]
    eslice::run [file join $d make.log] [eslice::python] $onebox $gds $top $layer $datatype
    return $gds
}

test pic-1.1 {the picture of the built dice_latch is written: a PNG 1000 pixels wide, not blank} -body {
    ::etest::build_design
    set d [::t75::dir built]
    set png [file join $d dice_latch.png]
    set line [eslice::pictures::draw [file join $::etest::root build dice_latch dice_latch.gds] \
                  dice_latch $png]
    lassign [::t75::png_size $png] w h
    list [regexp {^PICTURE \S+dice_latch.png 1000x[0-9]+ [0-9]+ bytes [0-9.]+% drawn$} $line] \
        $w [expr {$h > 100 && $h < $w}] [expr {[file size $png] > 0}] \
        [expr {[::t75::drawn $png] > 0.05 * $w * $h}]
} -result {1 1000 1 1 1}

test pic-1.2 {the picture of the built reg1x2 is written and not blank} -body {
    ::etest::build_design
    set png [file join $::t75::scratch built reg1x2.png]
    eslice::pictures::draw [file join $::etest::root build reg1x2 reg1x2.gds] reg1x2 $png
    lassign [::t75::png_size $png] w h
    list $w [expr {[::t75::drawn $png] > 0.05 * $w * $h}]
} -result {1000 1}

test pic-1.3 {the drawn share the script prints is the share read back from the PNG} -body {
    set png [file join $::t75::scratch built dice_latch.png]
    set line [eslice::pictures::draw [file join $::etest::root build dice_latch dice_latch.gds] \
                  dice_latch $png]
    regexp {([0-9]+)x([0-9]+) [0-9]+ bytes ([0-9.]+)% drawn} $line -> w h pct
    expr {abs(100.0 * [::t75::drawn $png] / ($w * $h) - $pct) <= 0.1}
} -result 1

test pic-2.1 {the committed pictures in docs/ are PNGs 1000 pixels wide, small and not blank} -body {
    set r {}
    foreach n $::t75::docs {
        set f [file join $::etest::root docs $n.png]
        lassign [::t75::png_size $f] w h
        lappend r $n $w [expr {[file size $f] <= $::t75::small}] \
            [expr {[::t75::drawn $f] > 0.05 * $w * $h}]
    }
    set r
} -result {dice_latch 1000 1 1 dice_latch_abut2x2 1000 1 1 reg1x2 1000 1 1 block 1000 1 1}

test pic-2.2 {each committed picture is shown by a docs page; each picture a page shows is committed} -body {
    set shown {}
    foreach md [lsort [glob -directory [file join $::etest::root docs] *.md]] {
        foreach {- png} [regexp -all -inline {!\[[^\]]*\]\(([^)]+\.png)\)} [eslice::slurp $md]] {
            lappend shown [file rootname $png]
            if {![file isfile [file join $::etest::root docs $png]]} {error "[file tail $md] shows $png, not in docs/"}
        }
    }
    set committed [lmap f [glob -directory [file join $::etest::root docs] *.png] {file rootname [file tail $f]}]
    list [lsort -unique $shown] [lsort $committed]
} -result {{block dice_latch dice_latch_abut2x2 reg1x2} {block dice_latch dice_latch_abut2x2 reg1x2}}

test pic-2.3 {the committed pictures are the ones the main job draws, in their views} -body {
    lsort -index 0 [lmap p [eslice::pictures::all] {list [lindex $p 0] [lindex $p 4]}]
} -result {{block wiring} {dice_latch cell} {dice_latch_abut2x2 cell} {reg1x2 cell}}

test pic-3.1 {a missing GDS fails, naming the script, and leaves no picture of an earlier run} -body {
    set d [::t75::dir nogds]
    set png [file join $d x.png]
    eslice::spit $png "an earlier picture"
    set st [catch {eslice::pictures::draw [file join $d nothere.gds] dice_latch $png} err]
    list $st [string match "render_png.py: no picture of dice_latch: render_png: no GDS *nothere.gds" $err] \
        [file exists $png]
} -result {1 1 0}

test pic-3.2 {a missing layer properties file fails in the script} -body {
    set gds [::t75::onebox lyp1 shown 8 0]
    set png [file join [file dirname $gds] x.png]
    lassign [::t75::script $gds shown [file join [file dirname $gds] nothere.lyp] $png] st last
    list $st [string match "render_png: no layer properties file *nothere.lyp" $last] [file exists $png]
} -result {1 1 0}

test pic-3.3 {a kit without layer properties fails the Tcl step, naming the script} -setup {
    set saved $::env(PDK_ROOT)
    set fake [::t75::dir fakekit]
    file mkdir [file join $fake ihp-sg13g2 libs.tech magic]
} -body {
    set ::env(PDK_ROOT) $fake
    set gds [::t75::onebox lyp2 shown 8 0]
    set st [catch {eslice::pictures::draw $gds shown [file join [file dirname $gds] x.png]} err]
    list $st [string match "render_png.py: no picture of shown: no layer properties (eslice: kit file missing: *sg13g2.lyp)" $err]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 1}

test pic-3.4 {a garbled layer properties file fails} -body {
    set gds [::t75::onebox lyp3 shown 8 0]
    set bad [file join [file dirname $gds] bad.lyp]
    eslice::spit $bad "not a layer properties file\n"
    lassign [::t75::script $gds shown $bad [file join [file dirname $gds] x.png]] st last
    list $st [string match "render_png: cannot read the layer properties *bad.lyp: *" $last]
} -result {1 1}

test pic-3.5 {a layer properties file that does not name the kit's layers fails} -body {
    set gds [::t75::onebox lyp4 shown 8 0]
    set other [file join [file dirname $gds] other.lyp]
    eslice::spit $other "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n <properties>\n  <name>M1</name>\n  <source>8/0@1</source>\n </properties>\n</layer-properties>\n"
    lassign [::t75::script $gds shown $other [file join [file dirname $gds] x.png]] st last
    list $st [string match "render_png: the layer properties do not name 33 of the layers to show *" $last]
} -result {1 1}

test pic-3.6 {a cell with no shown layer gives a picture of background only: it fails} -body {
    set gds [::t75::onebox hidden hidden 40 0]
    set png [file join [file dirname $gds] x.png]
    set st [catch {eslice::pictures::draw $gds hidden $png} err]
    list $st [string match "render_png.py: no picture of hidden: render_png: the picture of hidden is empty: every pixel is background*" $err] \
        [file exists $png]
} -result {1 1 0}

test pic-3.7 {the same cell with its box on Metal1 draws (the case above fails on its layer alone)} -body {
    set gds [::t75::onebox shown shown 8 0]
    set png [file join [file dirname $gds] x.png]
    eslice::pictures::draw $gds shown $png
    expr {[::t75::drawn $png] > 0}
} -result 1

test pic-3.8 {a garbled GDS and a missing top cell fail} -body {
    set d [::t75::dir garbled]
    set bad [file join $d bad.gds]
    eslice::spit $bad "not a GDS\n"
    lassign [::t75::script $bad x $::t75::lyp [file join $d x.png]] st1 last1
    set gds [::t75::onebox notop shown 8 0]
    lassign [::t75::script $gds nocell $::t75::lyp [file join $d y.png]] st2 last2
    list $st1 [string match "render_png: cannot read *bad.gds: *" $last1] \
        $st2 [string match "render_png: no cell nocell in *shown.gds" $last2]
} -result {1 1 1 1}

test pic-3.9 {a width outside 100 to 4000 pixels and a name not ending in .png are refused} -body {
    set gds [::t75::onebox width shown 8 0]
    set d [file dirname $gds]
    set r {}
    foreach {w name} {99 x.png 4001 x.png 1000 x.gif} {
        lassign [::t75::script $gds shown $::t75::lyp [file join $d $name] $w] st last
        lappend r $st [regexp {^render_png: (WIDTH [0-9]+ is outside 100 to 4000 pixels|the picture's name .* does not end in .png)$} $last]
    }
    set r
} -result {1 1 1 1 1 1}

test pic-3.10 {the wiring view hides the devices: a cell of Activ alone draws in the cell view and is empty in the wiring view} -body {
    set gds [::t75::onebox activ activ 1 0]
    set d [file dirname $gds]
    eslice::pictures::draw $gds activ [file join $d cell.png] "" cell
    set st [catch {eslice::pictures::draw $gds activ [file join $d wiring.png] "" wiring} err]
    list [expr {[::t75::drawn [file join $d cell.png]] > 0}] $st \
        [string match "render_png.py: no picture of activ: render_png: the picture of activ is empty*" $err]
} -result {1 1 1}

test pic-3.11 {a view other than cell or wiring is an error} -body {
    set gds [::t75::onebox view shown 8 0]
    list [catch {eslice::pictures::draw $gds shown [file join [file dirname $gds] x.png] "" devices} err] $err
} -result {1 {render_png.py: no picture of shown: unknown view 'devices' (cell or wiring)}}

cleanupTests
