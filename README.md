# eslice

eslice is a Tcl package, loaded inside Magic, that generates an
upset-hardened (DICE) register macro for IHP SG13G2 from Magic's device
generators, writes its views (layout, CDL, LEF, Verilog with `specify`,
Liberty) and signs them off with the kit's own decks: KLayout DRC
(`run_drc.py`), netgen LVS with the kit's setup, ngspice on the
Magic-extracted netlist, OpenSTA, and a routed OpenROAD block.  The
product and every limit are in the eslice specification; what is not
built or not met yet is in [UNMET.md](UNMET.md).

Built so far: the slice `dice_latch` (a DICE latch, transparent while E
is high; see [docs/dice_latch.md](docs/dice_latch.md)), the two-bit macro
`reg1x2` (one word of two dice_latch slices, supply on Metal3), and a small
OpenROAD block that uses the macro between kit flip-flops.

## Set-up: two commands

On a machine with the tools below (`PDK_ROOT` pointing at the folder that
holds `ihp-sg13g2`; the project sets `PDK=ihp-sg13g2` itself):

    make        # the main job on the default design: one verdict line per check
    make test   # the tests (tcltest inside Magic); ends with "N passed, N failed"

`make` builds dice_latch (`-wn 0.30 -wp 0.45`) with every view (its
Liberty proving every setup, hold and pulse width finished and writing the
proof records beside it), runs its
checks 7.1 to 7.10 (7.1 also on its 2x2 abutment array), builds the macro
reg1x2 with its views and runs its checks 7.1 to 7.8, then builds the
block and runs 7.11 on it (six lines: the SDC and corners, DRC, the kit's
antenna rules, KLayout LVS, STA at typ and at slow).  It prints one line
per check (`ID NAME CELL PASS|FAIL FIGURE`), draws a PNG of each cell
under `build/`, and exits non-zero when any check fails.  `make test`
builds the same design from source and runs every one of those checks on
it (tests/25_signoff.test asserts each line), then the tests of each check
with its planted cases; its Liberty views read the committed proof records
(`views/proofs`) instead of simulating the proofs again, and fail unless
they hold exactly the probes of the figures the build finds (so a change
that moves a figure needs a `make` run and its new Liberty and records
committed).  CI (`.ci/run`) installs the Debian packages it
uses, runs `make test`, prints `UNMET.md` and the CI time (check 7.12).

Two more targets, not run by CI:

    make docs       # the datasheet section of docs/dice_latch.md and the PNGs in docs/
    make correlate  # the characterizer on two kit latches: docs/correlation.md

Tools used where they lie: Magic 8.3, netgen 1.5, ngspice 45, xschem 3.4,
KLayout 0.30 with its Python module (`$PYTHON_EXE`), Icarus Verilog, OpenSTA
(`sta`), OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), the kit
ihp-sg13g2 under `$PDK_ROOT`, tcllib (json), GNU patch, coreutils
`timeout`.

## Inside Magic

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

    lappend auto_path /path/to/eslice/tcl
    package require eslice
    eslice::leaf dice_latch -wn 0.30 -wp 0.45
    eslice::views dice_latch     ;# ext, CDL, LEF, Liberty (typ, slow), Verilog
    eslice::check dice_latch     ;# one line per check; an error when any fails
    eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch
    eslice::views reg1x2
    eslice::check reg1x2

Outputs go to `build/<cell>/`, written under a temporary name and renamed
only when complete.  Cell names must be identifiers and numbers finite; a
refused call (a bad option names the option, the value and the limit)
leaves nothing behind and earlier outputs untouched.  `eslice::leaf` and
`eslice::tile` clear the views of an earlier build of that cell.  Each
view records the files it was made from (`build/<cell>/<view>.stamp`,
with their md5); a check refuses a view whose sources have changed since.
Two builds of the design give byte-identical views (layout, extraction,
CDL, LEF, Liberty, Verilog).

Every external tool run (magic, netgen, ngspice, klayout, sta, openroad,
make, the Python scripts) has a time bound of 10 times the longest run of
its kind measured here, at least 300 s (`tcl/eslice/bounds.tab`); a run
past it is a FAIL naming the tool.  No result depends on the bound.

## Where things are

    tcl/eslice/pitch.tcl         every shared slice number, with its rule
    tcl/eslice/draw.tcl          devices from the kit generators, wires, vias, ports
    tcl/eslice/slices/           one file per slice (defaults, check, draw)
    tcl/eslice/tile.tcl          the macro builder
    tcl/eslice/block.tcl         the OpenROAD block builder
    tcl/eslice/views/            ext, CDL, LEF, Liberty, Verilog writers
    tcl/eslice/checks/           one file per check, each failing closed
    tcl/eslice/bounds.tab        the time bound of each kind of external run
    schematics/                  xschem schematics (the source of the CDL)
    char/                        the ngspice characterizer behind the Liberty
                                 (docs/characterization.md), and its correlation
                                 with the kit (docs/correlation.md)
    bench/                       SPICE benches of the checks (vectors, re-simulation)
    scripts/                     KLayout Python (DRC array, XOR, LEF pins, spacing,
                                 LVS verdict, pictures), main job, datasheet
    flow/block/                  the block: Verilog, config.mk, SDC, PDN, macro placement
    views/{cdl,spice,lef,lib,verilog}/
                                 committed views, named like the kit's: CDL with M
                                 device cards (the kit's KLayout LVS), the same
                                 schematic as a SPICE netlist with X calls (netgen)
    views/proofs/                the proof records of the committed Liberty: every
                                 probe that proved a setup, hold or pulse width
                                 finished (docs/characterization.md, section 6)
    docs/                        datasheets (dice_latch.md, reg1x2.md), pictures,
                                 characterization.md, correlation.md
    tests/                       tcltest files; tests/cases/ inputs the project writes,
                                 tests/cases/faults/ the planted faults (patches)

## CI time

`.ci/run` on a clean clone of main at commit dae1e4d with an empty HOME,
on this machine with its processes held to 2 cores (`git clone` into a
new folder, then `HOME=<empty folder> taskset -c 0,1 bash .ci/run`): 722
tests passed, 0 failed, wall time 46 min 41 s, within the 60 minutes of
eslice specification, section 7.12 (CI fails itself past them:
`scripts/ci_time.sh`).  A second CI run (of a branch with dice_dffr's
tests) and other work ran on the machine's other cores during that run;
the run before it, at 8981996 with less beside it, took 39 min 24 s
(718 passed; the four tests char-3.8, 3.9, 3.10 and 3.12 failed only on
the line Tcl's exec adds after a process that exits 1, fixed in
dae1e4d).  The commits after dae1e4d change only this README.  The
project's own CI machine has been slower than this one: the run at
646e871 took 66 min 33 s there against 55 min 31 s for the same tests
here, so this margin is kept.

Where the time went in the run at dae1e4d (tests/all.tcl prints a
`TIME` line for each test file and for each test of 30 s or more, and
`.ci/run` prints them again after UNMET.md): the first sign-off test,
which builds the default design and checks dice_latch, 1070 s, most of
it the characterization of dice_latch and reg1x2, each at typ and slow,
which read the committed proof records instead of simulating the proofs
(docs/characterization.md, section 6); the block's flow and its checks
214 s; the test files 30_drc 181 s, 31_lvs 243 s, 34_resim 192 s,
40_char 124 s, 41_libsim 145 s, 60_block 188 s, and under 90 s each for
the rest.  Before this change (the run at 9fb7425) the first sign-off
test took 1771 s and the whole run 55 min 31 s.
