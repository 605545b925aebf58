# Vemta

Vemta measures random mismatch of the IHP sg13g2 low-voltage transistors in ngspice, over temperature, and fits the
temperature-aware Pelgrom model of "Modeling of Temperature Variations in MOSFET Mismatch for Circuit Simulations"
(sections 2 and 4). It turns the fit into per-transistor VTH0 and beta mismatch, applied through a netlist
rewriter, and checks both against the kit's own mismatch section. Later releases apply the model to the kit's
sequential cells and write Liberty with LVF sigma tables, AOCV derate tables and a findings report. Release 1
is what exists now, and `doc/` is its reference manual.

## Commands

    make audit    # installs what is missing and runs the default (ci) profile
    make check    # unit tests, the ci profile and every signoff run of CI

`make check` is the test command, and `.ci/run` calls it. `vemta devices`, `vemta fit`, `vemta inject` and
`vemta report` run the stages one by one, and `vemta run --profile ci|full` runs them in order
(`build/venv/bin/python -m vemta --help`). Sample counts, seeds, the geometry grid and the temperatures are in
`vemta.toml`, and `--seed N` runs a profile from another base seed.

Each committed report changes only through its own target: `make ci-report` rewrites `reports/devices.md`,
`make full` the full-profile report, model and manual figures, and `make seed-study` runs the CI profile at four
other base seeds and writes `reports/seed-study.md` with `vemta study`. The CI run of `make check` writes its
report to `build/report/devices.md`.

## Requirements

| tool | use |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| ihp-sg13g2 under `$PDK_ROOT` | the devices, `cornerMOSlv.lib` and the kit's `.spiceinit` |
| Python 3.11 with NumPy, SciPy and matplotlib | measurement, fitting and plots (`make install` makes `build/venv`) |
| spicelib, pytest | the test suite (spicelib cross-checks the raw reader) |
| `signoff` | the sign-off command that the project needs |

`signoff` is the project's sign-off. It is configured in `signoff/*.toml`, and only a run that ends in
SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending`, which CI prints.

## Outputs

Everything is written under `build/` and nothing there is committed. `build/cache/` keeps each parsed sample
under the hash of its deck, written by rename, so an interrupted run loses nothing and a rerun simulates only
what is missing. A failed ngspice run or measurement stops the stage with its deck, log and error lines, and
no value is filled in for it. The committed outputs name the run that made them: `reports/devices.md` (CI
profile), `reports/seed-study.md` (CI profile at other base seeds), `reports/devices-full.md`,
`models/mismatch.lib` and `doc/images/` (full profile).
