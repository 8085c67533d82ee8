# The characterizer (char/, docs/characterization.md; eslice
# specification, section 9):
#   char-1  every least and greatest value it writes to Liberty, on unequal
#           inputs in both orders
#   char-2  it fails closed: no Liberty after a bad netlist, an ngspice
#           error, a state the cell does not hold, a bracket that does not
#           hold
#   char-3  its constraints are finished: halving the largest time step or
#           doubling the judging time moves no setup, hold or pulse width of
#           dice_latch by more than 2 ps, at typ and at slow; a judging time
#           too short is shown to move them
#   char-4  what it writes: the edge table in readable units, the Liberty
#           entries of section 9 in the committed views
#   char-5  the committed correlation report (docs/correlation.md) is the
#           one a run makes now
#
# Test inputs: tests/cases/char/bad_*.spice (netlists the characterizer
# must refuse) and the patches tests/cases/char/*.patch (deliberate test
# bugs applied to a copy).
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::t40 {
    variable root $::etest::root
    variable cases [file join $::etest::root tests cases char]
    variable work [file join $::etest::root build tests char]
}
file mkdir $::t40::work

# Run a Python snippet with char/ on its path; returns its output.
proc ::t40::py {name text} {
    set f [file join $::t40::work $name.py]
    eslice::spit $f [string map [list @CHAR@ [file join $::t40::root char]] \
        "import sys\nsys.path.insert(0, \"@CHAR@\")\n$text"]
    return [exec [eslice::tool python3] $f]
}

# ---------------------------------------------------------------------------
# char-1: least and greatest values, unequal inputs, both orders
# ---------------------------------------------------------------------------

test char-1.1 {the greatest and least of a list, in both orders} -body {
    ::t40::py worst {
import measure
print(measure.worst([0.2, 0.3]), measure.worst([0.3, 0.2]),
      measure.worst([0.2, 0.3], largest=False), measure.worst([0.3, 0.2], largest=False))
}
} -result {0.3 0.3 0.2 0.2}

test char-1.2 {max_capacitance is the greatest load, min_capacitance the least, in both orders} -body {
    ::t40::py loads {
import libwrite
print(libwrite.greatest_load([0.001, 0.3, 0.039]), libwrite.greatest_load([0.3, 0.039, 0.001]),
      libwrite.least_load([0.039, 0.001, 0.3]), libwrite.least_load([0.3, 0.001, 0.039]))
}
} -result {0.3 0.3 0.001 0.001}

test char-1.3 {max_transition is the greatest input slew, in both orders} -body {
    ::t40::py slews {
import libwrite
print(libwrite.greatest_slew([0.0186, 2.5074, 1.263]), libwrite.greatest_slew([2.5074, 1.263, 0.0186]))
}
} -result {2.5074 2.5074}

test char-1.4 {rise and fall capacitance are the greatest over states and slews, the ranges least to greatest, in both orders} -body {
    ::t40::py caps {
import libwrite
a = {"rise": [(0.0031, 0, "E"), (0.0034, 1, "!E&!Q"), (0.0029, 2, "!E&Q")],
     "fall": [(0.0027, 0, "E"), (0.0025, 1, "!E&Q"), (0.0026, 3, "!E&!Q")]}
b = {k: list(reversed(v)) for k, v in a.items()}
for x in (a, b):
    cap, r, rr, f, fr = libwrite.pin_caps(x)
    print("%.5f %.4f %.4f %.4f %.4f %.4f %.4f" % (cap, r, rr[0], rr[1], f, fr[0], fr[1]))
}
} -result {0.00305 0.0034 0.0029 0.0034 0.0027 0.0025 0.0027
0.00305 0.0034 0.0029 0.0034 0.0027 0.0025 0.0027}

test char-1.5 {min_pulse_width is the greater of the widths of the two data values, in both orders} -body {
    ::t40::py mpw {
import experiments
print(experiments.mpw_value([0.112, 0.121]), experiments.mpw_value([0.121, 0.112]))
}
} -result {0.121 0.121}

test char-1.6 {setup is the captured (upper) end of its last bracket, hold minus the held (lower) end of its own} -body {
    # Brackets as the search leaves them, in ns: hold [lo_h, hi_h],
    # setup [lo_s, hi_s]; a search that swapped the ends would write
    # 0.0902 and -0.0898.
    ::t40::py brackets {
import experiments
NS = 1e-9
s = experiments.ConstraintSearch.__new__(experiments.ConstraintSearch)
s.ctx = None; s.key = (0, 0, 1); s.steps = 0; s.round = 1; s.res = 0.0005 * NS
s.br = [[0.0893 * NS, 0.0898 * NS, 0.0898 * NS, 0.0902 * NS]]
setup, hold = s.result()
print("%.4f %.4f" % (setup[0], hold[0]))
}
} -result {0.0902 -0.0893}

