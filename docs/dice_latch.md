# dice_latch

A DICE latch slice for IHP SG13G2, transparent while E is high (eslice
specification, section 4).  Pins D, E, Q, VDD, VSS, in this order in every
`.subckt` line.  Built by

    eslice::leaf dice_latch -wn 0.30 -wp 0.45

![dice_latch](dice_latch.png)

The slice as the main job (`make`) builds it, drawn by
`scripts/render_png.py` (KLayout with the kit's layer properties,
`sg13g2.lyp`, where it lies under `$PDK_ROOT`) from
`build/dice_latch/dice_latch.gds`; `make docs` draws the same picture
here.  Shown: NWell and pSD, Activ (green), GatPoly (red-brown), Cont,
Metal1 (blue: the VDD rail along the top, VSS along the bottom, the
channel tracks), Via1, Metal2 (grey), Via2, Metal3 (red), the pin shapes
and labels, and the cell boundary; the kit's colours on a black
background.  Below, its 2x2 abutment array (the one check 7.1 runs the
kit DRC on: the slice, mirrored in x, in y and in both, abutted on all
four sides), drawn the same way from
`build/dice_latch/check/drc/dice_latch_abut2x2.gds`.

![dice_latch 2x2 abutment array](dice_latch_abut2x2.png)

The two-bit macro built from it and the block around that macro are in
[reg1x2.md](reg1x2.md).

## Options

| option | meaning | default | accepted |
|---|---|---|---|
| `-wn` | NMOS width (um) of the storage ring, the write drivers and the buffers | 0.30 | 0.30 to 0.475, on the 0.005 um grid |
| `-wp` | PMOS width (um) of the same devices | 0.45 | 0.30 to 0.615, on the 0.005 um grid |

