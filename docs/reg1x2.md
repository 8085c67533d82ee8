# reg1x2 and the block

## reg1x2

The two-bit macro: one word of two dice_latch slices (see
[dice_latch.md](dice_latch.md)) sharing the word line E.  Built by

    eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch

![reg1x2](reg1x2.png)

The macro as the main job (`make`) builds it, drawn by
`scripts/render_png.py` (KLayout with the kit's layer properties,
`sg13g2.lyp`, where it lies under `$PDK_ROOT`) from
`build/reg1x2/reg1x2.gds`; `make docs` draws the same picture here.  The
layers shown are those of the dice_latch picture; the kit's colours on a
black background.

- Bit 0 on the left, bit 1 mirrored beside it, so that the two slices
  abut as in the slice's abutment array.
- E: the slices' Metal1 track T0, shared by abutment, brought to the
  macro's lower edge on Metal2.  D[1:0] (the bit lines) and Q[1:0] (the
  output straps) run to the lower edge on Metal2.
- VDD and VSS: Metal3 straps (red) over the slice rails, joined to them
  through Via1/Via2 stacks; the supply enters on Metal3 only (eslice
  specification, section 3).
- The boundary adds one Metal1 pitch above and below the slices for the
  NWell overhang and the rails (`tcl/eslice/tile.tcl`).

Size: 31.68 um x 5.46 um, the LEF block abstract's SIZE
(`views/lef/reg1x2.lef`, written by `eslice::views reg1x2` and compared
with the rebuilt one by check 7.7).  Its views are those of dice_latch,
with the LEF written as a block (CLASS BLOCK); its checks are 7.1 to 7.8
(7.9 and 7.10 are slice checks).

## The block

The block of check 7.11 (eslice specification, section 7): reg1x2 as a
hard macro in a small OpenROAD block, driven by kit standard cells.
Built by `eslice::block::build reg1x2` (OpenROAD-flow-scripts on
`flow/block/config.mk`, published to `build/block/`), checked by
`eslice::check block`; both run in `make`.

![the block](block.png)

The block as the main job builds it, drawn by `scripts/render_png.py
--wiring` from `build/block/block.gds` (the flow's merged GDS, top cell
`eslice_block`): its wiring only, each layer as an outline in the kit's
colours (the devices of the standard cells are too small to see at this
width).  Seen: the power rings and straps on the top metals (orange) round
the core, the Metal1 rails of the standard-cell rows (blue), the cells'
boundaries (dotted), the macro reg1x2 near the middle of the core with
its Metal3 supply straps, the signal routing near it, and the pins on the
die's edge.

- `flow/block/eslice_block.v`: kit flip-flops (sg13g2_dfrbpq_1) launch
  the data and the write enable of one reg1x2 instance and capture its
  outputs; the latch enable is E = ~CLK & we_q, so that OpenSTA times
  the latch against the clock.
- `flow/block/config.mk`: a 140 um x 140 um die with its core from 20 um
  to 120 um; `flow/block/macro_place.tcl` places the macro at (60.00,
  56.70) um, R0.
- Sign-off (7.11, `tcl/eslice/checks/block.tcl`): the SDC and the
  corner table against eslice specification, section 9; the kit DRC
  (`run_drc.py`) on the merged GDS; the kit's KLayout LVS (`run_lvs.py`)
  against the block's CDL; OpenSTA on the routed netlist with its SPEF at
  typ and slow.  `make` prints one line per check with its figures.
