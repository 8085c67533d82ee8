"""Fixed definitions of the eslice characterizer: corners, table axes,
thresholds, step counts and pass criteria.  Every number that shapes a
Liberty figure is here, with the reason for it.

Corners and thresholds: eslice specification, section 9.
"""
import os
import re

# Corners (eslice specification, section 9).  The library name of each
# Liberty file is <cell>_<tag>, as the kit names its own (for example
# sg13g2_stdcell_typ_1p20V_25C).
CORNERS = {
    "typ": {"model": "mos_tt", "vdd": 1.20, "temp": 25.0,
            "tag": "typ_1p20V_25C", "process": 1},
    "slow": {"model": "mos_ss", "vdd": 1.08, "temp": 125.0,
             "tag": "slow_1p08V_125C", "process": 1},
}
CORNER_ORDER = ("typ", "slow")

# Liberty thresholds as the kit's: delay at 50 % of input and output,
# slew between 20 % and 80 %, slew_derate_from_library 1.
DELAY_PCT = 50.0
SLEW_LO_PCT = 20.0
SLEW_HI_PCT = 80.0

# Table axes (eslice specification, section 9): subsets of the kit's own
# indices, read from the kit's typ Liberty, each holding the least and the
# greatest kit index of its axis and four points.
#   Delay, transition and output-arc internal power (template
#   TIMING_DELAY_7x7ds1; positions in the kit's 7-point indices):
#     input slews 0, 3, 5, 6 -> 0.0186, 0.3294, 1.263, 2.5074 ns
#     loads       0, 2, 4, 6 -> 0.001, 0.039, 0.108, 0.3 pF
#   Input-pin internal power (the kit's passive_POWER_7x1ds1): the same
#     four input slews.
#   Setup, hold and min pulse width: the kit's own CONSTRAINT_4x4 and
#     mpw_CONSTRAINT_4x4 index, 0.0186, 0.51636, 1.263, 2.5074 ns, whole.
# max_capacitance is the greatest load characterized (0.3 pF, the block's
# limit of section 9) and max_transition the greatest input slew.
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"
KIT_CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
SLEW_PICK = (0, 3, 5, 6)
LOAD_PICK = (0, 2, 4, 6)

# Load on every output while setup, hold, min pulse width, pin
# capacitance and input-pin power are measured: the least load.
CONSTRAINT_LOAD_POS = 0

# Searches (setup and hold together, min pulse width): a bracket whose
# ends are simulated first (each end must give its expected outcome, or
# the run fails), then a fixed count of bisection rounds, set before the
# run from the bracket width, so that the last bracket is under
# RESOLUTION_NS.  Setup is written as the captured end of its last
# bracket, hold as the held end of its own, the pulse width as the
# passing end: each on the safe side of its boundary by at most
# RESOLUTION_NS.
RESOLUTION_NS = 0.0005

# Judging the state the cell settles in (eslice specification, section 9).
# The judging time is JUDGE_NS (per corner) after the last input edge of
# the event has passed: E below CLOSED_FRAC of the supply and every D edge
# past 1 - CLOSED_FRAC of its swing (for a pulse: E back below
# CLOSED_FRAC).  At the judging time a bit has settled when every output
# is within SETTLE_FRAC of a rail (Q_N, where the cell has one, at the
# other rail from Q); the rail Q is at is the state the cell settled in.
#   setup passes when the cell settles in the new value;
#   hold passes when the cell settles in the old value and Q never crossed
#        50 % toward the new value between the first edge of the event and
#        the judging time (a glitch through 50 % is an output transition);
#   min pulse width passes when every bit settles in the new value (the
#        pulse reaches full swing at the pin by construction: its edges are
#        linear ramps and the falling one starts no earlier than the rising
#        one has reached VDD).
SETTLE_FRAC = 0.10
CLOSED_FRAC = 0.10
JUDGE_NS = {"typ": 1.0, "slow": 2.0}

# Finished figures (eslice specification, section 9): every setup, hold
# and pulse width written must not move by more than FINISHED_NS when
# every largest time step is halved or the judging time is doubled.  After
# its search, each figure is proved so in every run: the probes on the
# search's grid just outside the band of FINISHED_NS on each side are
# simulated again with the judging time doubled (FINISHED_JUDGE) and, in
# decks of their own, with every largest step halved (FINISHED_STEP); each
# must give the outcome the search implies there (and gives, simulated at
# the normal settings), or the run fails naming the figure.
FINISHED_NS = 0.002
FINISHED_JUDGE = 2.0
FINISHED_STEP = 0.5

