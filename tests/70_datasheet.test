# The datasheet (scripts/datasheet.py): dice_latch beside the kit's
# sg13g2_dlhq_1 and sg13g2_dfrbp_1.  Every figure it prints is compared
# with the same figure read by another reader: the Tcl Liberty reader of
# check 7.6 for tables, plain pattern reads of the Liberty text for scalar
# attributes, and the pitch file for the area.  A swapped rise and fall, a
# wrong corner, cell or pin, or a wrong index point fails.
#
#   ds-1.*, ds-2.*  the figures of the main job's datasheet (the build)
#   ds-3.*  the section of docs/dice_latch.md that `make docs` writes
#           (scripts/docs.tcl): equal to what the script prints from the
#           committed Liberty, its markers read fail closed, its run line
#           names the command and the corners, a Liberty of the wrong
#           corner is refused
#   ds-4.*  the ratios of the paragraph under the table: spans and the
#           arc named as the longest, on unequal inputs in both orders
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [file join $::etest::root scripts docs.tcl]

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

test ds-3.1 {the datasheet section of docs/dice_latch.md is what `make docs` writes from the committed Liberty} -body {
    set doc [eslice::slurp [file join $::etest::root docs dice_latch.md]]
    expr {[eslice::docs::section $doc] eq [eslice::docs::datasheet]}
} -result 1

test ds-3.2 {the section's run line names the command, the committed Liberty and both corners} -body {
    set ds [eslice::docs::datasheet]
    list [string match "Run: `make docs`, which runs `python3 scripts/datasheet.py --libdir*views/lib *" $ds] \
        [regexp {typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C} [string map {\n " "} $ds]] \
        [string first $::env(PDK_ROOT) $ds]
} -result {1 1 -1}

test ds-3.3 {splice rewrites only the lines between the markers} -body {
    set b $eslice::docs::begin
    set e $eslice::docs::end
    set text "head\n$b\nold 1\nold 2\n$e\ntail\n"
    set new [eslice::docs::splice $text "new 1\nnew 2\nnew 3"]
    list [expr {$new eq "head\n$b\nnew 1\nnew 2\nnew 3\n$e\ntail\n"}] [eslice::docs::section $new]
} -result {1 {new 1
new 2
new 3}}

test ds-3.4 {a missing, doubled or misplaced marker is an error} -body {
    set b $eslice::docs::begin
    set e $eslice::docs::end
    set r {}
    foreach text [list "a\n$b\nx\n" "a\nx\n$e\n" "$b\n$b\nx\n$e\n" "$e\nx\n$b\n" "a\nb\n"] {
        lappend r [catch {eslice::docs::section $text} m] $m
    }
    set r
} -result {1 {docs: the datasheet markers stand 1 and 0 times (each must stand once, begin before end)} 1 {docs: the datasheet markers stand 0 and 1 times (each must stand once, begin before end)} 1 {docs: the datasheet markers stand 2 and 1 times (each must stand once, begin before end)} 1 {docs: the datasheet markers stand 1 and 1 times (each must stand once, begin before end)} 1 {docs: the datasheet markers stand 0 and 0 times (each must stand once, begin before end)}}

test ds-3.5 {a Liberty of the wrong corner (typ under the slow name) is refused} -body {
    set d [file join $::etest::root build tests datasheet wrongcorner]
    file delete -force $d
    file mkdir $d
    file copy [file join $::etest::root views lib dice_latch_typ_1p20V_25C.lib] $d
    file copy [file join $::etest::root views lib dice_latch_typ_1p20V_25C.lib] \
        [file join $d dice_latch_slow_1p08V_125C.lib]
    list [catch {exec {*}[eslice::bounded [list python3 [file join $::etest::root scripts datasheet.py] --libdir $d $::t70::kitdir]]} m] $m
} -result {1 {datasheet: dice_latch_slow_1p08V_125C.lib: nom_voltage is 1.2, not the corner's 1.08}}

# Run a Python snippet with scripts/ on the path; returns its output.
proc ::t70::py {body} {
    set d [file join $::etest::root build tests datasheet]
    file mkdir $d
    set f [file join $d snippet.py]
    eslice::spit $f "import sys\nsys.path.insert(0, r'[file join $::etest::root scripts]')\nimport datasheet\n$body\n"
    return [exec {*}[eslice::bounded [list python3 $f]]]
}

test ds-4.1 {span: least to greatest whatever the order; below zero and across zero} -body {
    ::t70::py {for v in ([20, 58], [58, 20], [33, 20, 58], [-5, -12], [-12, -5], [-3, 7], [7, -3], [4]):
    print(datasheet.span(v, "longer", "shorter"))}
} -result {20 to 58 % longer
20 to 58 % longer
20 to 58 % longer
5 to 12 % shorter
5 to 12 % shorter
from 3 % shorter to 7 % longer
from 3 % shorter to 7 % longer
4 % longer}

test ds-4.2 {the paragraph names the arc of the greatest ratio, whichever it is} -body {
    ::t70::py {import re
def figs(bump):
    base = {"area": 2.0, "leak": 1.0, "cap_d": 1.0, "cap_en": 1.0,
            "en_q": [1.0, 1.0], "d_q": [1.0, 1.0]}
    ours = {k: (list(v) if isinstance(v, list) else v) for k, v in base.items()}
    for (k, i), f in bump.items():
        ours[k][i] = f
    kit = {k: (list(v) if isinstance(v, list) else v) for k, v in base.items()}
    return {"typ": (ours, kit, kit), "slow": (ours, kit, kit)}
for bump in ({("en_q", 1): 1.5, ("d_q", 0): 1.2}, {("en_q", 1): 1.2, ("d_q", 0): 1.5},
             {("en_q", 0): 1.3, ("d_q", 1): 1.1}, {("en_q", 0): 1.1, ("d_q", 1): 1.3}):
    s = datasheet.summary(figs(bump))
    print(re.search(r"delays are (.*?) than dlhq_1's at typ \(most on ([^)]*)\)", s).groups())}
} -result {('0 to 50 % longer', 'E to Q falling')
('0 to 50 % longer', 'D to Q rising')
('0 to 30 % longer', 'E to Q rising')
('0 to 30 % longer', 'D to Q falling')}

cleanupTests
