# The characterizer (char/, docs/characterization.md; eslice
# specification, section 9):
#   char-1  every least and greatest value it writes to Liberty, on unequal
#           inputs in both orders; the probes that prove a figure finished
#           and the error that names a figure that is not
#   char-2  it fails closed: no Liberty after a bad netlist, an ngspice
#           error, a state the cell does not hold, a bracket that does not
#           hold; a measured event that does not start settled stops it
#   char-3  its constraints are finished: the committed proof records
#           (views/proofs, from the proving run of `make`) prove every
#           setup, hold and pulse width of dice_latch and reg1x2 at typ and
#           slow (halving every largest step or doubling the judging time
#           moves none by more than 2 ps), the tests' build read exactly its
#           own figures' probes from them, and a record with one outcome
#           wrong, a figure moved by 1 fs, a probe missing or added, or a
#           record missing, cut, empty or of the other corner fails; the
#           proof itself runs on one slew pair, and planted copies with a
#           judging time too short, a step too coarse, or probes whose
#           outcome depends on the probe before them fail with that reason
#   char-4  what it writes: the edge tables in readable units, the thinned
#           edges within their stated tolerance, the Liberty entries of
#           section 9 in the committed views
#
# The correlation report (docs/correlation.md) is made by `make correlate`
# (the characterizer on two kit latches at typ; 335 s on this machine),
# which CI does not run: UNMET.md lists that.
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
    return [exec {*}[eslice::bounded [list [eslice::tool python3] $f]]]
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

test char-1.4 {rise capacitance is the greatest rising edge, fall the least falling edge, the ranges least to greatest, in both orders} -body {
    ::t40::py caps {
import libwrite
a = {"rise": [(0.0031, 0, "E"), (0.0034, 1, "!E&!Q"), (0.0029, 2, "!E&Q")],
     "fall": [(0.0027, 0, "E"), (0.0025, 1, "!E&Q"), (0.0026, 3, "!E&!Q")]}
b = {k: list(reversed(v)) for k, v in a.items()}
for x in (a, b):
    cap, r, rr, f, fr = libwrite.pin_caps(x)
    print("%.5f %.4f %.4f %.4f %.4f %.4f %.4f" % (cap, r, rr[0], rr[1], f, fr[0], fr[1]))
}
} -result {0.00295 0.0034 0.0029 0.0034 0.0025 0.0025 0.0027
0.00295 0.0034 0.0029 0.0034 0.0025 0.0025 0.0027}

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

# A search as its last round leaves it (brackets in ns), on a grid of
# 0.5 ps (bracket 0 to 0.512 ns, 10 rounds): k = 4 grid steps in 2 ps.
proc ::t40::proving {brackets} {
    ::t40::py proving [string map [list @BR@ $brackets] {
import experiments
NS = 1e-9
s = experiments.ConstraintSearch.__new__(experiments.ConstraintSearch)
s.ctx = None; s.key = (0, 0, 1); s.n = 1; s.steps = 10; s.round = 11
s.lo0, s.hi0 = 0.0, 0.512 * NS
s.br = [[x * NS for x in @BR@]]
for xs, ex in s.verify_probes():
    print("%.4f" % (xs[0] / NS), " ".join("%s:%s" % (f, "pass" if ok else "fail")
                                          for f, ok in sorted(ex[0])))
}]
}

test char-1.9 {setup and hold that meet are proved by two probes, 2 ps outside on each side} -body {
    # setup written at 0.1005 ns (passes at 0.1025, fails at 0.0980); hold
    # at -0.1000 (passes at offset 0.0980, fails at 0.1025)
    ::t40::proving {[0.1000, 0.1005, 0.1000, 0.1005]}
} -result {0.0980 hold:pass setup:fail
0.1025 hold:fail setup:pass}

test char-1.10 {setup and hold apart are proved by four probes, each figure's own} -body {
    ::t40::proving {[0.0990, 0.0995, 0.1005, 0.1010]}
} -result {0.0970 hold:pass
0.0985 setup:fail
0.1015 hold:fail
0.1030 setup:pass}

