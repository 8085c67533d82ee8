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

# Table axes: a subset of the kit's own input-slew and load indices, read
# from the kit's typ Liberty (template TIMING_DELAY_7x7ds1).  Positions in
# the kit's 7-point indices:
#   input slews 0, 3, 5 -> 0.0186, 0.3294, 1.263 ns (covers the block's
#                          1.00 ns max transition, eslice specification,
#                          section 9)
#   loads       0, 2, 4 -> 0.001, 0.039, 0.108 pF
# The same three slews index the setup, hold and min_pulse_width tables.
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"
SLEW_PICK = (0, 3, 5)
LOAD_PICK = (0, 2, 4)

# Load on Q while setup, hold, min pulse width and pin capacitance are
# measured: the smallest load index of the subset.
CONSTRAINT_LOAD_POS = 0
# Input slew of the edges that measure input pin capacitance: the smallest
# slew index of the subset.
PINCAP_SLEW_POS = 0

# Searches (setup, hold, min pulse width): a bracket whose low end must
# fail and whose high end must pass (both simulated first), then a fixed
# count of bisection steps, set before the run from the bracket width so
# that the last bracket is under RESOLUTION_NS or RESOLUTION_REL of the
# larger input slew of the search, whichever is larger.  The value written
# is the high (passing) end of the last bracket.
RESOLUTION_NS = 0.002
RESOLUTION_REL = 0.01

# Pass criteria of one latch capture (documented in the Liberty header).
# The sample time is SAMPLE_AFTER ns (per corner) after E has fallen below
# CLOSED_FRAC of the supply and every D edge has passed 1 - CLOSED_FRAC of
# its swing.
#  setup: Q is within SETTLE_FRAC of the new value's rail at the sample
#         time, and Q's 50 % crossing toward the new value lies no later
#         than PUSHOUT x (the D->Q delay with E held open) after D's 50 %
#         point.
#  hold:  Q never crosses 50 % toward the new value from the first edge of
#         the phase to the sample time, and is within SETTLE_FRAC of the
#         old value's rail at the sample time.
#  min pulse width: Q is within SETTLE_FRAC of the new value's rail at the
#         sample time after the E pulse.
SETTLE_FRAC = 0.10
CLOSED_FRAC = 0.10
SAMPLE_AFTER = {"typ": 0.3, "slow": 0.5}
PUSHOUT = 1.10

# Transient settings: the largest time step (ns) of the delay runs, of the
# pin capacitance run (a charge, read as an integral) and of the search
# runs (setup, hold, pulse width), where only pass or fail is read (their
# values moved by under 2 ps against 5 ps steps, typ, development runs
# under build/chardev).  Each input edge is a PWL source whose points are
# breakpoints, so steps are fine on input edges.
TMAX_NS = 0.005
TMAX_SEARCH_NS = 0.04
TMAX_PINCAP_NS = 0.025

# Write wait: time (ns) with E high after D has settled, so that the latch
# holds D before the next event; checked on Q in every phase.
WRITE_WAIT = {"typ": 0.35, "slow": 0.6}
# Time (ns) left after an edge for the output to settle before the next
# event of a delay phase, per pF of load plus a fixed part; checked.
DELAY_SETTLE_FIXED = {"typ": 0.5, "slow": 0.8}
DELAY_SETTLE_PER_PF = {"typ": 12.0, "slow": 20.0}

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


def axes():
    slews, loads = kit_indices()
    return ([slews[i] for i in SLEW_PICK], [loads[i] for i in LOAD_PICK])
