# Liberty view: the project's characterizer (char/eslice_char.py, Python 3
# standard library, ngspice in batch) run on the Magic-extracted netlist
# with parasitic capacitance, at the corners of the eslice specification,
# section 9.  Writes into the staging folder:
#   <cell>_typ_1p20V_25C.lib   <cell>_slow_1p08V_125C.lib
# and, from a proving run (eslice::views -proofs run, the default), the
# proof record of each corner, <cell>_<tag>_proofs.json; a run with
# -proofs recorded reads the committed records (views/proofs) instead.
# The cell is described to the characterizer by char/cells/<cell>.json
# (pins, buses, arcs).  Any ngspice error, missing measurement or
# non-finite number makes the characterizer exit non-zero, which is an
# error here; the files are also checked to exist and to hold no nan/inf.
namespace eval eslice::views {
    # How the Liberty view proves its figures finished (set by
    # eslice::views -proofs): run or recorded.
    variable proofs run
}

# The corners' file tags, as the kit names its Liberty files.
proc eslice::views::liberty_tags {} {
    return {typ_1p20V_25C slow_1p08V_125C}
}

proc eslice::views::liberty {cell desc stage} {
    set root $eslice::root
    set cdesc [file join $root char cells $cell.json]
    if {![file exists $cdesc]} {
        error "liberty: no characterization description $cdesc for $cell"
    }
    # The netlist extracted by the ext view of this same run (in the
    # staging folder), or else the published one.
    set netlist [file join $stage ext $cell.spice]
    if {![file exists $netlist]} {
        set netlist [eslice::fresh $cell ext ext/$cell.spice]
    }
    if {![file exists $netlist]} {
        error "liberty: no extracted netlist for $cell (run the ext view first)"
    }
    set work [eslice::builddir $cell liberty]
    set args [list --desc $cdesc --netlist $netlist --outdir $stage --workdir $work \
                  --source "build/$cell/ext/$cell.spice (Magic extraction with parasitic\
                            capacitance, every MOS with pre_layout=0)"]
    if {[dict exists $desc bbox]} {
        lassign [dict get $desc bbox] x0 y0 x1 y1
        lappend args --area [format %.4f [expr {($x1 - $x0) * ($y1 - $y0)}]]
    }
    variable proofs
    if {$proofs eq "recorded"} {
        lappend args --proof-record [file join $root views proofs]
    }
    set py [eslice::tool python3]
    eslice::run [file join $work char.log] $py [file join $root char eslice_char.py] {*}$args
    set written {}
    foreach tag [eslice::views::liberty_tags] {
        set f ${cell}_$tag.lib
        set p [file join $stage $f]
        if {![file exists $p]} {error "liberty: the characterizer wrote no $f"}
        if {[regexp -nocase {\m(nan|inf|infinity)\M} [eslice::slurp $p] bad]} {
            error "liberty: $f holds a non-finite number ($bad)"
        }
        lappend written $f
        if {$proofs eq "run"} {
            set r ${cell}_${tag}_proofs.json
            if {![file exists [file join $stage $r]]} {error "liberty: the characterizer wrote no $r"}
            lappend written $r
        }
    }
    return $written
}

eslice::register_view {leaf tile} liberty eslice::views::liberty
