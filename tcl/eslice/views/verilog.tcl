# Verilog view: a behavioural model of the cell (`timescale 1ns/1ps) with a
# specify block whose delays are read from the typ Liberty file written by
# the liberty view (eslice specification, section 6), by
# char/verilog_model.py.  Which values: the typ corner, single values, at
# input slew 0.0186 ns (a point of both the delay and the constraint
# index) and load 0.039 pF; setup, hold and width at slew 0.0186 ns; the
# file's
# "// eslice-specify:" line names the library and the point, and check
# 7.8 (specify) compares every delay with the Liberty.  A cell with buses
# is written as one module per bit under a wrapper, since Icarus Verilog
# takes no bit selects in specify paths.  The model simulates in Icarus
# Verilog (iverilog -g2012, -gspecify for the path delays; Icarus does
# not evaluate timing checks).
namespace eval eslice::views {}

proc eslice::views::verilog {cell desc stage} {
    set root $eslice::root
    set cdesc [file join $root char cells $cell.json]
    if {![file exists $cdesc]} {
        error "verilog: no characterization description $cdesc for $cell"
    }
    # The Liberty file of this same run (staging), or else the published one.
    set lib [file join $stage ${cell}_typ_1p20V_25C.lib]
    if {![file exists $lib]} {
        set lib [eslice::fresh $cell liberty ${cell}_typ_1p20V_25C.lib]
    }
    if {![file exists $lib]} {
        error "verilog: no typ Liberty file for $cell (run the liberty view first)"
    }
    set out [file join $stage $cell.v]
    set py [eslice::tool python3]
    eslice::run [file join [eslice::builddir $cell verilog] model.log] \
        $py [file join $root char verilog_model.py] --desc $cdesc --lib $lib --out $out
    if {![file exists $out]} {error "verilog: the model writer wrote no $cell.v"}
    # The model must elaborate in Icarus Verilog with its specify block.
    set work [eslice::builddir $cell verilog]
    eslice::run [file join $work iverilog.log] [eslice::tool iverilog] -g2012 -gspecify \
        -o [file join $work $cell.vvp] $out
    set text [eslice::slurp [file join $work iverilog.log]]
    foreach l [split $text \n] {
        if {[string trim $l] eq ""} continue
        if {[string match "*warning: Timing checks are not supported.*" $l]} continue
        error "verilog: iverilog on $cell.v: $l"
    }
    return [list $cell.v]
}

eslice::register_view {leaf tile} verilog eslice::views::verilog
