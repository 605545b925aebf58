# Vemta

Vemta measures random mismatch of the IHP sg13g2 low-voltage transistors in ngspice, over temperature, and fits the
temperature-aware Pelgrom model of "Modeling of Temperature Variations in MOSFET Mismatch for Circuit Simulations"
(sections 2 and 4). It turns the fit into three mismatch parameters per transistor, VTH0, beta and the drawn
length, which a netlist rewriter applies as a source in the gate lead, a width change and a length change, and
checks both against the kit's own mismatch section. Later releases apply the model to the kit's
sequential cells and write Liberty with LVF sigma tables, AOCV derate tables and a findings report. Release 1
and part of release 2 exist now: sg13g2_dfrbp_1 at slow_1p08V_125C with nominal tables and LVF in the CI
library `lib/ci/`, and full-profile libraries of every cell kind of the audit at the same corner and at the
cold and the hot end of the team's low supply, `lib/slow_1p08V_125C.lib`, `lib/low_1p08V_m40C.lib` and
`lib/low_1p08V_125C.lib`, each with its report `lib/CORNER.md` and its off-grid proof `lib/CORNER.proof.md`,
signoff's verdict on the three in
`lib/signoff-lib.txt`, and the findings report `reports/audit.md`. No other corner is built. `doc/` is the reference manual.

## Commands

    make audit    # the spread findings of the committed libraries, into reports/audit.md
    make check    # unit tests, the ci profile and every signoff run of CI
    make full-cells CELLS=sg13g2_dfrbpq_1 CORNERS=slow_1p08V_125C   # one part of the full library
    make proof CORNERS=slow_1p08V_125C    # the off-grid proof of a built corner's fragments
    make power CORNERS=slow_1p08V_125C    # a built corner's arcs and power again, then its proof
    make constraints CORNERS=slow_1p08V_125C   # its constraints on refined grids, then its proof

`make audit` runs `vemta audit` on the committed libraries of the corners at 1.08 V and writes
`reports/audit.md`, with no simulation. For each cell, LVF arc and corner it gives the largest sigma/mean of each
table, the slew and load region above 5 % and the transistors that carry the variance there. For each finding of
sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 it reads the drive-2 cell's own tables at the same slew and load, and the swap
clears the finding where sigma/mean there is 5 % or less. It fails, naming them, while a required cell, an LVF
arc or a low corner is absent from the libraries. The transistors that the swap names are described from
`lib/transistors.json`, which `make transistors` writes from the extracted cells.

`make check` is the test command, and `.ci/run` calls it. It runs the unit tests, the CI profile
(`vemta run --profile ci`, which takes the stages that the profile lists) and `signoff run` on
`signoff/devices.toml` and `signoff/lib_ci.toml`. `vemta devices`, `vemta fit`, `vemta inject` and
`vemta report` run the stages one by one, and `vemta run --profile ci|full` runs them in order
(`build/venv/bin/python -m vemta --help`). Sample counts, seeds, the geometry grid and the temperatures are in
`vemta.toml`, and `--seed N` runs a profile from another base seed.

Each committed report changes only through its own target. `make ci-report` rewrites `reports/devices.md` and
`reports/sigma.md`, and `make full` the full-profile report, model and manual figures. `make full-cells` writes
the full-profile fragment `lib/CORNER/CELL.lib` of each cell and corner it names, with its report
`lib/CORNER/CELL.md` and the sigma summary `lib/CORNER/CELL.sigma.json` that the audit reads, assembles `lib/CORNER.lib` from every fragment of the corner, runs the sigma gate on
every fragment and `signoff run signoff/lib.toml` on the library, and writes the library's report
`lib/CORNER.md` with each cell's figures and costs. `make full-cells` also runs the off-grid proof of the cells it
builds, and `make proof` runs it on the fragments already built: it writes each fragment's figures
`lib/CORNER/CELL.proof.json` and the report `lib/CORNER.proof.md`, assembles `lib/CORNER.lib` again without
the tables that missed, and reruns signoff on the libraries. `make power` characterises the arcs, input pins
and leakage states of built fragments again (`vemta power`), puts their timing-arc, internal-power and pin
capacitance tables into each fragment in place of the old ones, keeps its constraint, pulse-width, ocv sigma and
leakage tables, writes the report `lib/CORNER.power.md` of what moved, and then runs `make proof`. `make
constraints` does the same for the constraint and pulse-width tables (`vemta constraints`, a whole
characterisation whose other tables are not used) with the report `lib/CORNER.constraints.md`; a cell whose
own check of the characterisation fails keeps its old tables there. `make seed-study` fits the CI profile at its own and four other base seeds, each also
with the kparw and kparl swap planted in a copy of the package, and writes `reports/seed-study.md` with `vemta study`. `make ci-library` rewrites the committed
CI library `lib/ci/slow_1p08V_125C.lib`, which signoff's rebuilt check compares with the one that CI builds.
The CI run of `make check` writes its reports to `build/report/devices.md` and `build/report/sigma.md`.

