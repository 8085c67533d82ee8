"""Liberty writer of the characterizer.

The file follows the kit's own Liberty (sg13g2_stdcell_typ_1p20V_25C and
its sg13g2_dlhq_1 entry): the same units, default thresholds, an
operating_conditions group and library name per corner, the latch group
and its Q function, setup_falling and hold_falling tables on D against
the enable, and a min_pulse_width table on the enable.  Multi-bit cells
write their buses as bus groups of per-bit pins and a latch_bank.
"""

import chardefs
import measure


def num(x):
    measure.finite(x, "Liberty value")
    s = "%.6g" % x
    return "0" if s in ("-0", "0") else s


def row(vals):
    return ", ".join(num(v) for v in vals)


class Writer:
    def __init__(self):
        self.lines = []
        self.ind = 0

    def w(self, text):
        self.lines.append("  " * self.ind + text)

    def attr(self, k, v):
        self.w("%s : %s;" % (k, v))

    def open(self, head):
        self.w(head + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self.w("}")

    def table(self, name, template, idx1, idx2, values):
        self.open("%s (%s)" % (name, template))
        self.w('index_1 ("%s");' % row(idx1))
        if idx2 is not None:
            self.w('index_2 ("%s");' % row(idx2))
        if idx2 is None:
            self.w('values ("%s");' % row(values))
        else:
            self.w("values ( \\")
            for i, r in enumerate(values):
                self.w('  "%s"%s' % (row(r), ", \\" if i < len(values) - 1 else " \\"))
            self.w(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def when_string(cell, state):
    e, ds, qs = state
    terms = []
    for i, (d, q) in enumerate(cell.bits):
        terms.append(("" if ds[i] else "!") + d)
    terms.append(("" if e else "!") + cell.enable)
    for i, (d, q) in enumerate(cell.bits):
        terms.append(("" if qs[i] else "!") + q)
        if cell.qn[i]:
            terms.append(("!" if qs[i] else "") + cell.qn[i])
    return "&".join(terms)


def pin_caps(entries):
    """Capacitance entries of a pin from its measured edges
    {"rise": [(pF, slew index, state)...], "fall": [...]}
    (docs/characterization.md, section 9): rise_capacitance the greatest of
    the rising edges over every state and slew, fall_capacitance the least
    of the falling edges (as the kit's D and enable pins on its latches,
    whose fall_capacitance is the least of its range), each range the least
    and the greatest of its edges, and capacitance the mean of rise and
    fall, as in the kit's Liberty.  Returns (capacitance, rise, (rise
    least, rise greatest), fall, (fall least, fall greatest))."""
    r = [x for x, _, _ in entries["rise"]]
    f = [x for x, _, _ in entries["fall"]]
    rlo, rhi = measure.worst(r, largest=False), measure.worst(r, largest=True)
    flo, fhi = measure.worst(f, largest=False), measure.worst(f, largest=True)
    return ((rhi + flo) / 2, rhi, (rlo, rhi), flo, (flo, fhi))


def greatest_load(loads):
    """max_capacitance: the greatest load characterized."""
    return measure.worst(loads, largest=True)


def least_load(loads):
    """min_capacitance: the least load characterized."""
    return measure.worst(loads, largest=False)


def greatest_slew(slews):
    """max_transition: the greatest input slew characterized."""
    return measure.worst(slews, largest=True)


def write(path, cell, cname, axes, res, header, area=None):
    slews, loads, cslews = axes
    c = chardefs.CORNERS[cname]
    libname = "%s_%s" % (cell.name, c["tag"])
    maxcap = greatest_load(loads)
    maxtran = greatest_slew(slews + cslews)
    W = Writer()
    W.lines.append("/*")
    for l in header.rstrip("\n").split("\n"):
        W.lines.append(" " + l if l else "")
    W.lines.append("*/")
    W.open("library (%s)" % libname)
    W.attr("comment", '"eslice %s, %s corner (eslice specification, section 9)"'
           % (cell.name, cname))
    W.attr("delay_model", "table_lookup")
    W.w("capacitive_load_unit (1,pf);")
    W.attr("current_unit", '"1uA"')
    W.attr("leakage_power_unit", '"1pW"')
    W.attr("pulling_resistance_unit", '"1kohm"')
    W.attr("time_unit", '"1ns"')
    W.attr("voltage_unit", '"1V"')
    W.attr("default_cell_leakage_power", "0")
    W.attr("default_fanout_load", "1")
    W.attr("default_inout_pin_cap", "0.006")
    W.attr("default_input_pin_cap", "0.006")
    W.attr("default_leakage_power_density", "0")
    W.attr("default_max_capacitance", num(maxcap))
    W.attr("default_max_fanout", "8")
    W.attr("default_max_transition", num(maxtran))
    W.attr("default_output_pin_cap", "0")
    W.attr("in_place_swap_mode", "match_footprint")
    W.attr("input_threshold_pct_fall", num(chardefs.DELAY_PCT))
    W.attr("input_threshold_pct_rise", num(chardefs.DELAY_PCT))
    W.attr("nom_process", num(c["process"]))
    W.attr("nom_temperature", num(c["temp"]))
    W.attr("nom_voltage", num(c["vdd"]))
    W.attr("output_threshold_pct_fall", num(chardefs.DELAY_PCT))
    W.attr("output_threshold_pct_rise", num(chardefs.DELAY_PCT))
    W.attr("slew_derate_from_library", "1")
    W.attr("slew_lower_threshold_pct_fall", num(chardefs.SLEW_LO_PCT))
    W.attr("slew_lower_threshold_pct_rise", num(chardefs.SLEW_LO_PCT))
    W.attr("slew_upper_threshold_pct_fall", num(chardefs.SLEW_HI_PCT))
    W.attr("slew_upper_threshold_pct_rise", num(chardefs.SLEW_HI_PCT))
    W.open("operating_conditions (%s)" % libname)
    W.attr("process", num(c["process"]))
    W.attr("temperature", num(c["temp"]))
    W.attr("voltage", num(c["vdd"]))
    W.close()
    W.attr("default_operating_conditions", libname)
    n = len(slews)
    m = len(loads)
    nc = len(cslews)
    tdelay = "TIMING_DELAY_%dx%d" % (n, m)
    tpower = "POWER_%dx%d" % (n, m)
    tpassive = "passive_POWER_%dx1" % n
    tcons = "CONSTRAINT_%dx%d" % (nc, nc)
    tmpw = "mpw_CONSTRAINT_%dx%d" % (nc, nc)
    W.open("lu_table_template (%s)" % tcons)
    W.attr("variable_1", "constrained_pin_transition")
    W.attr("variable_2", "related_pin_transition")
    W.w('index_1 ("%s");' % row(cslews))
    W.w('index_2 ("%s");' % row(cslews))
    W.close()
    W.open("power_lut_template (%s)" % tpower)
    W.attr("variable_1", "input_transition_time")
    W.attr("variable_2", "total_output_net_capacitance")
    W.w('index_1 ("%s");' % row(slews))
    W.w('index_2 ("%s");' % row(loads))
    W.close()
    W.open("lu_table_template (%s)" % tdelay)
    W.attr("variable_1", "input_net_transition")
    W.attr("variable_2", "total_output_net_capacitance")
    W.w('index_1 ("%s");' % row(slews))
    W.w('index_2 ("%s");' % row(loads))
    W.close()
    W.open("lu_table_template (%s)" % tmpw)
    W.attr("variable_1", "constrained_pin_transition")
    W.w('index_1 ("%s");' % row(cslews))
    W.close()
    W.open("power_lut_template (%s)" % tpassive)
    W.attr("variable_1", "input_transition_time")
    W.w('index_1 ("%s");' % row(slews))
    W.close()
    for bus, (bfrom, bto) in sorted(cell.buses.items()):
        W.open("type (bus_%s_%d_%d)" % (bus, bfrom, bto))
        W.attr("base_type", "array")
        W.attr("data_type", "bit")
        W.attr("bit_width", "%d" % (abs(bfrom - bto) + 1))
        W.attr("bit_from", "%d" % bfrom)
        W.attr("bit_to", "%d" % bto)
        W.attr("downto", "true" if bfrom >= bto else "false")
        W.close()

    W.open("cell (%s)" % cell.name)
    if area is not None:
        W.attr("area", num(area))
    leak = res["leak"]
    W.attr("cell_leakage_power", num(sum(p for _, p in leak) / len(leak)))
    for state, p in leak:
        W.open("leakage_power ()")
        W.attr("value", num(p))
        W.attr("when", '"%s"' % when_string(cell, state))
        W.close()

    def busof(pin):
        base = pin.split("[")[0]
        return base if base in cell.buses else None

    def out_pin(i, role, pin, inverted):
        d, q = cell.bits[i]
        W.open("pin (%s)" % pin)
        W.attr("direction", '"output"')
        if busof(pin) is None:
            W.attr("function", '"IQN"' if inverted else '"IQ"')
        W.attr("min_capacitance", num(least_load(loads)))
        W.attr("max_capacitance", num(maxcap))
        arcs = (("dq", d, "negative_unate" if inverted else "positive_unate", "combinational"),
                ("eq", cell.enable, "non_unate", "rising_edge"))
        for kind, rel, sense, ttype in arcs:
            W.open("timing ()")
            W.attr("related_pin", '"%s"' % rel)
            if kind == "eq":
                W.attr("sdf_edges", "start_edge")
            W.attr("timing_sense", sense)
            W.attr("timing_type", ttype)
            tab = res[kind][role]
            for edge in ("rise", "fall"):
                for j, name in ((0, "cell_%s" % edge), (1, "%s_transition" % edge)):
                    vals = [[tab[edge][(si, li)][j] for li in range(m)] for si in range(n)]
                    W.table(name, tdelay, slews, loads, vals)
            W.close()
        for kind, rel, sense, ttype in arcs:
            W.open("internal_power ()")
            W.attr("related_pin", '"%s"' % rel)
            tab = res[kind][role]
            for edge in ("rise", "fall"):
                vals = [[tab[edge][(si, li)][2] for li in range(m)] for si in range(n)]
                W.table("%s_power" % edge, tpower, slews, loads, vals)
            W.close()
        W.close()

    def in_attrs(pin):
        W.attr("max_transition", num(maxtran))
        cap, capr, rr, capf, fr = pin_caps(res["cap"][pin])
        W.attr("capacitance", num(cap))
        W.attr("rise_capacitance", num(capr))
        W.w("rise_capacitance_range (%s, %s);" % (num(rr[0]), num(rr[1])))
        W.attr("fall_capacitance", num(capf))
        W.w("fall_capacitance_range (%s, %s);" % (num(fr[0]), num(fr[1])))

    def in_power(pin):
        for when, tab in sorted(res["pinpower"][pin].items()):
            W.open("internal_power ()")
            W.attr("when", '"%s"' % when)
            for edge in ("rise", "fall"):
                W.table("%s_power" % edge, tpassive, slews, None,
                        [tab[edge][si] for si in range(n)])
            W.close()

    def in_pin(i):
        d, q = cell.bits[i]
        W.open("pin (%s)" % d)
        W.attr("direction", '"input"')
        in_attrs(d)
        for kind, ttype in (("hold", "hold_falling"), ("setup", "setup_falling")):
            W.open("timing ()")
            W.attr("related_pin", '"%s"' % cell.enable)
            W.attr("sdf_edges", "both_edges")
            W.attr("timing_type", ttype)
            for v1, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                tab = res[kind][i][v1]
                vals = [[tab[(di, ei)] for ei in range(nc)] for di in range(nc)]
                W.table(name, tcons, cslews, cslews, vals)
            W.close()
        in_power(d)
        W.close()

    # outputs, then inputs, then the enable, as the kit's latch entries
    units = []
    for i, (d, q) in enumerate(cell.bits):
        units.append(("q", i, q, "q%d" % i, False))
    if any(cell.qn):
        for i in range(cell.nbits):
            units.append(("q", i, cell.qn[i], "qn%d" % i, True))
    for i, (d, q) in enumerate(cell.bits):
        units.append(("d", i, d, None, False))
    done = set()
    for kind, i, pin, role, inv in units:
        emit = (lambda i=i, pin=pin, role=role, inv=inv: out_pin(i, role, pin, inv)) \
            if kind == "q" else (lambda i=i: in_pin(i))
        bus = busof(pin)
        if bus is None:
            emit()
            continue
        if bus in done:
            continue
        done.add(bus)
        bfrom, bto = cell.buses[bus]
        W.open("bus (%s)" % bus)
        W.attr("bus_type", "bus_%s_%d_%d" % (bus, bfrom, bto))
        W.attr("direction", '"output"' if kind == "q" else '"input"')
        if kind == "q":
            W.attr("function", '"IQN"' if inv else '"IQ"')
        for k2, i2, pin2, role2, inv2 in units:
            if k2 == kind and busof(pin2) == bus:
                if kind == "q":
                    out_pin(i2, role2, pin2, inv2)
                else:
                    in_pin(i2)
        W.close()
    W.open("pin (%s)" % cell.enable)
    W.attr("clock", "true")
    W.attr("direction", '"input"')
    in_attrs(cell.enable)
    W.open("timing ()")
    W.attr("related_pin", '"%s"' % cell.enable)
    W.attr("timing_type", "min_pulse_width")
    W.table("rise_constraint", tmpw, cslews, None, [res["mpw"][ei] for ei in range(nc)])
    W.close()
    in_power(cell.enable)
    W.close()
    dbus = busof(cell.bits[0][0])
    if cell.nbits == 1:
        W.open('latch ("IQ","IQN")')
    else:
        if dbus is None:
            raise RuntimeError("a multi-bit cell needs its D and Q pins in buses")
        W.open('latch_bank ("IQ","IQN",%d)' % cell.nbits)
    W.attr("data_in", '"%s"' % (cell.bits[0][0] if cell.nbits == 1 else dbus))
    W.attr("enable", '"%s"' % cell.enable)
    W.close()
    W.close()
    W.close()
    text = W.text()
    with open(path, "w") as fh:
        fh.write(text)
    return text