Channel length is the kit minimum for 1.2 V devices, 0.13 um.  Below the
kit minimum width (0.15 um, the generator's `wmin`) the error names the kit
minimum; from 0.15 to 0.30 um it names the slice's own least width, 0.30 um,
because the kit generator then draws a dogbone S/D contact that moves the
contacts away from the gate and off the slice's site pitch.  The largest
widths are those that fit between the rail and the Metal1 channel tracks.

## Circuit

The schematic is `schematics/dice_latch.sch` (xschem 3.4, the kit's
symbols); its export is the CDL view.

- **Storage**: four nodes X0..X3 in a DICE ring.  X_i has a PMOS pull-up
  gated by X_(i-1) and an NMOS pull-down gated by X_(i+1) (indices mod 4).
  A stored D gives X0 = X2 = D and X1 = X3 = not D.
- **Write path, one per node.**  Node i has its own enable inverter
  (EN_i = not E) and its own write driver: an inverter from its data input
  to W_i and a transmission gate from W_i to X_i (NMOS gated by E, PMOS by
  EN_i).  The odd nodes take D itself; the even nodes take DN_i = not D from
  their own data inverter.  No single node outside the ring can open the
  write of more than one storage node.  The design notes (DICE latch) report
  that a write path shared by the four nodes flipped a sketch latch at 10 to
  16 fC on its buffered enable, and that a split path held to 500 fC (their
  runs: ngspice on schematic sketches with the kit's models, at typ =
  mos_tt 1.20 V 25 C and slow = mos_ss 1.08 V 125 C, strikes as in eslice
  specification, section 8; no run of this repository); the split path is
  what this slice draws.  Its strike figures on this layout belong to the
  hardening study, which is not built yet (see `UNMET.md`).
- **Sizes**: every ring, write and buffer device is `-wn` / `-wp` wide.  With
  all four nodes written at once, drivers as wide as the ring overwrite it.
  What shows it on the extracted cell: check 7.3 of `make`
  (`eslice::check dice_latch`, ngspice on the Magic extraction at typ and
  slow) writes 1 and 0 through E and reads them back against the Verilog
  model, and the characterizer's setup and pulse-width searches write the
  cell at every slew of its tables at both corners.  The other corners
  (mos_ff, mos_sf, mos_fs) are not run.
- **Output**: Q = not X1 through one inverter, NMOS 0.45 um and PMOS 0.90 um.
  A strike on X1 can glitch Q while the ring restores X1; the stored value
  holds.

38 devices: 19 sg13_lv_nmos and 19 sg13_lv_pmos (check 7.2 of `make` matches
all 38 between the layout and the schematic).

## Layout

One row of sites at the generator's contact-to-contact pitch (0.51 um),
left to right:

    OUT | DN0 | EN0 | column 0 | EN1 | column 1 | DN2 | EN2 | column 2 | EN3 | column 3

A column is a three-gate strip in each row (rail | data gate | W_i |
transmission gate | X_i | storage gate | rail).  The storage nodes stand 6,
8 and 6 sites apart.  Check 7.10 measures the least edge-to-edge distance
between the drain diffusions of each pair of storage nodes from the GDS
(`scripts/node_spacing.py`, run by `eslice::check dice_latch` in `make`):
2.68 um (X0-X1 and X2-X3), above the 2.0 um of eslice specification,
section 7.10; its report is `build/dice_latch/check/spacing/spacing.rpt`.

- Metal1 rails (0.44 um) centred on the lower (VSS) and upper (VDD) edges,
  with the substrate tie (Activ under pSD) and the NWell tie (Activ in
  NWell) beneath them; half of each rail lies in the slice, so mirrored
  slices share it.
- Six Metal1 tracks in the channel between the rows; Metal2 straps join
  the rows at W_i, X_i, EN_i, DN_i and Q; two Metal3 links close the ring
  (X0 to column 3, X3 to column 0).
- Pins: D is a full-height Metal2 line (a bit line), E is Metal1 track T0
  running edge to edge (a word line), Q is the output strap on Metal2, VDD
  and VSS the rails.

Size: 15.84 um x 4.62 um (33 Metal2 pitches by 11 Metal1 pitches of the
kit's technology LEF), 73.2 um2.  The kit's sg13g2_dlhq_1 is 8.16 um x
3.78 um (30.8 um2) and sg13g2_dfrbp_1 13.92 um x 3.78 um (52.6 um2)
(`sg13g2_stdcell.lef`, SIZE).

Every shared number (bit pitch, slice height, rail width, tracks, NWell
and pSD edges, guard-ring width) is in `tcl/eslice/pitch.tcl` with the
rule it comes from.

## Views

`eslice::views dice_latch` writes, into `build/dice_latch/`: the Magic
extraction (`ext/`, with parasitic capacitance for simulation and without
for LVS), the CDL (the exported schematic), the LEF cell abstract (`lef
write -pinonly`, CLASS CORE), Liberty at typ and slow (the project's
characterizer, `char/`, on the extraction: delay, transition and internal
power of E->Q and D->Q, setup and hold of D against the falling E, the
minimum pulse width of E, pin capacitance, input-pin internal power and
leakage; every entry, its tables and how it is measured are in
[characterization.md](characterization.md) and in the header of each
Liberty file), and a Verilog model whose `specify` delays come from the
typ Liberty (its `// eslice-specify:` line names the file and the table
point).  The committed copies are under `views/`.

## Beside the kit's cells

<!-- begin datasheet: written by `make docs` (scripts/datasheet.py); change the script, not this text -->
Run: `make docs`, which runs `python3 scripts/datasheet.py --libdir
views/lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`: dice_latch's
figures from its Liberty `dice_latch_typ_1p20V_25C.lib` and
`dice_latch_slow_1p08V_125C.lib` (written by `eslice::views dice_latch`,
the project's characterizer on the Magic extraction with parasitic
capacitance); the kit cells' from the kit's
`sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`
at the same corners (typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C).

Delays at input slew 0.0186 ns and load 0.039 pF; constraints at 0.0186 ns
on both pins (index points of the kit's tables).

| figure | corner | dice_latch | sg13g2_dlhq_1 | sg13g2_dfrbp_1 |
|---|---|---|---|---|
| area (um2) |  | 73.18 | 30.84 | 52.62 |
| leakage (pW, cell mean) | typ | 386.5 | 368.5 | 567.0 |
| E/GATE/CLK -> Q, rise / fall (ns) | typ | 0.317 / 0.343 | 0.261 / 0.252 | 0.292 / 0.258 |
| D -> Q transparent, rise / fall (ns) | typ | 0.343 / 0.390 | 0.287 / 0.248 | - |
| setup, D rise / fall (ns) | typ | 0.140 / 0.167 | 0.103 / 0.046 | 0.112 / 0.115 |
| hold, D rise / fall (ns) | typ | -0.140 / -0.167 | -0.095 / -0.037 | -0.056 / -0.032 |
| input capacitance D, E/GATE/CLK (pF) | typ | 0.0096, 0.0103 | 0.0023, 0.0023 | 0.0015, 0.0028 |
| leakage (pW, cell mean) | slow | 2091.9 | 1700.6 | 2633.7 |
| E/GATE/CLK -> Q, rise / fall (ns) | slow | 0.509 / 0.564 | 0.404 / 0.400 | 0.453 / 0.412 |
| D -> Q transparent, rise / fall (ns) | slow | 0.555 / 0.639 | 0.444 / 0.391 | - |
| setup, D rise / fall (ns) | slow | 0.225 / 0.264 | 0.159 / 0.076 | 0.188 / 0.183 |
| hold, D rise / fall (ns) | slow | -0.225 / -0.264 | -0.147 / -0.061 | -0.093 / -0.046 |
| input capacitance D, E/GATE/CLK (pF) | slow | 0.0093, 0.0100 | 0.0021, 0.0021 | 0.0015, 0.0026 |

What the figures say: the hardened latch is 2.4 times the area of the kit's
latch and 1.4 times that of its flip-flop; its enable-to-Q and D-to-Q
delays are 19 to 58 % longer than dlhq_1's at typ (most on D to Q falling)
and 25 to 63 % longer at slow (most on D to Q falling); its leakage is 5 %
above dlhq_1's at typ and 23 % above it at slow; its D and E pins load
their drivers 4.2 and 4.5 times as much as dlhq_1's D and GATE at typ,
because each of the four storage nodes has its own data and enable inputs.
<!-- end datasheet -->

How the characterizer's figures compare with the kit's own on kit cells
is in the correlation report (`docs/correlation.md`).  `make docs`
rewrites the section above from the committed Liberty (run it after the
Liberty is regenerated; `tests/70_datasheet.test` fails while the section
differs from what the script prints), and draws the pictures of this
page from the last `make`.