test char-1.11 {whole grid steps in the 2 ps band} -body {
    ::t40::py band {
import experiments
NS = 1e-9
print(" ".join(str(experiments.band_steps(g * 1e-12)) for g in (0.5, 0.3, 0.49, 0.25, 2.0)))
}
} -result {4 6 4 8 1}

# Check a proving probe's outcome: the figure named, the setting, where.
proc ::t40::check {kind outcome setting} {
    ::t40::py check_$kind [string map [list @O@ $outcome @S@ $setting @K@ $kind] {
import experiments, types
NS = 1e-9
ctx = types.SimpleNamespace(cname="typ", cslews=[0.0186 * NS, 0.51636 * NS],
                            cell=types.SimpleNamespace(bits=[("D", "Q")], enable="E"),
                            write_wait=0.35 * NS)
if "@K@" == "mpw":
    s = experiments.MpwSearch.__new__(experiments.MpwSearch)
    s.ctx = ctx; s.key = (1, 0); s.hi = 0.8606 * NS; s.wfs = 0.8606 * NS
    xs, ex = [0.8626 * NS], [[("min_pulse_width", True)]]
    outs = [@O@]
else:
    s = experiments.ConstraintSearch.__new__(experiments.ConstraintSearch)
    s.ctx = ctx; s.key = (0, 1, 1); s.n = 1
    s.br = [[0.1000 * NS, 0.1005 * NS, 0.1000 * NS, 0.1005 * NS]]
    xs, ex = [0.1025 * NS], [[("hold", False), ("setup", True)]]
    outs = ["@O@"]
try:
    s.check(xs, ex, outs, "@S@")
    print("passes")
except experiments.CharError as e:
    print(e)
}]
}

test char-1.12 {a proving probe that gives its expected outcome passes} -body {
    list [::t40::check setup S {with the judging time doubled}] [::t40::check mpw True {with every largest step halved}]
} -result {passes passes}

test char-1.13 {a setup probe that fails where it must pass names the figure, the setting and the outcome} -body {
    ::t40::check setup N {with the judging time doubled}
} -result {typ setup rise_constraint of D (D slew 0.0186 ns, E slew 0.51636 ns) = 0.1005 ns is not finished (eslice specification, section 9): with the judging time doubled, the probe 2.00 ps above it (offset 0.1025 ns) gives N (the cell holds the old value after a glitch through 50 %), where setup must pass}

test char-1.14 {a hold probe that passes where it must fail names the hold figure} -body {
    ::t40::check setup H {with every largest step halved}
} -result {typ hold rise_constraint of D (D slew 0.0186 ns, E slew 0.51636 ns) = -0.1000 ns is not finished (eslice specification, section 9): with every largest step halved, the probe 2.50 ps below it (offset 0.1025 ns) gives H (the cell holds the old value without a glitch through 50 %), where hold must fail}

test char-1.15 {a pulse-width probe that does not store the data names the pulse width} -body {
    ::t40::check mpw False {at the normal settings}
} -result {typ min_pulse_width of E (E slew 0.51636 ns, writing 0) = 0.8606 ns is not finished (eslice specification, section 9): at the normal settings, a pulse 2.00 ps wider than it (0.8626 ns) does not store the data, where it must store it}

test char-1.16 {a pulse width at full swing is proved by the wider probe alone; a wider one by both} -body {
    ::t40::py mpwprobes {
import experiments, types
NS = 1e-9
ctx = types.SimpleNamespace(write_wait=0.35 * NS)
s = experiments.MpwSearch.__new__(experiments.MpwSearch)
s.ctx = ctx; s.key = (1, 1); s.steps = 10; s.wfs = 0.8606 * NS
for w in (0.8606, 0.8706):
    s.hi = w * NS
    print(" ".join("%.5f:%s" % (xs[0] / NS, "pass" if ex[0][0][1] else "fail")
                   for xs, ex in s.verify_probes()))
}
} -result {0.86231:pass
0.87231:pass 0.86855:fail}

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

