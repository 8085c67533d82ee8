# How the characterizer measures each Liberty entry

This is the definition of every entry that the eslice characterizer
(`char/eslice_char.py`) writes to Liberty, and exactly how it measures it.
The Liberty content is the one of the eslice specification, section 9,
with the kit's Liberty files (`sg13g2_stdcell_typ_1p20V_25C` and its
latch entries) as the model of each entry's meaning; the corners and
thresholds are those of section 9.  An independent bench can be written
from this text alone: every window, threshold, state, subtraction, time
and step is stated here.  Every number below lives in `char/chardefs.py`;
a change there must be made here too.

## 1. Corners, units and thresholds

| corner | MOS models | VDD | temperature |
|---|---|---|---|
| typ | `mos_tt` (`.lib cornerMOSlv.lib mos_tt`) | 1.20 V | 25 C |
| slow | `mos_ss` | 1.08 V | 125 C |

- Units: time ns, capacitance pF (`capacitive_load_unit (1,pf)`),
  voltage V, leakage pW, internal power pJ per transition (pF x V^2).
- Delay: from the input's 50 % crossing to the output's 50 % crossing.
- Transition (slew): 20 % to 80 % of VDD, rising or falling;
  `slew_derate_from_library 1`.
- Cell netlist: the project's cells are simulated from their
  Magic-extracted netlist (every MOS with `pre_layout=0`); kit cells from
  the kit's schematic netlist, `sg13g2_stdcell.spice`, where it lies
  (default `pre_layout=1`) (eslice specification, section 7).
- ngspice in batch, one thread per run (`set num_threads=1` in the
  `.spiceinit` beside each deck), at most two runs at once; every
  transient with `.option method=trap` (the trapezoidal rule, ngspice's
  default: Gear needed a finer step for the same figure, below).  Any
  error or warning line, a missing output, a non-finite number, a
  measurement that cannot be made or a check below that fails stops the
  run and no Liberty file is written.
- Settled state: every measured event (a delay arc, a pin's edge, a setup
  or hold probe, a pulse) starts with every output of every bit within
  0.1 % of VDD of its rail, and every delay event's wait ends so; this is
  checked at those instants in every run, and a wait too short stops the
  run.  The trapezoidal rule leaves a numerical ringing on a stiff node
  once its step has grown (the kit's sg13g2_dlhr_1, schematic netlist: Q_N
  at 0.001 pF alternated +-4 mV from step to step 0.1 ns after it switched,
  typ); each deck therefore has a breakpoint 0.04 ns before every such
  check, where ngspice restarts with a first-order step that ends the
  ringing, so that the check reads the circuit's own level.

## 2. Input edges