## Cells

`make extract` extracts the kit layout of the CI cell with capacitors (`signoff extract`), and
`vemta characterize` measures its delay and transition tables, constraints, pulse widths, pin capacitance,
leakage and internal power on that netlist, at the corners and for the cells that the profile names in
`vemta.toml`. Each cell kind (reset flop, scan flop, latch, clock gate, inverter) has its own plan of stimuli.
`vemta sigma` computes the sigma of the clock, enable and inverter arcs by the sensitivity model (the fitted model of
`vemta fit`, applied to each transistor through the netlist rewriter) and by the kit's own Monte Carlo at judged
points. `vemta liberty` writes one library a corner to `build/lib/PROFILE/CORNER.lib`, with units, thresholds
and templates from the shipped Liberty header, the operating conditions of the corner and the LVF tables of the
sensitivity model. `vemta verify` reads the written LVF back and judges it against the Monte Carlo sigma at
points that no table holds, to 15 % or 1 ps, whichever is larger. A table whose model misses is listed under
`[[sigma.omit]]` in `vemta.toml` with its error, left out of the library, and stands in `signoff/pending`.
`vemta proof` judges the tables that signoff compares only roughly: every constraint and pulse-width table,
read back and interpolated as OpenSTA does, against the cell's own search at points that no table holds, with
four times the resolution and a time step four times finer, and each pin capacitance, leakage state and
internal-power table against a second run (a small-signal sweep, a settled transient, a direct transient off
the grid). The bound is 5 % or 2 ps, whichever is larger. In CI it judges sg13g2_dfrbp_1 and fails on a miss; in the full profile a table that
misses is left out of the assembled library and stands in `signoff/pending`.

The constraint grids and the pulse widths are refined on both axes where a search at the midpoint of an
interval, on any row or column, misses the proof's bound (doc/release2.rst, Index grids). `make constraints` rebuilt the committed
corners' constraint and pulse-width tables on those grids (`lib/CORNER.constraints.md`), but for one cell
whose own check failed, and the proof left the tables that missed out of the libraries (`lib/CORNER.proof.md`).

The shipped 7 x 7 delay template was refined on its load axis, keeping every shipped index, because the
midpoint of the first load interval missed linear interpolation by up to 8.0 % on the CLK arcs and 2.7 % on
the RESET_B arcs, while signoff judges the tables between grid points to 5 % or 2 ps. A point is added where
a midpoint, probed on the first, middle and last rows and columns, misses by more than 2 % and 0.8 ps. The CLK arcs get 0.0038,
0.0066 and 0.0122 pF (7 x 10), the RESET_B arcs 0.0066 and 0.0122 pF (7 x 9), and the power tables follow the
same grids. The slew axes keep their shipped points, which missed by 1.4 % at most.

## Requirements

| tool | use |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| ihp-sg13g2 under `$PDK_ROOT` | the devices, `cornerMOSlv.lib` and the kit's `.spiceinit` |
| Python 3.11 with NumPy, SciPy and matplotlib | measurement, fitting and plots (`make install` makes `build/venv`) |
| Yosys and OpenSTA (`sta`) | the mapping and timing tests of the written Liberty |
| spicelib, pytest | the test suite (spicelib cross-checks the raw reader) |
| `signoff` | the sign-off command that the project needs |

`signoff` is the project's sign-off. It is configured in `signoff/*.toml`, and only a run that ends in
SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending`, which CI prints.

## Outputs

Everything is written under `build/` and nothing there is committed. `build/cache/` keeps each parsed sample
under the hash of its deck, written by rename, so an interrupted run loses nothing and a rerun simulates only
what is missing. A failed ngspice run or measurement stops the stage with its deck, log and error lines, and
no value is filled in for it. The committed outputs name the run that made them: `reports/devices.md` and
`reports/sigma.md` (CI profile), `reports/seed-study.md` (CI profile at other base seeds), `lib/ci/` (CI
profile), `reports/devices-full.md`, `models/mismatch.lib` and `doc/images/` (full profile).
