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
    return "&".join(terms)


def pin_caps(entries):
    """(capacitance, rise_capacitance, fall_capacitance) of a pin from its
    measured edges {"rise": [(pF, state)...], "fall": [...]}: rise and fall
    are the greatest over the states (the worst load on a driver), and
    capacitance is their mean, as in the kit's Liberty."""
    capr = measure.worst([x for x, _ in entries["rise"]], largest=True)
    capf = measure.worst([x for x, _ in entries["fall"]], largest=True)
    return (capr + capf) / 2, capr, capf


def write(path, cell, cname, slews, loads, res, header, area=None):
    c = chardefs.CORNERS[cname]
    libname = "%s_%s" % (cell.name, c["tag"])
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
    W.attr("default_max_capacitance", num(max(loads)))
    W.attr("default_max_fanout", "8")
    W.attr("default_max_transition", num(max(slews)))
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
    tdelay = "TIMING_DELAY_%dx%d" % (n, m)
    tcons = "CONSTRAINT_%dx%d" % (n, n)
    tmpw = "mpw_CONSTRAINT_%d" % n
    W.open("lu_table_template (%s)" % tdelay)
    W.attr("variable_1", "input_net_transition")
    W.attr("variable_2", "total_output_net_capacitance")
    W.w('index_1 ("%s");' % row(slews))
    W.w('index_2 ("%s");' % row(loads))
    W.close()
    W.open("lu_table_template (%s)" % tcons)
    W.attr("variable_1", "constrained_pin_transition")
    W.attr("variable_2", "related_pin_transition")
    W.w('index_1 ("%s");' % row(slews))
    W.w('index_2 ("%s");' % row(slews))
    W.close()
    W.open("lu_table_template (%s)" % tmpw)
    W.attr("variable_1", "constrained_pin_transition")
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

    def out_pin(i):
        d, q = cell.bits[i]
        W.open("pin (%s)" % q)
        W.attr("direction", '"output"')
        if busof(q) is None:
            W.attr("function", '"IQ"')
        W.attr("min_capacitance", num(min(loads)))
        W.attr("max_capacitance", num(max(loads)))
        for kind, rel, sense, ttype in (("dq", d, "positive_unate", "combinational"),
                                        ("eq", cell.enable, "non_unate", "rising_edge")):
            W.open("timing ()")
            W.attr("related_pin", '"%s"' % rel)
            if kind == "eq":
                W.attr("sdf_edges", "start_edge")
            W.attr("timing_sense", sense)
            W.attr("timing_type", ttype)
            tab = res[kind][i]
            for edge in ("rise", "fall"):
                for j, name in ((0, "cell_%s" % edge), (1, "%s_transition" % edge)):
                    vals = [[tab[edge][(si, li)][j] for li in range(m)] for si in range(n)]
                    W.table(name, tdelay, slews, loads, vals)
            W.close()
        W.close()

    def cap_attrs(pin):
        cap, capr, capf = pin_caps(res["cap"][pin])
        W.attr("capacitance", num(cap))
        W.attr("rise_capacitance", num(capr))
        W.attr("fall_capacitance", num(capf))

    def in_pin(i):
        d, q = cell.bits[i]
        W.open("pin (%s)" % d)
        W.attr("direction", '"input"')
        W.attr("max_transition", num(max(slews)))
        cap_attrs(d)
        for kind, ttype in (("hold", "hold_falling"), ("setup", "setup_falling")):
            W.open("timing ()")
            W.attr("related_pin", '"%s"' % cell.enable)
            W.attr("sdf_edges", "both_edges")
            W.attr("timing_type", ttype)
            for v1, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                tab = res[kind][i][v1]
                vals = [[tab[(di, ei)] for ei in range(n)] for di in range(n)]
                W.table(name, tcons, slews, slews, vals)
            W.close()
        W.close()

    # outputs, then inputs, then the enable, as the kit's dlhq entry
    done = set()
    for kind in ("q", "d"):
        for i, (d, q) in enumerate(cell.bits):
            pin = q if kind == "q" else d
            bus = busof(pin)
            if bus is None:
                (out_pin if kind == "q" else in_pin)(i)
                continue
            if bus in done:
                continue
            done.add(bus)
            bfrom, bto = cell.buses[bus]
            W.open("bus (%s)" % bus)
            W.attr("bus_type", "bus_%s_%d_%d" % (bus, bfrom, bto))
            W.attr("direction", '"output"' if kind == "q" else '"input"')
            if kind == "q":
                W.attr("function", '"IQ"')
            for j, (dj, qj) in enumerate(cell.bits):
                if busof(qj if kind == "q" else dj) == bus:
                    (out_pin if kind == "q" else in_pin)(j)
            W.close()
    W.open("pin (%s)" % cell.enable)
    W.attr("clock", "true")
    W.attr("direction", '"input"')
    W.attr("max_transition", num(max(slews)))
    cap_attrs(cell.enable)
    W.open("timing ()")
    W.attr("related_pin", '"%s"' % cell.enable)
    W.attr("timing_type", "min_pulse_width")
    W.table("rise_constraint", tmpw, slews, None, [res["mpw"][ei] for ei in range(n)])
    W.close()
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