Every measured input edge is the output edge of an inverter, not a linear
ramp.  At each corner one run drives an inverter (sg13_lv_nmos W 0.74 um,
sg13_lv_pmos W 1.12 um, L 0.13 um) with a 5 ps ramp into 50 fF
(`tran 0.1p 6n 0 0.5p`); its falling output (first half) and rising output
(second half) are normalised to progress 0..1 (v / VDD, or 1 - v / VDD)
and cut at 0.2 % and 99.8 %: the first simulated point above 0.2 %
progress is preceded by the 0.2 % crossing (linearly interpolated) set to
progress 0, and the points up to the last one below 99.8 % are followed
by the 99.8 % crossing set to progress 1.  These points are then thinned,
the same way at every slew and corner: starting at the first point, the
next point kept is the farthest one such that the straight line to it
passes every point in between within 0.2 % of the swing where that point
lies between 5 % and 95 % progress, and within 1 % elsewhere; the last
point is always kept.  The thinned polyline gets its own time axis: its
own 50 % point (linear interpolation between its vertices) is time 0 and
its own 20 %-80 % time is the unit, so that an edge of slew S is the
polyline stretched by S and placed with its 50 % point at the wanted time.
The source is a PWL through those vertices.  About a dozen vertices
remain (typ: 12 rising, 11 falling).  In units of the slew, typ corner,
the rising edge runs from -0.69 S to +2.63 S around its 50 % point and
the falling edge from -0.74 S to +2.14 S (the tails are long: the rising
edge reaches 97 % at +1.50 S).  `build/<cell>/liberty/<corner>/shape.tab`
holds the simulated edges (time from the 50 % point in ps and in slews,
progress), and `edges.tab` beside it the thinned vertices every deck uses
(time in slews from the polyline's 50 % point, progress).

Edges that are not measured (writes, re-opening and closing the latch
between events) are linear ramps at the least slew, 0.0186 ns, running
from 0 to 100 % in 0.0186 / 0.6 ns.  The two edges of a pulse whose width
is measured (section 7) are linear ramps of the index slew S, each 0 to
100 % in S / 0.6 around its 50 % point.

Two edges of one source that overlap in time (a short pulse) are combined
as the lesser of the two for a high pulse and the greater for a low
pulse.

## 3. Table axes

| tables | index | points |
|---|---|---|
| delay, transition, output-arc internal power | input slew (ns) | 0.0186, 0.3294, 1.263, 2.5074 (kit TIMING_DELAY_7x7ds1 positions 1, 4, 6, 7) |
| same | load (pF) | 0.001, 0.039, 0.108, 0.3 (positions 1, 3, 5, 7) |
| input-pin internal power | input slew (ns) | the same four slews (kit passive_POWER_7x1ds1 positions 1, 4, 6, 7) |
| setup, hold (index_1 D slew, index_2 E slew), min_pulse_width (E slew) | slew (ns) | 0.0186, 0.51636, 1.263, 2.5074 (the kit's CONSTRAINT_4x4 and mpw_CONSTRAINT_4x4, whole) |

Each holds the least and the greatest kit index of its axis (eslice
specification, section 9).  `max_capacitance` of every output is the
greatest load, 0.3 pF (the block's limit); `max_transition` of every
input is the greatest slew, 2.5074 ns; `min_capacitance` the least load.
Setup, hold, min pulse width, pin capacitance and input-pin power are
measured with the least load, 0.001 pF, on every output.

Every index point is simulated: there is no interpolation or
extrapolation anywhere.

## 4. Simulator step

The largest time step of each transient (`tran TSTEP TSTOP 0 TMAX` with
TSTEP = TMAX):

| deck | largest step |
|---|---|
| delay, transition, output-arc power | 20 ps, and near each output edge faster than 200 ps a tenth of its 20 %-80 % time (below) |
| setup, hold, min pulse width | 20 ps (10 ps in the decks that prove the figures finished, section 6); in a pulse-width probe whose ramps are each shorter than ten largest steps (0.2 ns: of the constraint slews, 0.0186 ns alone), from the start of the pulse to 0.2 ns after E has closed, a breakpoint every 5 ps (2.5 ps in the proving decks) |
| pin capacitance, input-pin power | 20 ps |

Each PWL vertex of an input edge is a breakpoint: ngspice lands on it and
restarts with a step a tenth of the distance to the next vertex, so the
step inside an edge is tied to the edge itself (a fraction of a ps on the
0.0186 ns edges); the largest step bounds the step between the vertices of
slow edges and in the cell's own response, where ngspice's truncation
error control sets it.  The breakpoints before the settled-state checks
(section 1) are the only others, besides those of the delay decks' second
runs below and those of the pulse-width probes: a pulse-width probe is a
race between the pulse's edges and the cell's own writing, and with the
largest step alone bounding the step there, reg1x2's pulse width at typ,
E slew 0.0186 ns, writing 1 (0.1171 ns) failed its proof (a pulse 1.71 ps
wider did not store the data with every largest step halved; the views'
run of `eslice::views reg1x2` on this machine).  Each pulse-width probe
therefore carries breakpoints a quarter of the largest step apart from
the start of its pulse to 0.2 ns after E has closed (halved with the
largest step in the proving decks); with them, dice_latch's pulse widths
at E slew 0.0186 ns moved from 0.114057 to 0.11474 ns (typ) and from
0.181293 to 0.183051 ns (slow), the rest not at all (`eslice::views
dice_latch`, both corners, before and after).  Only pulses of fast ramps
carry them, each ramp shorter than ten largest steps (of the constraint
slews, 0.0186 ns alone, a 31 ps ramp): a slower ramp moves by at most a
tenth of the swing in one largest step, and on such pulses the
breakpoints cost up to three quarters of a deck's time steps (reg1x2,
typ, at the 2.5074 ns slew the window is 8.6 ns long).  Dropping them
there changed no figure of dice_latch at either corner (the Liberty of
`python3 char/eslice_char.py --desc char/cells/dice_latch.json` on the
extracted netlist of the default design, both corners, with and without
them: equal byte for byte but for the netlist's name) and took the run
from 491 to 395 s on two cores.

The setup, hold and pulse-width step was chosen by simulation (typ,
dice_latch, the searches of char/experiments.py on a few slew pairs,
development runs under `build/`): against a 5 ps largest step, a 40 ps one
put the setup of a falling D at D slew 0.0186 ns and E slew 1.263 ns 3.9
ps early and that of a rising D at D slew 2.5074 ns and E slew 0.0186 ns
2.3 ps early, and an 80 ps one 11 ps; 20 ps stayed within 0.6 ps.  Gear
integration at 20 ps was 1.8 ps off where the trapezoidal rule was 0.6 ps
off, and at 40 ps 5.0 ps.  Every run proves its own constraints finished
(section 6).

Delay decks run once with the 20 ps largest step.  That run finds every
edge of every output: its 50 % crossing tc and its 20 %-80 % time tr.
Where an output edge has tr / 10 under 20 ps, the deck runs a second time
with a source tied to nothing else whose PWL vertices are breakpoints
spaced tr / 10 (at least 0.5 ps) over [tc - 1.5 tr - 20 ps, tc + 1.5 tr +
20 ps] around each such edge, so that the step is tied to the output edge
being measured; only the second run is measured.  A deck whose output
edges are all slower (here every load from 0.039 pF up) is measured on its
first run, which is the run a second one would repeat.  (On the kit's
sg13g2_dlhrq_1 at 0.001 pF the 20 %-80 % times with a plain 20 ps or 10 ps
largest step were 10 to 50 % too long, since an output edge of 16 to 21 ps
then has only a few points; the second run is within 0.2 ps of a run with
a 1 ps largest step; typ, development runs under `build/chardev`.)

## 5. Delay and transition (every output arc)

Arcs, for each output (Q, and Q_N where the cell has one):

- D -> Q, `combinational`, `positive_unate` (Q_N: `negative_unate`), with
  E held high (the latch transparent): D rises, the output follows.
- E -> Q, `rising_edge`, `non_unate`, `sdf_edges start_edge`: with E low
  and D already at the new value (the latch holding the other value), E
  rises and the output follows.  cell_rise is measured with D high,
  cell_fall with D low.

Deck: one per input slew and load; one instance with the load on Q (and,
for a cell with Q_N, one more instance with the load on Q_N and 0.001 pF
on Q), the instances sharing the input sources, each with its own supply
source.
Sequence, starting at the transparent operating point (E high, D low):
D rises (measured), D falls (measured); E falls and, 0.1 ns after its
edge has ended, D rises (latch closed, Q must not cross 50 %); E rises
(measured, Q rises); E falls and, 0.1 ns later, D falls (Q must not
move); E rises (measured, Q falls).  Each measured event waits
0.4 ns + 24 ns/pF x load (typ) or 0.6 ns + 36 ns/pF x load (slow) from
the end of its input edge; each pair of unmeasured edges waits
0.3 ns + 8 ns/pF x load (typ) or 0.5 ns + 12 ns/pF x load (slow) from
the end of the D edge.  Every output must be within 0.1 % of VDD of its
rail at the start and at the end of each measured event (section 1).
(On dice_latch, typ, 0.0186 ns input, an output reached 0.1 % of its rail
0.3, 1.0, 2.2 and 5.7 ns after the end of the input edge at 0.001, 0.039,
0.108 and 0.3 pF; slow 0.5, 1.5, 3.4 and 8.7 ns; a D edge with the latch
closed moved Q by 5 mV at 0.108 pF, typ.  Before the settled start was
required, Q could still be up to 2 % short of its rail when a measured
edge began: the D -> Q cell_fall of dice_latch at 0.0186 ns and 0.3 pF,
typ, rose by 15.7 ps, 1.2 %, with the settled start.)  Multi-bit cells: every bit is driven alike and measured on its own
pins.

## 6. Setup and hold (D against the falling E)

The kit's entries `setup_falling` and `hold_falling` on D, related pin E,
`rise_constraint` for a rising D and `fall_constraint` for a falling D,
index_1 the D slew and index_2 the E slew.  Both are judged on the state
the cell settles in (eslice specification, section 9).

One probe, for a new value V (1 for rise_constraint, 0 for
fall_constraint), D slew SD, E slew SE and offset x (ns):

1. With E high, D is at the old value 1 - V and the latch has held it for
   at least a write wait (0.35 ns typ, 0.6 ns slow).  Then, whatever came
   before, E falls (linear ramp, 0.0186 ns), stays low for 0.2 ns and
   rises again (0.0186 ns), and a write wait follows: every probe has the
   same recent history.  At the end of it every output must be within
   0.1 % of VDD of its rail (section 1), and no output may cross 50 %
   during it.  (Without the close and re-open, the kit's sg13g2_dlhrq_1,
   typ, D falling, D and E slew 0.0186 ns, put its setup 3.5 ps apart
   depending on whether the probe before had captured or held: the stack
   node between the clocked NMOS and the data NMOS of its feedback
   inverter floats while E is high and keeps the charge of the last time
   E was low.  With it, the three histories tried agreed within 0.5 ps;
   dice_latch showed no dependence either way.)
2. E falls with slew SE, its 50 % point at time tE; D moves to V with
   slew SD, its 50 % point at tE - x.  (x > 0: D changes before E's 50 %
   point.)
3. The judging time tJ is J after the later of: E has fallen to 10 % of
   VDD, and D has passed 90 % of its swing.  J = 1.0 ns (typ) or 2.0 ns
   (slow).
4. At tJ the cell has settled when every output is within 10 % of VDD of
   a rail (Q_N, where the cell has one, at the other rail from Q); the
   rail Q is at is the state the cell settled in.
5. Outcome: U if the cell has not settled at tJ (a capture near the
   boundary can take longer than J to resolve); S if it settled in V;
   else H if Q never crossed 50 % of VDD toward V between the first edge
   of the probe (the earlier of D's and E's edge starts) and tJ; else N
   (settled in the old value, after a glitch through 50 %).
6. E rises again (0.0186 ns ramp) at tJ (the latch follows D), and a write
   wait follows before the next probe.

Setup passes when the outcome is S; hold passes when it is H.  The setup
value is the least x at which setup passes; the hold value is -x at the
greatest x at which hold passes (hold is counted from E's 50 % point to
D's, positive when D changes after E).  So setup + hold >= 0 for each
edge and slew pair.

Search, per (SD, SE, V), for every bit of the cell at once, every bit's D
at the same offset x (the bits driven alike, as in section 5): a bit's
outcome moves by a few ps with whether its neighbour switches at the same
time (reg1x2, slow, rising D, D and E slew 2.5074 ns: bit 0's setup
moved by about 1.5 ps when bit 1 captured instead of holding; with each
bit probed at its own offset, as an earlier version did, bit 0 still held
2.4 ps past the hold its search had found, and the run stopped; driven
alike, the bits' boundaries lie 4 to 22 ps apart on the slew pairs tried,
typ and slow):

- Bracket: the high end xh puts D past 90 % of its swing a write wait
  before E has fallen to 90 % of VDD; the low end xl puts D below 10 % of
  its swing 0.1 ns after E has fallen to 10 % of VDD.  Both are simulated
  first: xl must give H and xh must give S, else the run fails.
- Rounds: N = ceil(log2((xh - xl) / 0.5 ps)), fixed before the run (the
  greater of the two values V at one slew pair), so that every probe lies
  on the grid xl + j g, g = (xh - xl) / 2^N (0.25 to 0.5 ps).  Each bit
  keeps its own brackets; each round has one probe at each distinct
  middle of the bits' brackets (every bit at that offset), and each
  bracket is moved by its own bit's outcome at its middle.  While a bit's
  setup and hold brackets coincide, S moves both upper ends down to the
  middle, H moves both lower ends up to it, N or U splits them (hold's
  upper end and setup's lower end to the middle).  Once split, each of
  its brackets has its own middle: H (hold) or S (setup) moves the lower
  (hold) or upper (setup) end, anything else the other end.
- Written: setup = the upper end of the setup bracket; hold = minus the
  lower end of the hold bracket.  Both are on the safe side of their
  boundary by at most 0.5 ps.

Finished figures (eslice specification, section 9: a figure that moves by
more than 2 ps when the largest time step is halved, or the judging time
doubled, is not finished).  Every run proves every setup, hold and pulse
width it writes finished, after its search.  With k the number of whole
grid steps in 2 ps (k = floor(2 ps / g)):

- setup (written at offset xs) must pass at xs + k g and fail at
  xs - (k + 1) g;
- hold (written at offset xh, the value -xh) must pass at xh - k g and
  fail at xh + (k + 1) g;

(the probes of one bit that fall on the same offset are one probe; for
setup and hold that meet, xs = xh + g, there are two; every bit's D is at
the probe's offset, as in the search, and each bit is judged only at its
own probes).  If the search
were run again under other settings, on the same grid, its figure would
move by more than 2 ps exactly when one of these probes gave the other
outcome.  Each probe is simulated at the normal settings and judged both
at tJ and at a judging time twice J (tJ + J: the probe's E re-opens only
then), and simulated once more in decks of their own whose every largest
step is halved (10 ps).  Each of the three outcomes must be the one the
search implies there (that the normal one is, shows the outcome does not
change within 2 ps of the figure but at its boundary); any other stops
the run, and the error names the figure (for example "typ setup
fall_constraint of D (D slew 0.0186 ns, E slew 0.0186 ns) = 0.1673 ns is
not finished ... with the judging time doubled, the probe 2.21 ps below it
... gives S").  The record of the run (section 12) lists every probe with
its three outcomes.  Pulse widths: section 7.

Proving runs and runs that read their record.  The proving probes cost
about a third of a characterization (reg1x2, typ, the proving run of
`eslice::views reg1x2`: 152,081 of the 481,936 time points of its decks,
90,240 of them in the decks at half step; dice_latch's characterization
at both corners took 266 s on two cores reading the records against
395 to 476 s proving them), and the tests' builds
of the default design repeat the characterization that made the
committed Liberty, with the same netlist and code.  A proving run
(`eslice::views CELL`, the default, as `make` runs it) simulates them and
writes the proof record `<cell>_<tag>_proofs.json` beside each Liberty
file; the records of the committed Liberty are committed under
`views/proofs/`.  A run that reads the records (`eslice::views CELL
-proofs recorded`, `--proof-record views/proofs` of
char/eslice_char.py; the builds of `make test`) simulates no proving probe:
after its searches it computes the probes its own figures call for (the
demand, written to `proof_demand.json` in the corner's folder) and stops
unless the record holds exactly those probes, each of the same figure to
within 1e-9 ns, with every one of its three outcomes as the probe must
give (char/proofrec.py).  The probes lie at whole grid steps from each
figure, so a figure that differs from the proved one by any amount finds
no probe there: a run that reads a record writes only figures a proving
run proved finished.  A change of the layout, the netlist or the
characterizer that moves a figure therefore fails the tests' build until
a proving run makes new records (and new Liberty) to commit.  The proof
itself still runs in the tests on one slew pair and on planted copies
(tests/40_char.test, char-3).

The whole searches were also run again once, for the record: with every
largest step halved, no setup, hold or pulse width of dice_latch moved by
more than 0.51 ps at typ and 1.17 ps at slow (72 figures per corner);
with the judging time doubled, by more than 0.37 ps at typ and 1.11 ps
at slow.  Commands (dice_latch's extracted netlist of the default design,
both corners), each compared figure by figure with the record of the
views' run, `build/dice_latch/liberty/dice_latch_<corner>.json`:

    python3 char/eslice_char.py --desc char/cells/dice_latch.json \
        --netlist build/dice_latch/ext/dice_latch.spice --outdir OUT \
        --workdir OUT/work --only constraints --step-scale 0.5
    python3 char/eslice_char.py ... --only constraints --judge-scale 2

(`OUT/dice_latch_constraints.json` holds the figures of such a run; 578 s
and 399 s on two cores.)

Why these criteria, measured against the kit's own values (typ, the
kit's schematic netlist of sg13g2_dlhrq_1 with RESET_B high, scans of the
D offset in 2 ps or finer steps with a 1 ps largest step; development runs
under `build/chardev`, not kept): the kit's setup and hold straddle the
offset at which the latch's settled state flips, its setup 5 to 90 ps
before it and its hold 7 to 28 ps after it, and no one push-out criterion
reproduces them.  A 10 % push-out of the D -> Q delay matches the kit's
setup at D and E slew 0.0186 ns (97.6 ps against the kit's 97.8 ps) but
lies more than 100 ps from it at D slew 0.0186 ns and E slew 2.5074 ns,
where the delay grows slowly as D nears the closing edge, so that a
delay error of 1 ps moves such a setup by about 20 ps: ill-conditioned.
The flip itself is sharp: near it Q's delay grows by about 32 ps each
time the offset from the flip halves, from 16 ps down to 0.25 ps (typ,
dice_latch, D slew 0.0186 ns, E slew 0.51636 ns: a regeneration time
constant of about 46 ps), and the probe on each side of it decides.  The
characterizer therefore uses only the settled state (and, for hold, no
output glitch through 50 %), and proves in every run that it does not
move with the judging time or the step.  Its setup and hold meet where
the state flips (setup + hold is 0.25 to 0.97 ps at every point of the
committed dice_latch Liberty at both corners, the width of the last
brackets; on the kit's sg13g2_dlhrq_1 it is wider where Q glitches
through 50 %), so they are optimistic against the kit's by the kit's
margins; the correlation report gives the figures.

The probes of all searches of one round are phases of two long
transients, each phase a probe as above (the two halves of the proving
probes: two transients at the normal step, two at half the step).  The two searches of one slew
pair (V = 1 and 0) alternate from phase to phase, so that D is already at
the next probe's old value.

## 7. Minimum pulse width of E

`min_pulse_width` on E, related pin E, `rise_constraint` (a high pulse),
on the E slew.  It is the narrowest pulse, 50 % to 50 %, that reaches full
swing at the pin and after which the cell settles in the new value, for
both data values; the greater of the two is written.

- The pulse's two edges are linear ramps of the index slew SE, each 0 to
  100 % in SE / 0.6, the kit's convention for this entry: its
  sg13g2_dlhrq_1 and sg13g2_dlhr_1 widths at E slews 0.51636, 1.263 and
  2.5074 ns are 1.650 x the slew (0.852051, 2.08496, 4.13818 ns), what
  linear ramps give for a pulse that just reaches the top (1 / 0.6 =
  1.667, less 1 %), where the inverter-shaped edge of section 2 would take
  3.37 x the slew to reach VDD.
- Full swing: the rising ramp has reached VDD before the falling ramp
  starts, a width of at least wFS = SE / 0.6 (50 % to 50 %); a narrower
  pulse is never tried.
- Probe of width w for data value V: with E high the latch holds 1 - V;
  E falls (0.0186 ns ramp); 0.1 ns after E is low D moves to V (0.0186 ns
  ramp); Q must not cross 50 % until the pulse starts and must then be
  within 0.1 % of VDD of its rail; E rises (ramp of SE), its 50 % point
  0.3 ns after D's edge ends plus half the ramp; E falls (ramp of SE),
  its 50 % point w later.  tJ is J after E has fallen below 10 % of VDD;
  the width passes when at tJ every bit has settled (as in section 6) in
  V.
- Search: wFS is tried first; if it passes, it is the value.  Otherwise
  wFS + the write wait is tried (it must pass, else the run fails), then
  bisection between the two, N = ceil(log2(write wait / 0.5 ps)) rounds
  on the grid wFS + j g, g = write wait / 2^N, the passing end written.
- Finished: with k = floor(2 ps / g), the width written, w, must pass at
  w + k g and fail at w - (k + 1) g, each at the normal settings, with the
  judging time doubled and with every largest step halved, as in
  section 6; the second probe is left out where it would be narrower
  than wFS (no such pulse is allowed, so the width cannot move there).

## 8. Internal power (every output arc, every input pin)

Energies in pJ per transition, the kit's convention: `internal_power`
groups with `rise_power` and `fall_power`; output arcs on the template
`power_lut_template (POWER_4x4)` (input_transition_time x
total_output_net_capacitance), input pins on `passive_POWER_4x1`
(input_transition_time) with a `when` condition.

Output arcs (`internal_power` in the output pin, `related_pin` D or E):
measured in the same instances and events as the delays (section 5).
Each load hangs on its output through a 0 V source that reads the load's
current IL (into the load).  For instance k and a measured event whose
input edge starts at t0 and whose deck waits until tend (section 5):

    P(t) = -I(VVDDk) x VDD  -  sum over outputs of VDD x max(0, IL(t))
    E    = integral of P over [t0, tend]  -  P(tend) x (tend - t0)
    rise_power (or fall_power) of an output = E / (number of outputs that switched)

The first term of P is the power the supply delivers; the second is the
part of it that flows into the loads (while a load's current is positive
it is charged through the cell's pull-up, from the supply), so that a
full rising output takes out Cload x VDD^2, the load's energy.  P(tend),
with the cell settled, is the static (leakage) power, taken out over the
window; it must be under 0.1 uW, or the run fails.
`rise_power` is the event in which that output rises, `fall_power` the
one in which it falls.  Only the supply's energy counts: the energy the
input source delivers (the input pin's capacitance) belongs to the driving
cell, and the load's C V^2 is the energy the supply delivers to charge
the load on a rising output (half stored, half dissipated in the
pull-up), which the kit takes out: its output-arc tables are flat against
load.  An event switches every output of the cell (Q and Q_N, every bit of
a multi-bit cell), and its energy is split equally among them, as the
kit's sg13g2_dlhr_1 splits it between Q and Q_N.

The kit's convention, as read from its typ Liberty (sg13g2_dlhrq_1 and
sg13g2_dlhr_1) and set beside the characterizer's own runs on those cells
(section 11):

- Units: pJ per transition, from `capacitive_load_unit (1,pf)` and
  `voltage_unit "1V"` (pF x V^2 = pJ).  The kit's values are 1 to 25 fJ.
- Load taken out: the output-arc tables are flat against load (the
  GATE -> Q arc of sg13g2_dlhrq_1 is 9.1 to 9.7 fJ from 0.001 to 0.3 pF,
  where C V^2 alone grows by 430 fJ), so the load's C V^2 is not in them.
- Leakage over the window: taken out (a few nW over a few ns is under
  0.01 fJ, far below the kit's last digit, so its tables cannot show it
  either way; the characterizer takes it out).
- One event, several outputs: sg13g2_dlhr_1's GATE and D arcs of Q and
  Q_N hold near-equal values whose last digits show halves (0.00857015,
  0.00420055): the event's energy is split equally between the outputs
  that switch.  The characterizer does the same.
- Input pins: `when` groups hold the supply's energy of edges that switch
  no output, including small negative values (sg13g2_dlhrq_1 RESET_B
  rising: -0.01 fJ; the edge couples charge back into the supply), so the
  input source's own energy is not in them.  The characterizer does the
  same.
- Output arcs against input pins: the kit also writes each input pin a
  group without `when` (equal to one of its conditioned groups) and keeps
  its output arcs nearly free of the input stage's energy:
  sg13g2_dlhrq_1's D -> Q arc is +0.3 fJ rising and exactly -0.3 fJ
  falling at every point, while its D pin's group without `when` holds 18
  to 22 fJ.  The characterizer keeps the whole event in the output arc and
  writes no input-pin group without `when`, so that an input edge that
  switches an output is counted once (by its arc) and one that switches
  none once (by its pin's matching `when`).  The correlation report
  therefore compares the energy of whole events (section 11).

Input pins: measured in the pin decks (section 9) on the edges that
switch no output.  For the edge starting at t0 and ending at t1, the
window is [t0, t1 + 0.5 ns] (typ) or [t0, t1 + 0.8 ns] (slow); the
energy is E over that window, as above (no output switches, and this is
checked: no output may cross 50 % in the window).  Conditions (`when`):

| pin | when | edges |
|---|---|---|
| D | `!E&!Q` | D rises, D falls, with E low and Q low |
| D | `!E&Q` | D falls, D rises, with E low and Q high |
| E | `!D&!Q` | E falls and E rises with D low and Q low |
| E | `D&Q` | E falls and E rises with D high and Q high |

(multi-bit cells: a D pin's conditions name its own Q; E's name every D
and Q, all bits alike; a cell with Q_N adds nothing: Q_N is !Q.)  An
input edge that switches an output (D with E high, E rising with D not
equal to Q) has its energy in the output arc and no pin group.

## 9. Pin capacitance

`capacitance`, `rise_capacitance`, `rise_capacitance_range`,
`fall_capacitance`, `fall_capacitance_range` of every input pin, in pF,
as the kit writes them.

Deck: one per input slew of the delay axis, one instance at the least
load.  For every measured input edge, starting at t0 (the start of the
edge shape, section 2) with its 50 % point at t50, the charge that the
pin's own source delivers over [t0, t50], divided by VDD / 2 (the swing
up to the delay threshold), is the capacitance of that edge in that
state: the capacitance a driving cell has to charge until its own output
reaches the delay threshold, which is what a delay calculator does with
it.  (The gate capacitance is not linear: the charge over the whole edge
over the whole swing gives 20 to 90 % more on the kit's sg13g2_dlhrq_1;
typ, the kit's schematic netlist, development runs under build/chardev.)
Every measured edge starts with the cell settled (section 1).

| pin | states (each with a rising and a falling edge) |
|---|---|
| D | E high (Q follows); E low, Q low; E low, Q high |
| E | D low, Q low; D high, Q high; rising only: D low with Q high (writes 0) and D high with Q low (writes 1) |

Written:

- `rise_capacitance`: the greatest of the rising edges over every state
  and slew (the heaviest load a driver sees on a rising input);
  `rise_capacitance_range`: their least and greatest.
- `fall_capacitance`: the least of the falling edges over every state and
  slew; `fall_capacitance_range`: their least and greatest.
- `capacitance`: the mean of `rise_capacitance` and `fall_capacitance`,
  as in the kit (its capacitance is that mean on every pin).

Why these, read from the kit's typ Liberty beside the characterizer's own
figures on sg13g2_dlhrq_1 and sg13g2_dlhr_1 (`make correlate`, typ; the
figure of each edge in each state and at each slew is in the record of
that run, `build/correlate/<cell>/work/<cell>_typ.json`): on the D and
GATE pins of both cells the kit's `fall_capacitance` is exactly the least
of its own fall range (for example sg13g2_dlhrq_1 D: 0.00190757 in
(0.00190757, 0.00246832)), so the characterizer writes the least of its
falling edges; the kit's `rise_capacitance` lies 52 to 58 % of the way up
its rise range.  The characterizer's figures grow with the input slew
and hardly change with the state, and its rise range lies 5 to 11 % below
the kit's (least 0.00188 pF against the kit's 0.00212 pF on
sg13g2_dlhrq_1's D).  Of its figures the greatest of the rising edges
(at 2.5074 ns) is the nearest to the kit's rise_capacitance on all four
pins (-2.1 % to +3.6 %); the mean of the rising edges at 1.263 ns is
within 4.6 %, the mean over every slew and state 5 to 9 % low, the least
17 to 20 % low.  The least falling edge is within 3.1 % of the kit's
fall_capacitance on D; on GATE it misses by +30 % (sg13g2_dlhrq_1) and
+32 % (sg13g2_dlhr_1): the kit's 0.00169 pF lies below every falling GATE
edge the characterizer measures with RESET_B high (0.00220 to 0.00257
pF), and the kit's own fall range on GATE, 0.00169 to 0.00273 pF, is
wider than any state with RESET_B high gives here.  The correlation report
gives the figures (section 11), and UNMET.md the miss.

## 10. Leakage

`leakage_power` per state with its `when`, and `cell_leakage_power` the
mean over the states, in pW.  States: E high with D = Q (each D value);
E low with every combination of D and Q.

Deck: DC, one instance per state, each with its own supply and input
sources; each input reaches its pin through a 0 V source that reads its
current.  A swept source carries every instance from the transparent
start (E high, D = the state's Q) to the state: E falls to its level while
the sweep goes 0 to 0.2, then D moves to its level while it goes 0.2 to 2,
in 100 steps, so that the latch keeps its stored value; Q (and Q_N) are
checked at the end.  The leakage of the state is the DC power delivered
by every source at the last point: -VDD x I(VVDD) plus, for each input,
V(pin) x I(into the pin) (an input held high feeds gate and junction
leakage into the cell; one held low delivers no power).

## 11. Correlation with the kit

See `docs/correlation.md`: the characterizer run on the kit's
sg13g2_dlhrq_1 (RESET_B tied high) and sg13g2_dlhr_1 (RESET_B tied high;
it has Q and Q_N) from the kit's spice netlist, at typ, against the kit's
typ Liberty, table kind by table kind (`make correlate`).  sg13g2_dlhq_1
and sg13g2_dfrbp_1 are never used to tune the characterizer.

## 12. Records

Each run leaves, under its work folder (`build/<cell>/liberty/` for the
views): one folder per corner with every deck, log and waveform, the
simulated edge table `shape.tab` and the thinned vertices `edges.tab`,
and `<cell>_<corner>.json`, the record of every measured figure (per
state, per bit, per data value) before the least and greatest are taken,
with `proofs`: every probe that proved a figure finished (section 6), the
figure it belongs to, the outcome it must give, and the outcomes it gave
at the normal settings, with the judging time doubled and with every
largest step halved (in a run that reads proof records, the probes of the
record it read).  A proving run also writes the proof record of each
corner beside its Liberty (section 6); a run that reads records writes
the demand, `proof_demand.json`, in each corner's folder.  The run's last
line on its standard output names the number of figures proved finished
per corner and of the probes that did it, and, in a run that reads
records, the folder of those records.
