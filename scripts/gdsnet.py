"""Connectivity of the kit's conducting layers in a GDS, for the KLayout
scripts of the checks (lef_pins.py: LEF pins on their nets; node_spacing.py:
the diffusion of each storage node).

GDS layer numbers of ihp-sg13g2 (drawing purpose 0), as in the kit's
layer properties (libs.tech/klayout/tech/sg13g2.lyp).
"""
import klayout.db as db

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
          "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
CUTS = [("Metal1", 19, "Metal2"), ("Metal2", 29, "Metal3"),
        ("Metal3", 49, "Metal4"), ("Metal4", 66, "Metal5"),
        ("Metal5", 125, "TopMetal1"), ("TopMetal1", 133, "TopMetal2")]
ACTIV, GATPOLY, CONT = 1, 5, 6
TEXT_PURPOSES = (0, 2, 25)      # drawing, pin, text


def connectivity(layout, top):
    """A LayoutToNetlist of TOP with the kit's conducting layers: Activ
    outside the gates (source/drain diffusion), GatPoly, Cont, the metals
    and the vias.  Returns (l2n, metal regions by GDS layer number, every
    conductor's region by GDS layer number, the source/drain region)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regs = {}
    conductors = {}

    def mk(num_, name):
        li = layout.find_layer(num_, 0)
        if li is None:
            li = layout.layer(num_, 0)   # empty layer: nothing to connect
        r = l2n.make_layer(li, name)
        conductors[num_] = r
        return r

    activ = mk(ACTIV, "activ")
    del conductors[ACTIV]                # Activ conducts only outside the gates
    poly = mk(GATPOLY, "gatpoly")
    cont = mk(CONT, "cont")
    sd = activ - poly
    l2n.register(sd, "sd")
    for name, n in METALS.items():
        regs[n] = mk(n, name)
    for r in [sd, poly, cont] + list(regs.values()):
        l2n.connect(r)
    l2n.connect(sd, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, regs[METALS["Metal1"]])
    for lo, via, hi in CUTS:
        v = mk(via, "via%d" % via)
        l2n.connect(v)
        l2n.connect(regs[METALS[lo]], v)
        l2n.connect(v, regs[METALS[hi]])
    l2n.extract_netlist()
    return l2n, regs, conductors, sd