# Settled state: every measured event (a delay arc, a pin's edge, a setup,
# hold or pulse-width probe) starts from a cell whose every output is
# within RAIL_FRAC of VDD of its rail, and a delay arc's wait ends so;
# checked in every run (a wait too short fails the run).
RAIL_FRAC = 0.001
# The trapezoidal rule rings numerically on a stiff node once its step has
# grown to the largest step (the kit's sg13g2_dlhr_1, schematic netlist
# without wiring capacitance: Q_N at 0.001 pF alternated +-4 mV 0.1 ns
# after switching, typ).  Every settled-state check therefore has a
# breakpoint DAMP_LEAD_NS before it, where ngspice restarts with a
# first-order step that ends the ringing.
DAMP_LEAD_NS = 0.04

# Integration method of every transient: the trapezoidal rule (ngspice's
# default).  Gear (second order) needs a finer step for the same figure: a
# setup of dice_latch (typ, D slew 0.0186 ns, E slew 0.51636 ns) was 5.0
# and 1.8 ps short of its value at a 5 ps largest step with 40 and 20 ps
# steps under Gear, 0.6 ps with 20 ps under the trapezoidal rule.  The
# trapezoidal rule's numerical ringing is ended before every check
# (DAMP_LEAD_NS).
INTEGRATION = "trap"

# Largest time step of ngspice's transient (ns), per kind of deck.  Every
# input edge is a PWL polyline of about a dozen vertices, and each vertex
# is a breakpoint at which ngspice restarts with a step a tenth of the
# distance to the next one, so the step inside an edge is tied to the
# edge (a fraction of a ps on the fastest, 0.0186 ns edges); the largest
# step bounds the step between vertices of slow edges and in the cell's
# own response.
#   TMAX_NS: delay, transition and output-arc power decks (where an output
#            edge is faster than ten largest steps, run twice: the second
#            run adds breakpoints a tenth of each output edge's 20 %-80 %
#            time apart around that edge, found by the first);
#   TMAX_SEARCH_NS: setup, hold and pulse width decks (halved in the decks
#            that prove the figures finished);
#   TMAX_PIN_NS: pin capacitance and input-pin power decks.
# The options --step-scale and --judge-scale of char/eslice_char.py
# multiply all three steps and the judging time (stability measurements
# of the docs).
TMAX_NS = 0.020
TMAX_SEARCH_NS = 0.020
TMAX_PIN_NS = 0.020
# A pulse-width probe is a race between the pulse's edges and the cell's
# own writing: with the largest step alone bounding the step there, the
# pulse width of reg1x2 (typ, E slew 0.0186 ns, writing 1, 0.1171 ns) was
# not finished (a pulse 1.71 ps wider did not store the data with every
# largest step halved).  Where the pulse's ramps are fast, each shorter
# than MPW_FAST_RAMP_STEPS largest steps of a run's decks (of the kit's
# constraint slews, 0.0186 ns alone: a 31 ps ramp), a pulse-width probe
# therefore has a breakpoint every MPW_SPACING times the deck's largest
# step (5 ps in the decks of a run, 2.5 ps in those that prove the figures
# finished) from the start of its pulse to MPW_WINDOW_NS after E has
# closed.  A slower ramp moves by at most a tenth of the swing in one
# largest step, and the truncation error control follows it: breakpoints
# there cost up to three quarters of a search's steps (reg1x2, typ, at the
# 2.5074 ns slew: a window of 8.6 ns) and are not set.
MPW_WINDOW_NS = 0.2
MPW_SPACING = 0.25
MPW_FAST_RAMP_STEPS = 10