# Run a part of the characterizer of DIR (the repository or a patched copy)
# at typ in its own work folder: BODY (Python) after the corner CTX of CELL
# (dice_latch's extracted netlist, or a kit cell's schematic) is set up.
proc ::t40::part {dir tag cell body} {
    if {$cell eq "dice_latch"} {
        set net [::t40::netlist]
    } else {
        set net [eslice::kitfile libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    }
    set work [file join $::t40::work part_$tag]
    file delete -force $work
    set f [file join $::t40::work part_$tag.py]
    eslice::spit $f [string map [list @DIR@ $dir @CELL@ $cell @NET@ $net @WORK@ $work \
        @BODY@ $body] {
import json, os, sys
sys.path.insert(0, os.path.join("@DIR@", "char"))
import bench, chardefs, eslice_char, experiments, ngrun
cell = bench.Cell(json.load(open(os.path.join("@DIR@", "char", "cells", "@CELL@.json"))), "@NET@")
ctx = experiments.Corner(cell, "typ", "@WORK@", chardefs.axes())
ctx.run_shape()
try:
@BODY@
except experiments.CharError as e:
    print("FAILED: %s" % e)
}]
    return [string trim [exec {*}[eslice::bounded [list [eslice::tool python3] $f]]]]
}

# The searches of one slew pair (D slew index DI, E slew index EI, both
# data values) and the proof that their figures are finished.
proc ::t40::searches {dir tag cell di ei} {
    ::t40::part $dir $tag $cell [string map [list @DI@ $di @EI@ $ei] {
    groups = [g for g in ctx.searches() if g[0].kind == "constraint"
              and g[0].key[:2] == (@DI@, @EI@)]
    while eslice_char.run_round(ctx, groups):
        pass
    print("proved %d figures (%d probes)" % eslice_char.prove_finished(ctx, groups))}]
}

test char-2.5 {planted: a delay deck's wait too short for Q to settle within 0.1 % stops the run} -body {
    set dir [::etest::copy char_settle]
    ::etest::patch $dir [file join $::t40::cases short_settle.patch]
    set body {
    leak, states, out = ctx.leak_job()
    b = ctx.delay_bench(0, 3)
    j, _, dout = ctx.job(b)
    ngrun.run_all([leak, j])
    ctx.leak_evaluate(states, out)
    eslice_char.evaluate(ctx, [(b, dout)])
    print("measured")}
    list [::t40::part $::t40::root settle_real dice_latch $body] \
        [::t40::part $dir settle_short dice_latch $body]
} -match glob -result {measured {FAILED: typ: Q is * V at * s, not within 0.1 % of VDD of its * rail (*)}}

# ---------------------------------------------------------------------------
# char-3: finished constraints (eslice specification, section 9)
# ---------------------------------------------------------------------------

# What the committed proof records of CELL hold, per corner (views/proofs,
# written by the proving run of `make`, eslice::views -proofs run): the
# number of figures and of probes the build's run read from them (its last
# line), the number of probes in the record, of outcomes, and of outcomes
# that differ from what their probe must give.
proc ::t40::proved {cell} {
    ::etest::build_design
    set lib [file join $::t40::root build $cell liberty]
    set log [eslice::slurp [file join $lib char.log]]
    set out {}
    foreach {corner tag} {typ typ_1p20V_25C slow slow_1p08V_125C} {
        if {![regexp "proved finished by the proof records of \\S+: .*$corner (\\d+) figures \\((\\d+) probes\\)" $log -> nf np]} {
            error "no proof of the $corner figures in [file join $lib char.log]"
        }
        set f [file join $::t40::root views proofs ${cell}_${tag}_proofs.json]
        set rec [::t40::py proofs_$cell$corner [string map [list @F@ $f] {
import json
r = json.load(open("@F@"))
n = bad = 0
for p in r["probes"]:
    fig = p["figure"].split()[1]
    for k, flag in zip(("normal", "judge_doubled", "step_halved"), p["passes"]):
        o = p[k]
        got = o if fig == "min_pulse_width" else (o == ("S" if fig == "setup" else "H"))
        n += 1
        bad += (got != (p["must"] == "pass")) + (flag != got)
print(len(r["probes"]), n, bad)
}]]
        lappend out $corner $nf $np {*}$rec
    }
    return $out
}

# dice_latch: 16 slew pairs x 2 data values x setup and hold, and 4 x 2
# pulse widths, per corner; reg1x2 the same per bit.
test char-3.1 {the build of dice_latch read every setup, hold and pulse width's proof from the committed records, which prove them finished at typ and slow} -body {
    lassign [::t40::proved dice_latch] c1 nf1 np1 r1 n1 b1 c2 nf2 np2 r2 n2 b2
    list $c1 $nf1 [expr {$np1 >= 40}] [expr {$r1 == $np1}] [expr {$n1 == 3 * $r1}] $b1 \
         $c2 $nf2 [expr {$np2 >= 40}] [expr {$r2 == $np2}] [expr {$n2 == 3 * $r2}] $b2
} -result {typ 72 1 1 1 0 slow 72 1 1 1 0}

test char-3.2 {the build of reg1x2 read every figure's proof, both bits, from the committed records, which prove them finished at typ and slow} -body {
    lassign [::t40::proved reg1x2] c1 nf1 np1 r1 n1 b1 c2 nf2 np2 r2 n2 b2
    list $c1 $nf1 [expr {$r1 == $np1}] [expr {$n1 == 3 * $r1}] $b1 \
         $c2 $nf2 [expr {$r2 == $np2}] [expr {$n2 == 3 * $r2}] $b2
} -result {typ 136 1 1 0 slow 136 1 1 0}

# A record checked against the demand of the build's own run (the probes
# its figures call for, build/CELL/liberty/CORNER/proof_demand.json) by
# char/proofrec.py; EDIT is Python that changes `need` (the demand) or
# `rec` (the record) before both are written to the test's folder.
proc ::t40::record_check {tag cell corner tagname edit} {
    ::etest::build_design
    set d [file join $::t40::work rec_$tag]
    file delete -force $d
    file mkdir $d
    set demand [file join $::t40::root build $cell liberty $corner proof_demand.json]
    set record [file join $::t40::root views proofs ${cell}_${tagname}_proofs.json]
    set text [string map [list @EDIT@ $edit] {
import json, os
need = json.load(open("@D@"))
rec = json.load(open("@R@"))
@EDIT@
json.dump(need, open(os.path.join("@OUT@", "demand.json"), "w"))
if rec is not None:
    json.dump(rec, open(os.path.join("@OUT@", "record.json"), "w"))
}]
    ::t40::py rec_$tag [string map [list @D@ $demand @R@ $record @OUT@ $d] $text]
    set code [catch {exec {*}[eslice::bounded [list [eslice::tool python3] \
        [file join $::t40::root char proofrec.py] [file join $d demand.json] \
        [file join $d record.json] $cell $corner]]} out]
    # exec adds a line of its own after the output of a process that exits 1
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $code [string map [list $d D] $out]]
}

