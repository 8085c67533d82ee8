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
# CLOSED_FRAC).  At the judging time every output must be within
# SETTLE_FRAC of a rail (else the run fails: the cell has not settled);
# the rail it is at is the state the cell settled in.
#   setup passes when the cell settles in the new value;
#   hold passes when the cell settles in the old value and Q never crossed
#        50 % toward the new value between the first edge of the event and
#        the judging time (a glitch through 50 % is an output transition);
#   min pulse width passes when the pulse reaches full swing at the pin
#        (its rising edge has ended, the pin at VDD, before its falling
#        edge starts) and the cell settles in the new value, for both data
#        values.
# The option --judge-scale of char/eslice_char.py multiplies the judging
# time (the test that doubling it moves no constraint by more than 2 ps
# uses 2).
SETTLE_FRAC = 0.10
CLOSED_FRAC = 0.10
JUDGE_NS = {"typ": 1.0, "slow": 2.0}

# Largest time step of ngspice's transient (ns), per kind of deck.  Every
# input edge is a PWL polyline of about a dozen vertices, and each vertex
# is a breakpoint at which ngspice restarts with a step a tenth of the
# distance to the next one, so the step inside an edge is tied to the
# edge (a few ps on the fastest, 0.0186 ns edges); the largest step bounds
# the step between vertices of slow edges and in the cell's own response.
#   TMAX_NS: delay, transition and output-arc power decks (run twice:
#            the second run adds breakpoints a tenth of each output edge's
#            20 %-80 % time apart around that edge, found by the first);
#   TMAX_SEARCH_NS: setup, hold and pulse width decks;
#   TMAX_PIN_NS: pin capacitance and input-pin power decks.
# The option --step-scale of char/eslice_char.py multiplies all three (the
# test that halving the largest step moves no constraint by more than 2 ps
# uses 0.5).
TMAX_NS = 0.020
TMAX_SEARCH_NS = 0.020
TMAX_PIN_NS = 0.020

# Write wait: time (ns) with E high after D has settled, so that the latch
# holds D before the next event; checked on Q in every phase.
WRITE_WAIT = {"typ": 0.35, "slow": 0.6}
# Time (ns) left after an edge for the output to settle before the next
# event of a delay phase, per pF of load plus a fixed part; checked (Q
# within 2 % of its rail at the end).
DELAY_SETTLE_FIXED = {"typ": 0.5, "slow": 0.8}
DELAY_SETTLE_PER_PF = {"typ": 12.0, "slow": 20.0}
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
