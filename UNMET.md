# Unmet figures

The one list of every row, slice, view, check, study figure and fault of the
eslice specification that is not built or not met yet, and every failing
test case kept as a listed miss (eslice specification, section 12).  CI
prints it.  It is empty only when all are built and met; no release is cut
while it holds a row.

Built and checked so far: the slice dice_latch (sections 4 and 6; checks
7.1 to 7.10, 7.1 also on its 2x2 abutment array), the one-word two-bit
macro reg1x2 (7.1 to 7.8, without 7.9 and 7.10, which are slice checks),
the OpenROAD block around it (7.11) and the CI time (7.12).  Faults F2 (its
LVS part), F3, F5, F6, F7, F8, F9, F10, F11 and F12 are planted and caught
by the tests; the rest are listed below.

## Slices (section 4)

| item | section | reason |
|---|---|---|
| dice_dffr (DICE flip-flop, rising edge, asynchronous active-low reset) | 4 | not built yet; the next central slice |
| colclk (column clock driver) | 4 | not built yet |
| write-enable gate (glitch-free clock gate per word) | 4 | not built yet |
| tri-state read bit | 4 | not built yet |
| word-line driver | 4 | not built yet |
| tap slice | 4 | not built yet; dice_latch carries its own ties |
| MOS decap slice | 4 | not built yet |
| end slice with guard ring | 4 | not built yet (the guard-ring width is in the pitch file, unused) |
| corner strap slice | 4 | not built yet |
| TMR voter slice | 13 | phase 2 |

## The tile (section 5) and its interface (section 2)

| item | section | reason |
|---|---|---|
| `eslice::tile cfgreg -words 16 -bits 8 -leaf dice_dffr` | 2, 5 | needs dice_dffr and the driver, read-bit, tap, decap, end and corner slices; today a tile holds one word of dice_latch slices (reg1x2) |
| pins CLK, RESET_B, WEN[15:0], REN[15:0] | 5 | as above |
| write into the word whose WEN is high at the rising CLK edge; reset clears every bit | 5 | as above |
| read through tri-state read bits; Q held by a keeper when no REN is high | 5 | as above |
| the macro's own decap | 5 | needs the decap slice |
| wider words (at least 32 bits), other word counts | 5, 13 | phase 2; `-bits` is limited to 8 and `-words` to 1 for a dice_latch tile |

## Views (section 6)

| item | section | reason |
|---|---|---|
| every view of the slices and of the 16 x 8 tile above | 6 | those cells are not built |
| Liberty at the fast corner (mos_ff, 1.32 V, -40 C) | 9 | "later" in the specification; not characterized |

## Checks (section 7)

| item | section | reason |
|---|---|---|
| 7.1 on tapless slices between tap slices | 7.1 | no tapless or tap slice exists yet |
| 7.1 to 7.10 on dice_dffr, colclk and the other slices; 7.1, 7.2, 7.3 on the 16 x 8 tile | 7 | those cells are not built |
| sequential slices with their Liberty arcs (CI order, second group) | 7 | dice_dffr is not built |
| 7.9 and 7.10 run on dice_latch only | 7.9, 7.10 | the only slice so far (a tile is not a slice) |

## Hardening study (section 8)

| item | section | reason |
|---|---|---|
| critical charge per storage node and per node pair, both stored values, tr/tf 5/50 ps and 2/20 ps, bisection 0 to 500 fC in 13 steps, on the extracted netlist at typ | 8 | not built |
| "a DICE slice must not flip on any single-node strike on a storage node up to 500 fC" | 8 | not measured on the layout; only design sketches (design notes) |
| the same figures for sg13g2_dlhq_1 and sg13g2_dfrbp_1 | 8 | not built |
| figures of every other internal node (write path, enable, output) | 8 | not built |
| node spacing per pair from the layout | 8 | built as check 7.10 (all six pairs in build/dice_latch/check/spacing/spacing.rpt); listed here only because the study report that sets it beside the critical charges is not built |

## Supply-noise study (section 10)

| item | section | reason |
|---|---|---|
| peak supply current, peak di/dt, rail bounce, charge, over the full-word clock edge of the extracted 16 x 8 tile at typ, with the supply model of section 10 | 10 | needs the 16 x 8 tile |
| the same for the register of kit cells (dfrbp_1, lgcp_1, ebufn_2), routed and extracted | 10 | not built |
| baseline edge with every write enable low, both registers | 10 | not built |

## Corners (section 9)

| item | section | reason |
|---|---|---|
| fast corner (mos_ff, 1.32 V, -40 C) in Liberty and the block | 9 | "later" in the specification |
| -40 C to 125 C sweep of every Liberty and study figure | 9, 13 | phase 2 |

## Correlation of the characterizer with the kit (section 9)