# Write wait: time (ns) with E high after D (or a re-opening E) has
# settled, so that the latch holds D before the next event; every output
# is checked to be within RAIL_FRAC of its rail at its end.
WRITE_WAIT = {"typ": 0.35, "slow": 0.6}
# Before every setup/hold probe, with the latch holding the old value, E
# falls, stays low this long (ns) and rises again, then a write wait: every
# probe then has the same recent history.  Without it, the kit's
# sg13g2_dlhrq_1 (typ, D falling, D and E slew 0.0186 ns) put its setup
# 3.5 ps apart depending on whether the probe before it had captured or
# held (the stack node between the feedback inverter's clocked NMOS and its
# data NMOS floats while E is high and keeps the charge of the last time E
# was low); dice_latch showed no such dependence.
PRECLOSE_NS = 0.2
# Time (ns) left after a measured edge of a delay deck (from the end of
# the input edge) before the next event, per pF of load plus a fixed part,
# so that every output is within RAIL_FRAC of its rail at its end (checked
# in every run).  On dice_latch (typ, 0.0186 ns input) an output reached
# 0.1 % of its rail 0.3, 1.0, 2.2 and 5.7 ns after the end of the input
# edge at 0.001, 0.039, 0.108 and 0.3 pF (slow: 0.5, 1.5, 3.4, 8.7 ns);
# these waits hold a third more.
DELAY_SETTLE_FIXED = {"typ": 0.4, "slow": 0.6}
DELAY_SETTLE_PER_PF = {"typ": 24.0, "slow": 36.0}
# Likewise after the edges of a delay deck that switch no output (E falls,
# then D moves while the latch is closed), so that the next measured edge
# starts settled: a move of D couples a few mV into Q (5 mV at 0.108 pF,
# dice_latch, typ), which decays with a time constant of about 0.24 ns
# there.
QUIET_SETTLE_FIXED = {"typ": 0.3, "slow": 0.5}
QUIET_SETTLE_PER_PF = {"typ": 8.0, "slow": 12.0}
# Time (ns) after the end of an input edge that does not switch an output
# (pin capacitance and input-pin power) before the next edge.
PASSIVE_SETTLE = {"typ": 0.5, "slow": 0.8}

# Leakage: DC sweep points of the state-setting continuation (10 for the
# enable, the rest for the data inputs).
LEAK_SWEEP_POINTS = 100

MAX_PROCS = 2


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(os.path.join(kit, "libs.tech", "ngspice")):
        raise RuntimeError("the kit ihp-sg13g2 is not under PDK_ROOT (%s)" % root)
    return kit


def kit_liberty(corner="typ"):
    tag = CORNERS[corner]["tag"]
    return os.path.join(kit_root(), "libs.ref", "sg13g2_stdcell", "lib",
                        "sg13g2_stdcell_%s.lib" % tag)


def kit_indices():
    """index_1 (input slews, ns) and index_2 (loads, pF) of the kit's
    TIMING_DELAY_7x7ds1 template in the kit's typ Liberty."""
    path = kit_liberty("typ")
    with open(path) as fh:
        text = fh.read()
    m = re.search(r"lu_table_template\s*\(\s*%s\s*\)\s*\{(.*?)\}" % KIT_TEMPLATE,
                  text, re.S)
    if not m:
        raise RuntimeError("no template %s in %s" % (KIT_TEMPLATE, path))
    body = m.group(1)
    idx = {}
    for k in ("index_1", "index_2"):
        mm = re.search(k + r'\s*\(\s*"([^"]*)"\s*\)', body)
        if not mm:
            raise RuntimeError("no %s in template %s" % (k, KIT_TEMPLATE))
        idx[k] = [float(x) for x in mm.group(1).split(",")]
    if len(idx["index_1"]) != 7 or len(idx["index_2"]) != 7:
        raise RuntimeError("template %s is not 7x7" % KIT_TEMPLATE)
    return idx["index_1"], idx["index_2"]


def kit_constraint_index():
    """index_1 of the kit's CONSTRAINT_4x4 template (ns), which is also its
    index_2 and the index of mpw_CONSTRAINT_4x4."""
    path = kit_liberty("typ")
    with open(path) as fh:
        text = fh.read()
    out = []
    for name in (KIT_CONSTRAINT_TEMPLATE, "mpw_" + KIT_CONSTRAINT_TEMPLATE):
        m = re.search(r"lu_table_template\s*\(\s*%s\s*\)\s*\{(.*?)\}" % name, text, re.S)
        if not m:
            raise RuntimeError("no template %s in %s" % (name, path))
        for k in ("index_1", "index_2"):
            mm = re.search(k + r'\s*\(\s*"([^"]*)"\s*\)', m.group(1))
            if mm:
                out.append([float(x) for x in mm.group(1).split(",")])
    if len(out) != 3 or out[0] != out[1] or out[0] != out[2] or len(out[0]) != 4:
        raise RuntimeError("the kit's constraint templates are not one 4-point index")
    return out[0]


def axes():
    """(delay slews, loads, constraint slews): ns, pF, ns."""
    slews, loads = kit_indices()
    return ([slews[i] for i in SLEW_PICK], [loads[i] for i in LOAD_PICK],
            kit_constraint_index())