test char-3.7 {the committed records cover the demand of the build's own runs exactly, both cells, both corners} -body {
    list [::t40::record_check ok1 dice_latch typ typ_1p20V_25C {}] \
        [::t40::record_check ok2 dice_latch slow slow_1p08V_125C {}] \
        [::t40::record_check ok3 reg1x2 typ typ_1p20V_25C {}] \
        [::t40::record_check ok4 reg1x2 slow slow_1p08V_125C {}]
} -match regexp -result {^\{0 \{covered \d+ probes\}\} \{0 \{covered \d+ probes\}\} \{0 \{covered \d+ probes\}\} \{0 \{covered \d+ probes\}\}$}

test char-3.8 {a record whose one probe failed with every largest step halved fails, naming the figure and the setting} -body {
    ::t40::record_check halved dice_latch typ typ_1p20V_25C {
p = [q for q in rec["probes"] if " setup " in q["figure"] and q["must"] == "pass"][0]
p["passes"][2] = False
p["step_halved"] = "U"
print(p["figure"])}
} -match glob -result {1 {FAILED: typ setup * = * ns is not finished (eslice specification, section 9): in the proof record D/record.json, the probe at * ns fails step halved (U), where it must pass}}

test char-3.9 {a record whose one probe passed with the judging time doubled where it must fail fails} -body {
    ::t40::record_check judged dice_latch slow slow_1p08V_125C {
p = [q for q in rec["probes"] if " hold " in q["figure"] and q["must"] == "fail"][0]
p["passes"][1] = True}
} -match glob -result {1 {FAILED: slow hold * = * ns is not finished (eslice specification, section 9): in the proof record D/record.json, the probe at * ns passes judge doubled (*), where it must fail}}

