# Magic extraction of a built cell, written as two netlists under ext/:
#   ext/CELL.spice      a flat .subckt CELL with parasitic capacitance
#                       (cthresh 0), for simulation; every MOS instance
#                       carries pre_layout=0 (eslice specification, section
#                       7: the extraction supplies the parasitics that the
#                       models would otherwise estimate)
#   ext/CELL_lvs.spice  ext2spice lvs (hierarchical, no parasitics), for
#                       netgen
namespace eval eslice::views {}

proc eslice::views::ext {cell desc stage} {
    set src [file join [eslice::builddir $cell] $cell.mag]
    if {![file exists $src]} {error "ext: no layout $src"}
    set out [file join $stage ext]
    set work [file join $out work]
    file mkdir $work
    set here [pwd]
    cd $work
    set code [catch {
        eslice::load_built $cell
        extract path $work
        extract all
        ext2spice lvs
        ext2spice -p $work -o [file join $out ${cell}_lvs.spice]
        ext2spice init
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice -p $work -o [file join $out ${cell}_raw.spice]
    } msg]
    cd $here
    if {$code} {error "ext: Magic extraction of $cell failed: $msg"}
    foreach f [list ${cell}_lvs.spice ${cell}_raw.spice] {
        if {![file exists [file join $out $f]]} {error "ext: Magic wrote no $f"}
    }
    # pre_layout=0 on every kit MOS instance of the simulation netlist.
    set n 0
    set lines {}
    foreach l [eslice::views::ext_caps_in_order [split [eslice::slurp [file join $out ${cell}_raw.spice]] \n]] {
        if {[regexp {^X\S+\s.*\ssg13_(lv|hv)_(n|p)mos\s} $l]} {
            append l " pre_layout=0"
            incr n
        }
        lappend lines $l
    }
    if {$n == 0} {error "ext: no MOS device found in the extraction of $cell"}
    if {![regexp -line "^\\.subckt $cell " [join $lines \n]]} {
        error "ext: the extraction of $cell has no .subckt $cell line"
    }
    eslice::spit [file join $out ${cell}.spice] [join $lines \n]
    file delete [file join $out ${cell}_raw.spice]
    file delete -force $work
    return [list ext/${cell}.spice ext/${cell}_lvs.spice]
}

# Magic writes the parasitic capacitors in an order, and with their two
# nodes in an order, that change from run to run (measured here: two
# extractions of one layout in one session, the same 135 capacitors in
# another order).  Each capacitor line is written with its two nodes in
# ASCII order (a "$ **FLOATING" note kept after the value), the lines
# sorted by nodes and value and numbered C0, C1 ... in that order, in the
# place of the first one: two builds of one design give one netlist.
proc eslice::views::ext_caps_in_order {lines} {
    set caps {}
    set out {}
    set at -1
    set prev ""
    foreach l $lines {
        if {[string match +* $l] && [string match C* $prev]} {
            error "ext: a capacitor line continues on the next line: $prev"
        }
        set prev $l
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)(\s+\$.*)?$} $l -> a b v note]} {
            if {[string compare $a $b] > 0} {lassign [list $b $a] a b}
            lappend caps [list $a $b $v[string trimright $note]]
            if {$at < 0} {set at [llength $out]}
            continue
        }
        if {[string match C* $l]} {error "ext: unread capacitor line: $l"}
        lappend out $l
    }
    if {$at < 0} {return $out}
    set i 0
    set sorted {}
    foreach c [lsort -ascii -index 0 [lsort -ascii -index 1 [lsort -ascii -index 2 $caps]]] {
        lappend sorted "C$i [join $c { }]"
        incr i
    }
    return [linsert $out $at {*}$sorted]
}

eslice::register_view {leaf tile} ext eslice::views::ext