test char-1.7 {the pulse width written is the passing (upper) end of its bracket} -body {
    ::t40::py mpwbracket {
import experiments
NS = 1e-9
s = experiments.MpwSearch.__new__(experiments.MpwSearch)
s.ctx = None; s.key = (0, 1); s.steps = 0; s.round = 2; s.done = False
s.wfs = 0.0600 * NS; s.lo = 0.1125 * NS; s.hi = 0.1130 * NS
print("%.4f" % s.result())
}
} -result {0.1130}

test char-1.8 {a non-finite figure is never written to Liberty} -body {
    ::t40::py finite {
import libwrite, measure
out = []
for x in (float("nan"), float("inf")):
    try:
        libwrite.num(x)
        out.append("written")
    except measure.MeasureError:
        out.append("refused")
print(" ".join(out))
}
} -result {refused refused}

# ---------------------------------------------------------------------------
# char-2: failing closed (typ corner only, to keep them short)
# ---------------------------------------------------------------------------

# Run the characterizer of DIR (the repository or a patched copy) on a
# netlist; returns {exit status, number of Liberty files written, the
# FAILED line}.
proc ::t40::charrun {dir netlist tag args} {
    set out [file join $::t40::work char_$tag out]
    set wk [file join $::t40::work char_$tag work]
    file delete -force $out $wk
    set log [file join $::t40::work char_$tag.log]
    set code [eslice::run $log -ok {0 1} [eslice::tool python3] \
        [file join $dir char eslice_char.py] \
        --desc [file join $dir char cells dice_latch.json] \
        --netlist $netlist --outdir $out --workdir $wk --corners typ {*}$args]
    set msg ""
    regexp -line {^eslice_char: FAILED: .*$} [eslice::slurp $log] msg
    return [list $code [llength [glob -nocomplain -directory $out *.lib]] $msg]
}

test char-2.1 {a netlist whose ports do not match the cell fails, no Liberty} -body {
    ::t40::charrun $::t40::root [file join $::t40::cases bad_ports.spice] ports
} -match glob -result {1 0 {eslice_char: FAILED: *do not match the description*}}

test char-2.2 {an ngspice error fails, no Liberty} -body {
    ::t40::charrun $::t40::root [file join $::t40::cases bad_model.spice] model
} -match glob -result {1 0 {eslice_char: FAILED: typ corner: ngspice *}}

test char-2.3 {a cell that does not hold its state (Q a copy of E) fails, no Liberty} -body {
    ::t40::charrun $::t40::root [file join $::t40::cases bad_output.spice] output
} -match glob -result {1 0 {eslice_char: FAILED: typ corner: typ: leakage state 1: Q is * V, expected 1}}

# The extracted netlist of dice_latch from the default design.
proc ::t40::netlist {} {
    ::etest::build_design
    return [file join $::t40::root build dice_latch ext dice_latch.spice]
}

test char-2.4 {planted: a setup/hold bracket whose high end does not capture fails, no Liberty} -body {
    set dir [::etest::copy char_bracket]
    ::etest::patch $dir [file join $::t40::cases swap_bracket.patch]
    ::t40::charrun $dir [::t40::netlist] bracket --only constraints
} -match glob -result {1 0 {eslice_char: FAILED: typ corner: typ setup/hold (*) bit 0: bracket does not hold (low end H, high end H; expected H and S)}}

# ---------------------------------------------------------------------------
# char-3: stability of the constraints (eslice specification, section 9)
# ---------------------------------------------------------------------------

# Setup, hold and the pulse width of each data value, of dice_latch at
# both corners, from the record of a run: a dict key -> ns.
proc ::t40::constraints {records} {
    set out [dict create]
    foreach {corner f} $records {
        set text [eslice::slurp $f]
        set py [::t40::py flat_$corner [string map [list @F@ $f @C@ $corner] {
import json
r = json.load(open("@F@"))
if "setup" not in r and "@C@" in r:
    r = r["@C@"]
for kind in ("setup", "hold"):
    for bit, per in r[kind].items():
        for v1, tab in per.items():
            for key, x in tab.items():
                print("@C@/%s/%s/%s/%s %.6f" % (kind, bit, v1, key.replace(" ", ""), x))
for ei, each in r["mpw_each"].items():
    for v1, x in each.items():
        print("@C@/mpw/%s/%s %.6f" % (ei, v1, x))
}]]
        foreach l [split $py \n] {
            if {[llength $l] == 2} {dict set out [lindex $l 0] [lindex $l 1]}
        }
    }
    return $out
}

# Run the searches of dice_latch (the characterizer of DIR, the repository
# or a patched copy) at CORNERS with ARGS; compare every constraint with
# the view's own run (build/dice_latch/liberty).  Returns {number
# compared, number more than 2 ps apart}.
proc ::t40::stability {tag dir corners args} {
    set net [::t40::netlist]
    set out [file join $::t40::work stab_$tag]
    file delete -force $out
    set log [file join $::t40::work stab_$tag.log]
    eslice::run $log [eslice::tool python3] [file join $dir char eslice_char.py] \
        --desc [file join $dir char cells dice_latch.json] --netlist $net \
        --outdir $out --workdir [file join $out work] --only constraints \
        --corners [join $corners ,] {*}$args
    set lib [file join $::t40::root build dice_latch liberty]
    set f [file join $out dice_latch_constraints.json]
    set b {}; set n {}
    foreach c $corners {
        lappend b $c [file join $lib dice_latch_$c.json]
        lappend n $c $f
    }
    set base [::t40::constraints $b]
    set new [::t40::constraints $n]
    if {[lsort [dict keys $base]] ne [lsort [dict keys $new]]} {
        error "the runs hold different constraints"
    }
    set n 0; set bad 0; set worst 0.0
    dict for {k v} $base {
        set d [expr {abs([dict get $new $k] - $v) * 1000.0}]
        if {$d > 2.0} {incr bad}
        if {$d > $worst} {set worst $d}
        incr n
    }
    puts "char-3 $tag: $n constraints, largest move [format %.2f $worst] ps"
    return [list $n $bad]
}