test char-3.10 {a figure 1 fs above or below the one the record proved finds no probe there} -body {
    set edit {
d = need[0]
g = @G@ 1e-6
for q in need:
    if q["figure"] == d["figure"]:
        q["value_ns"] += g
        q["probe_ns"] += g}
    list [::t40::record_check up reg1x2 typ typ_1p20V_25C [string map {@G@ +} $edit]] \
        [::t40::record_check down reg1x2 typ typ_1p20V_25C [string map {@G@ -} $edit]]
} -match glob -result {{1 {FAILED: * = * ns is not proved finished: the proof record D/record.json holds no probe that must * at * ns (it proved another figure, or none; a proving run of eslice::views makes the record)}} {1 {FAILED: * = * ns is not proved finished: the proof record D/record.json holds no probe that must * at * ns (it proved another figure, or none; a proving run of eslice::views makes the record)}}}

test char-3.11 {a record with a probe missing, or one probe more than the figures call for, fails} -body {
    list [::t40::record_check less dice_latch typ typ_1p20V_25C {
rec["probes"] = rec["probes"][1:]}] \
        [::t40::record_check more dice_latch typ typ_1p20V_25C {
need = need[1:]}]
} -match glob -result {{1 {FAILED: * is not proved finished: the proof record D/record.json holds no probe that must * at * ns *}} {1 {FAILED: the proof record D/record.json holds * probes; the figures of this run call for *}}}

test char-3.12 {a record that is missing, cut short, empty, of the other corner, or with a probe twice fails} -body {
    list [::t40::record_check none dice_latch typ typ_1p20V_25C {rec = None}] \
        [::t40::record_check cut dice_latch typ typ_1p20V_25C {
open(os.path.join("@OUT@", "record.json"), "w").write(json.dumps(rec)[:-40])
rec = None}] \
        [::t40::record_check empty dice_latch typ typ_1p20V_25C {rec["probes"] = []}] \
        [::t40::record_check other dice_latch typ typ_1p20V_25C {rec["corner"] = "slow"}] \
        [::t40::record_check twice dice_latch typ typ_1p20V_25C {rec["probes"].append(dict(rec["probes"][0]))}]
} -match glob -result {{1 {FAILED: no proof record D/record.json (No such file or directory)}} {1 {FAILED: the proof record D/record.json is not JSON (*)}} {1 {FAILED: the proof record D/record.json holds no probe}} {1 {FAILED: the proof record D/record.json is of dice_latch slow, not of dice_latch typ}} {1 {FAILED: the proof record D/record.json: probe * of * is there twice}}}

test char-3.3 {the searches of one slew pair prove their figures finished (dice_latch, typ, D slew 0.0186 ns, E slew 0.0186 ns)} -body {
    ::t40::searches $::t40::root real00 dice_latch 0 0
} -result {proved 4 figures (4 probes)}

test char-3.4 {planted: a judging time too short fails the proof with the judging time doubled} -body {
    set dir [::etest::copy char_judge]
    ::etest::patch $dir [file join $::t40::cases short_judge.patch]
    ::t40::searches $dir judge dice_latch 0 0
} -match glob -result {FAILED: typ * fall_constraint of D (D slew 0.0186 ns, E slew 0.0186 ns) = * ns is not finished (eslice specification, section 9): with the judging time doubled, the probe * gives *}

