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

`make` builds dice_latch (`-wn 0.30 -wp 0.45`) and every view, its checks
and those of its 2x2 abutment array, the macro reg1x2 with its views and
checks, and the block with its DRC, LVS and STA at typ and slow.  It prints
one line per check (`ID NAME CELL PASS|FAIL FIGURE`) and exits non-zero
when any fails.  CI (`.ci/run`) installs the Debian packages it uses, runs
`make test` and prints `UNMET.md`.

Tools used where they lie: Magic 8.3, netgen 1.5, ngspice 45, xschem 3.4,
KLayout 0.30 with its Python module (`$PYTHON_EXE`), Icarus Verilog, OpenSTA
(`sta`), OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), the kit
ihp-sg13g2 under `$PDK_ROOT`, tcllib (json), GNU patch.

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
only when complete; a refused call (a bad option names the option, the
value and the limit) leaves earlier outputs untouched.

## Where things are

    tcl/eslice/pitch.tcl         every shared slice number, with its rule
    tcl/eslice/draw.tcl          devices from the kit generators, wires, vias, ports
    tcl/eslice/slices/           one file per slice (defaults, check, draw)
    tcl/eslice/tile.tcl          the macro builder
    tcl/eslice/block.tcl         the OpenROAD block builder
    tcl/eslice/views/            ext, CDL, LEF, Liberty, Verilog writers
    tcl/eslice/checks/           one file per check, each failing closed
    schematics/                  xschem schematics (the source of the CDL)
    char/                        the ngspice characterizer behind the Liberty
    bench/                       SPICE benches of the checks (vectors, re-simulation)
    scripts/                     KLayout Python (DRC array, XOR, LEF pins, spacing), main job
    flow/block/                  the block: Verilog, config.mk, SDC, PDN, macro placement
    views/{cdl,lef,lib,verilog}/ committed views, named like the kit's
    tests/                       tcltest files; tests/cases/ inputs the project writes,
                                 tests/cases/faults/ the planted faults (patches)

## CI time

`.ci/run` on a clean clone of main with an empty HOME, on this machine
with its processes held to 2 cores (`git clone` into a new folder, then
`HOME=<empty folder> taskset -c 0,1 bash .ci/run`): 359 tests passed, 0
failed, wall time 13 min 53 s, within the 60 minutes of eslice
specification, section 7.12 (CI fails itself past them:
`scripts/ci_time.sh`).  Separate runs here put the largest parts at about
1.5 min (characterization of dice_latch at both corners), 3 min
(reg1x2) and 3 min (the block flow with its DRC, LVS and STA).
