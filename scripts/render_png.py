#!/usr/bin/env python3
"""A PNG picture of one cell of the build, drawn by KLayout with the kit's
layer properties (colours and stipples of sg13g2.lyp, read where it lies
under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/).

    render_png.py [--wiring] GDS TOPCELL LYP OUT.png [WIDTH]

Draws TOPCELL of GDS with every level of its hierarchy, on the black
background the kit's colours are made for, WIDTH pixels wide (default
1000) and as high as the cell's aspect asks, and writes OUT.png.

Only the layers a reader needs to see the devices, the rails and the pins
are shown (SHOWN below, by the kit's layer names): Activ, GatPoly, Cont,
NWell and pSD for the devices; Metal1 to Metal5, TopMetal1 and TopMetal2
with their vias for the wiring and rails; the pin shapes and text labels
of each metal; the prBoundary.  The kit's other layers are left out.

--wiring, for a block: the devices of its standard cells are too small to
see at this width, and their stipples and the cells' Metal1 labels make
the picture large (149 kB for build/block/block.gds of `make` drawn
without --wiring at 1000 pixels, against 46 kB with it), so only the
wiring is shown (WIRING: SHOWN less NOT_WIRING, the device layers and
Metal1.text), every layer drawn as an outline (the kit's colours, no
stipple).

Fails closed, with a message that starts "render_png:" and exit status 1:
a missing or unreadable GDS, no cell TOPCELL, a missing layer properties
file, one that does not name every layer of SHOWN (another kit's file or
a garbled one), a picture in which no pixel differs from the background,
and a PNG that was not written.  OUT.png is written under a temporary
name and renamed only when it is complete and judged, and an OUT.png of
an earlier run is removed first, so a failed run leaves no picture.
Prints, on success:

    PICTURE OUT.png WIDTHxHEIGHT BYTES bytes DRAWN% drawn
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# The kit's layer names (the <name> entries of sg13g2.lyp) shown in the
# picture; every other layer is hidden.
SHOWN = (
    "NWell.drawing", "pSD.drawing", "Activ.drawing", "GatPoly.drawing",
    "Cont.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text", "Via1.drawing",
    "Metal2.drawing", "Metal2.pin", "Metal2.text", "Via2.drawing",
    "Metal3.drawing", "Metal3.pin", "Metal3.text", "Via3.drawing",
    "Metal4.drawing", "Metal4.pin", "Metal4.text", "Via4.drawing",
    "Metal5.drawing", "Metal5.pin", "Metal5.text", "TopVia1.drawing",
    "TopMetal1.drawing", "TopMetal1.pin", "TopMetal1.text", "TopVia2.drawing",
    "TopMetal2.drawing", "TopMetal2.pin", "TopMetal2.text",
    "prBoundary.boundary",
)
NOT_WIRING = ("NWell.drawing", "pSD.drawing", "Activ.drawing", "GatPoly.drawing",
           "Cont.drawing", "Metal1.text")
WIRING = tuple(n for n in SHOWN if n not in NOT_WIRING)
HOLLOW = 1              # the dither pattern index of an outline
BACKGROUND = 0x000000   # RGB; the kit's colours are drawn for a dark view
DEFAULT_WIDTH = 1000    # pixels
MIN_WIDTH = 100
MAX_WIDTH = 4000


def fail(msg):
    print("render_png: " + msg, file=sys.stderr)
    sys.exit(1)


def show_only(view, wiring):
    """Hide every layer but SHOWN (WIRING, as outlines, when WIRING is
    true); every name of SHOWN must be in the layer properties.  Returns
    the number of layers shown."""
    found = set()
    shown = WIRING if wiring else SHOWN
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        name = lp.name
        new = lp.dup()
        new.visible = name in shown
        # Outlines and stipples as the kit draws them (outlines only for
        # the wiring view); no transparency so that the picture has few
        # colours and stays small.
        new.transparent = False
        if wiring:
            new.dither_pattern = HOLLOW
        view.set_layer_properties(it, new)
        if name in SHOWN:
            found.add(name)
        it.next()
    missing = [n for n in SHOWN if n not in found]
    if missing:
        fail("the layer properties do not name %d of the layers to show (%s); "
             "not the kit's sg13g2.lyp?" % (len(missing), ", ".join(missing[:4])))
    return len(found)


def drawn_fraction(pixels, width, height):
    """The fraction of pixels that differ from the background."""
    bg = BACKGROUND & 0xFFFFFF
    n = 0
    for y in range(height):
        for x in range(width):
            if (pixels.pixel(x, y) & 0xFFFFFF) != bg:
                n += 1
    return n / float(width * height)


def render(gds, top, lyp, out, width, wiring):
    # A picture of an earlier run is never left to pass for this one's.
    for f in (out, out + ".tmp"):
        if os.path.exists(f):
            os.remove(f)
    if not os.path.isfile(gds):
        fail("no GDS %s" % gds)
    if not os.path.isfile(lyp):
        fail("no layer properties file %s" % lyp)
    view = lay.LayoutView()
    try:
        index = view.load_layout(gds, True)
    except Exception as exc:  # an unreadable GDS fails, never a blank picture
        fail("cannot read %s: %s" % (gds, exc))
    layout = view.cellview(index).layout()
    if not layout.has_cell(top):
        fail("no cell %s in %s" % (top, gds))
    cell = layout.cell(top)
    view.select_cell(cell.cell_index(), index)
    try:
        view.load_layer_props(lyp)
    except Exception as exc:
        fail("cannot read the layer properties %s: %s" % (lyp, exc))
    show_only(view, wiring)
    view.set_config("background-color", "#%06x" % BACKGROUND)
    view.set_config("text-visible", "true")
    # No grid and no scale ruler: a picture of a cell without a shown
    # layer is then background only, and is refused.
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("cell %s of %s is empty" % (top, gds))
    # A margin of 2 % around the cell, so that edges on the bounding box
    # are seen.
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(1, int(round(width * box.height() / box.width())))
    view.zoom_box(box)
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0.0, box)
    drawn = drawn_fraction(pixels, width, height)
    if drawn <= 0.0:
        fail("the picture of %s is empty: every pixel is background "
             "(no shown layer in the cell?)" % top)
    tmp = out + ".tmp"
    pixels.write_png(tmp)
    if not os.path.isfile(tmp) or os.path.getsize(tmp) == 0:
        fail("KLayout wrote no PNG %s" % tmp)
    os.replace(tmp, out)
    print("PICTURE %s %dx%d %d bytes %.1f%% drawn"
          % (out, width, height, os.path.getsize(out), 100.0 * drawn))


def main(argv):
    args = argv[1:]
    wiring = bool(args) and args[0] == "--wiring"
    if wiring:
        args = args[1:]
    if len(args) not in (4, 5):
        fail("usage: render_png.py [--wiring] GDS TOPCELL LYP OUT.png [WIDTH]")
    gds, top, lyp, out = args[:4]
    width = DEFAULT_WIDTH
    if len(args) == 5:
        try:
            width = int(args[4])
        except ValueError:
            fail("WIDTH '%s' is not a whole number" % args[4])
        if not MIN_WIDTH <= width <= MAX_WIDTH:
            fail("WIDTH %d is outside %d to %d pixels" % (width, MIN_WIDTH, MAX_WIDTH))
    if not out.endswith(".png"):
        fail("the picture's name %s does not end in .png" % out)
    render(gds, top, lyp, out, width, wiring)


if __name__ == "__main__":
    main(sys.argv)