test char-3.5 {planted: a largest step too coarse fails the proof with every largest step halved} -body {
    set dir [::etest::copy char_step]
    ::etest::patch $dir [file join $::t40::cases coarse_step.patch]
    ::t40::searches $dir step dice_latch 0 2
} -match glob -result {FAILED: typ * of D (D slew 0.0186 ns, E slew 1.263 ns) = * ns is not finished (eslice specification, section 9): with every largest step halved, the probe * gives *}

test char-3.6 {planted: probes whose outcome depends on the probe before them fail the proof at the normal settings (the kit's sg13g2_dlhrq_1)} -body {
    set dir [::etest::copy char_history]
    ::etest::patch $dir [file join $::t40::cases no_preclose.patch]
    list [::t40::searches $::t40::root hist_real sg13g2_dlhrq_1 0 0] \
        [::t40::searches $dir hist sg13g2_dlhrq_1 0 0]
} -match glob -result {{proved 4 figures (4 probes)} {FAILED: typ * of D (D slew 0.0186 ns, E slew 0.0186 ns) = * ns is not finished (eslice specification, section 9): at the normal settings, the probe * gives *}}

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

test char-4.6 {every deck's edges are the simulated inverter edge thinned as the description says (typ and slow)} -body {
    ::etest::build_design
    set out {}
    foreach corner {typ slow} {
        set d [file join $::t40::root build dice_latch liberty $corner]
        lappend out $corner [::t40::py thin_$corner [string map [list @D@ $d] {
# The simulated points (shape.tab) against the thinned vertices (edges.tab):
# every inner vertex is a simulated point, every simulated point between
# two vertices lies within 0.2 % of the swing of their chord where it is
# between 5 % and 95 % progress, 1 % elsewhere, and the chord from each
# vertex to the point after the next vertex breaks that rule (the next
# vertex is the farthest point the rule allows).
sim, thin = {}, {}
for line in open("@D@/shape.tab"):
    if line.startswith("#"):
        continue
    e, ps, x, y = line.split()
    sim.setdefault(e, []).append((float(x), float(y)))
for line in open("@D@/edges.tab"):
    if line.startswith("#"):
        continue
    e, x, y = line.split()
    thin.setdefault(e, []).append(float(y))
def within(pts, i, j):
    (x0, y0), (x1, y1) = pts[i], pts[j]
    for xk, yk in pts[i + 1:j]:
        tol = 0.002 if 0.05 <= yk <= 0.95 else 0.01
        if abs(y0 + (y1 - y0) * (xk - x0) / (x1 - x0) - yk) > tol:
            return False
    return True
res = []
for e in ("rise", "fall"):
    pts = sim[e]
    ys = [y for _, y in pts]
    idx = [ys.index(y) if y in ys else min(range(len(ys)), key=lambda k: abs(ys[k] - y))
           for y in thin[e]]
    inner = all(min(abs(ys[k] - y) for k in range(len(ys))) < 1e-6 for y in thin[e][1:-1])
    ok = all(within(pts, a, b) for a, b in zip(idx, idx[1:]))
    greedy = all(not within(pts, a, b + 1) for a, b in zip(idx, idx[1:-1]))
    res.append("%s %d %s" % (e, len(thin[e]), inner and ok and greedy))
print(" ".join(res))
}]]
    }
    set out
} -match glob -result {typ {rise 1? True fall 1? True} slow {rise 1? True fall 1? True}}

foreach {id cell corner} {
    4.7 dice_latch typ_1p20V_25C 4.8 dice_latch slow_1p08V_125C
    4.9 reg1x2 typ_1p20V_25C 4.10 reg1x2 slow_1p08V_125C} {
    test char-$id "committed $cell $corner: the pulse width at the three slower E slews is the full-swing width of linear ramps, the slew / 0.6" -body {
        set text [eslice::slurp [file join $::t40::root views lib ${cell}_$corner.lib]]
        if {![regexp {min_pulse_width;\s*rise_constraint \(mpw_CONSTRAINT_4x4\) \{\s*index_1 \("[^"]*"\);\s*values \("([^"]*)"\)} $text -> v]} {
            error "no min_pulse_width table"
        }
        lrange [split [string map {" " ""} $v] ,] 1 end
    } -result {0.8606 2.105 4.179}
}

cleanupTests