Figures of `make correlate` (docs/correlation.md: the characterizer on the
kit's sg13g2_dlhrq_1 and sg13g2_dlhr_1 from the kit's schematic netlist,
RESET_B tied high, typ, against the kit's typ Liberty).  Target of
section 9 in brackets.

| figure | cell | error | reason |
|---|---|---|---|
| delay [2 % mean] | sg13g2_dlhrq_1 | -2.54 % mean, 5.76 % greatest (sg13g2_dlhr_1: -1.71 % mean, met) | the characterizer's delays are below the kit's at every input slew (mean -2.0 % at 0.0186 ns, -2.6 to -2.8 % at the slower slews; typ, `make correlate`): its input edges are an inverter's output (docs/characterization.md, section 2), whose shape near the switching threshold differs from the kit's edges; not tuned |
| transition [2 % mean] | sg13g2_dlhrq_1 | -2.32 % mean, 7.14 % greatest (sg13g2_dlhr_1: -1.59 % mean, met) | largest at the least load: Q rising at 0.0186 ns and 0.001 pF takes 20.6 ps against the kit's 22.2 ps; the characterizer's value is within 0.2 ps of a run with a 1 ps largest step, while its own runs with a plain 10 ps step gave 22.6 ps, so the kit's values may carry a coarser step; not established |
| setup [10 ps] | both | 16.3 and 18.7 ps mean magnitude, 83.3 and 91.3 ps greatest (characterizer below the kit) | the characterizer judges the state the cell settles in (section 9); the kit's setup lies 5 to 90 ps before the boundary at which that state flips, by most where E's slew is slow (D slew 0.0186 ns, E slew 2.5074 ns), and no single push-out criterion reproduces it (docs/characterization.md, section 6) |
| hold [10 ps] | both | 9.1 and 8.7 ps mean magnitude, 20.4 and 19.0 ps greatest | as for setup: the kit's hold lies up to 28 ps on the far side of the flip, the characterizer's at Q's first glitch through 50 % |
| min_pulse_width [10 ps] | both | +20.0 ps at E slew 1.263 ns and +40.8 ps at 2.5074 ns, on both cells (met at 0.51636 ns, +8.5 ps, and at 0.0186 ns, -5.05 and -7.83 ps) | the characterizer's pulse reaches full swing at the pin (eslice specification, section 9): its linear ramps of slew S, the kit's convention here, take S / 0.6 to reach VDD (docs/characterization.md, section 7), while the kit's widths at these slews are 1 % less, 1.650 x S: a pulse that stops just short of VDD |
| pin capacitance [5 %] | both | capacitance, rise and fall: +6.0 and +7.2 % mean, 30.2 and 31.8 % greatest; the range ends: 10.2 and 8.6 % mean magnitude, the same greatest | fall_capacitance of GATE, the least falling GATE edge, is 30 and 32 % above the kit's, which lies below every falling GATE edge measured with RESET_B high (the kit's GATE fall range is wider than any state with RESET_B high gives here); rise_capacitance (the greatest rising edge) is within -2.1 to +3.6 % of the kit's on every pin and fall_capacitance of D within 3.1 %; the rise ranges lie 5 to 11 % below the kit's (docs/characterization.md, section 9) |
| leakage [5 %] | both | 5.2 and 5.6 % mean magnitude, 5.9 and 9.4 % greatest (characterizer below the kit) | model or netlist difference not found; the characterizer counts the power of every source, inputs held high included |

The specification sets no target for internal power; the report gives its
figures (output-switching events 13.0 and 15.5 % mean magnitude below the
kit's, input pins within 3 fJ mean).

## Faults (section 11)

| fault | section | reason |
|---|---|---|
| F1 the tap slice loses its Activ under pSD | 11 | no tap slice yet |
| F2, strike part: a single-node strike on the cut latch must flip | 11 | needs the hardening study (the LVS part is caught: tests/31_lvs.test) |
| F4 the Liberty setup arc of dice_dffr halved | 11 | dice_dffr is not built |

## Test coverage of the project's own rules, not yet complete

| item | reason |
|---|---|
| each Liberty table compared with the independent benches at every index point | tests/41_libsim.test compares delays, transitions and output-arc power at the least slew with the least and the greatest load, setup, hold and pulse width at the least slews, pin capacitance and input-pin power at every slew on dice_latch at typ and at the least and the greatest slew on dice_latch at slow and on reg1x2 (where the least and the greatest capacitance of every pin lie: every pin's edges grew with the slew on dice_latch at both corners); the other points of the delay, transition, constraint and output-power tables are compared with an independent simulation only where check 7.6 re-simulates its one arc, and the input-pin power of dice_latch at the two middle slews at slow not at all |
| reg1x2's setup, hold, min_pulse_width, pin capacitance and input-pin power at the slow corner compared with the independent benches | tests/41_libsim.test compares every entry type of both bits of reg1x2 at typ and its delays, transitions, senses, edges, output-arc power and leakage at slow; every entry type of dice_latch, whose bits reg1x2 holds, at both corners; the slow constraint and input-pin benches of reg1x2 took a quarter of the file's ngspice time (96 of 381 s summed over the runs, two cores) and are left out to hold the file to about 6 minutes of CI |
| the correlation report re-made in CI | `make correlate` (the characterizer on sg13g2_dlhrq_1 and sg13g2_dlhr_1 at typ, 335 s on this machine) makes docs/correlation.md; CI does not run it, to stay within the 60 minutes of check 7.12, so a change of the characterizer reaches the report only when `make correlate` is run again |
| the characterizer's pin capacitance at the least slew against a finer step | at the 0.0186 ns slew every pin's least edges in the committed Liberty lie 1.0 to 1.25 % below the independent benches of tests/41_libsim.test (dice_latch D fall_capacitance 0.0088608 against 0.0089681 pF at typ, -1.20 %; -1.24 % at slow; reg1x2 D[1] -1.21 and -1.25 %), within the test's 2 % tolerance; at the greatest slew they agree within 0.05 %.  The bench with breakpoints every slew / 40 inside each edge; without them it reads 0.6 % low at a 1 ps step and 1.5 % low at 2 ps, so the characterizer's step inside its fastest edges is the likely cause (docs/characterization.md, section 4, says a fraction of a ps); not yet measured in the characterizer itself |
| the Verilog model's `$setuphold` and `$width` timing checks | Icarus Verilog ignores them, so no simulation here exercises them; 7.8 compares their values with the Liberty |

## Failing test cases kept as listed misses

None at present: the last full run of `make test` passed every case (see
README, CI time).