test char-3.1 {halving every largest time step moves no constraint of dice_latch by more than 2 ps (typ, slow)} -body {
    ::t40::stability step $::t40::root {typ slow} --step-scale 0.5
} -result {144 0}

test char-3.2 {doubling the judging time moves no constraint of dice_latch by more than 2 ps (typ, slow)} -body {
    ::t40::stability judge $::t40::root {typ slow} --judge-scale 2
} -result {144 0}

test char-3.3 {planted: a judging time of 1 ps, too short to settle, moves constraints by more than 2 ps (typ)} -body {
    set dir [::etest::copy char_judge]
    ::etest::patch $dir [file join $::t40::cases short_judge.patch]
    lassign [::t40::stability shortjudge $dir {typ}] n bad
    list $n [expr {$bad > 0}]
} -result {72 1}

# ---------------------------------------------------------------------------
# char-4: what the characterizer writes
# ---------------------------------------------------------------------------

test char-4.1 {the edge table gives times in ps and in slews, both readable} -body {
    ::etest::build_design
    set f [file join $::t40::root build dice_latch liberty typ shape.tab]
    set rise {}
    foreach l [split [eslice::slurp $f] \n] {
        if {[lindex $l 0] eq "rise"} {lappend rise [lrange $l 1 end]}
    }
    lassign [lindex $rise 0] ps0 x0
    lassign [lindex $rise end] ps1 x1
    # the rising edge runs from about -0.7 slews before its 50 % point to
    # about 2.6 slews after it; the inverter's own edge is tens of ps
    list [expr {$ps0 < -1.0 && $ps1 > 10.0}] [expr {$x0 > -1.0 && $x0 < -0.5}] \
        [expr {$x1 > 2.0 && $x1 < 3.0}]
} -result {1 1 1}

# What a committed Liberty file says, read from its text: the library
# limits, the templates' indices, and how many groups of each new kind.
proc ::t40::says {f} {
    set text [eslice::slurp $f]
    set out {}
    foreach a {default_max_capacitance default_max_transition} {
        if {![regexp "\\m$a : (\\S+);" $text -> v]} {error "no $a in $f"}
        lappend out $v
    }
    foreach {tpl idx} {CONSTRAINT_4x4 index_1 TIMING_DELAY_4x4 index_1 TIMING_DELAY_4x4 index_2} {
        if {![regexp "template \\($tpl\\) \\{\[^\\}\]*?$idx \\(\"(\[^\"\]*)\"\\)" $text -> v]} {
            error "no $idx of $tpl in $f"
        }
        lappend out $v
    }
    lappend out [regexp -all {max_capacitance : 0.3;} $text] \
        [regexp -all {rise_power \(POWER_4x4\)} $text] \
        [regexp -all {rise_power \(passive_POWER_4x1\)} $text] \
        [regexp -all {rise_capacitance_range \(} $text]
    return $out
}

# Per cell: outputs, input pins; the counts expected of each kind.
foreach {id cell corner counts} {
    4.2 dice_latch typ_1p20V_25C {2 2 4 2}
    4.3 dice_latch slow_1p08V_125C {2 2 4 2}
    4.4 reg1x2 typ_1p20V_25C {3 4 6 3}
    4.5 reg1x2 slow_1p08V_125C {3 4 6 3}} {
    test char-$id "committed $cell $corner: the axes, limits and new entries of section 9" -body {
        ::t40::says [file join $::t40::root views lib ${cell}_$corner.lib]
    } -result [list 0.3 2.5074 {0.0186, 0.51636, 1.263, 2.5074} {0.0186, 0.3294, 1.263, 2.5074} \
                   {0.001, 0.039, 0.108, 0.3} {*}$counts]
}

# ---------------------------------------------------------------------------
# char-5: the correlation report
# ---------------------------------------------------------------------------

test char-5.1 {a run of the correlation gives the committed docs/correlation.md} -body {
    set log [file join $::t40::work correlate.log]
    set code [eslice::run $log -ok {0 1} [eslice::tool python3] \
        [file join $::t40::root char correlate.py] --workdir [file join $::t40::work correlate] \
        --compare [file join $::t40::root docs correlation.md]]
    list $code [regexp -line {^correlate: \d+ table kinds} [eslice::slurp $log]]
} -result {0 1}

cleanupTests
