# wavestc

wavestc turns sky130_fd_sc_hd cells into IBIS I-V and V-t tables and into SPICE behavioural models built from switching time coefficients, Ku(t)·Ipu(V) + Kd(t)·Ipd(V), as in "Analog SPICE Behavioral Model for Digital I/O Pin Based on IBIS Model" (sections 2.2 and 2.3). It then plays each model back in ngspice against the transistor netlist, on loads that the fit never saw, and reports how far board-style IBIS practice holds for on-chip drivers over the automotive temperature range.

Every number comes from the project's own ngspice runs of the kit netlists with `libs.tech/combined/sky130.lib.spice`. These are the kit's plain SPICE netlists, with no layout parasitics. Against netlists extracted from the cells' layouts, the released models are early and miss the bound at every corner.

## Set-up

    make test        # unit tests, no build needed
    make models      # characterise, write IBIS files and behavioural decks under build/

Either of them, run first, creates a Python virtual environment under `~/.cache/wavestc/` and installs into it the dependencies of `pyproject.toml`, the `test` extra included. The environment is kept outside the tree because `signoff` copies the whole tree for every planted fault. Its name carries the Python version and a hash of `pyproject.toml`, so clones with the same dependencies share one and a change of dependencies gets a new one. The project itself is not installed, because `python -m wavestc` run from the root of a tree imports the package of that tree.

`make bench` builds and replays the cells of `signoff/wavestc.toml` at every corner afresh under `build/bench/`, prints the CPU of each part per arc and the number of ngspice processes for each cell and corner, prints the one-pair CPU of each cell's costliest edge at every corner against 2 s, repeats the whole run to time one that hits the cache, halves the time step at one corner for each cell and prints the largest change, runs the unit tests for their CPU, and projects the 2-core time of `.ci/run` for both configurations, with the cells of the brief that are not built yet taken at the costliest arc measured. It fails when an edge's one-pair CPU passes 2 s or CI's sample projects past 45 minutes. `make ibis-check` reads every IBIS file of the last `make models` again with pyibis-ami and eda-ibis-parser and fails on any difference from our reader or on a missing file. `make signoff` runs the sign-off below with the environment's `python3` first on `PATH`, and `make left-out` checks `signoff/pending` against the last replay records, as CI does after the sign-off. `make models`, `make ibis-check` and `make left-out` work on the corners of `CONFIGURATION`, which is `signoff/wavestc.toml` unless given (`make models CONFIGURATION=signoff/wavestc_sample.toml`).

`make lengths` runs the study that chose the device of the doubled-length fault: for every device whose drain is on the output of a built cell, the transistor cell with that device's `l` doubled on the replay loads at tt_025C_1v80, and the largest delay change against the bound. It needs no build and runs outside CI.

The machine needs ngspice (45 is what we run), the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. The Python packages are numpy, scipy and lmfit, and for the tests and `make ibis-check` pytest and the two IBIS parsers that read our files a second time, pyibis-ami and eda-ibis-parser. The Makefile installs them from PyPI by name, so the machine needs only `python3` (3.11 or later) with its `venv` module.

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine and is not part of this repository. CI runs ngspice on a fixed sample, every cell at tt_025C_1v80 and ff_n40C_1v95, and then

    signoff run signoff/wavestc_sample.toml

whole on what it has just built (`make signoff-sample`), and fails when that fails. The full configuration, `signoff/wavestc.toml`, holds every cell at every corner and signs a release off (`make signoff`). Each change that moves a figure runs it once and names that run in `doc/results.md`. The last line of `signoff` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, which CI prints.

The specification parts, `signoff/wavestc.limits.toml` and `signoff/wavestc_sample.limits.toml`, are locked: each must equal the project's locked copy, which `signoff run` compares. Both configurations include `signoff/cells.toml` for the cells, benches and faults.

## Layout

| Path | Contents |
|---|---|
| `wavestc/` | kit and Liberty reading, arc listing, characterisation, IBIS writer and reader, STC extraction, behavioural decks, loads, measurement, benches, and the rules of the open list (`pending.py`) |
| `decks/` | ngspice deck templates |
| `signoff/` | the full configuration and CI's sample, the cells, benches and faults that both include, the locked limits of each, the pending list |
| `tests/` | unit tests; `cases/` for inputs we write, `fixtures/` for files taken from elsewhere, `faults/` for planted test bugs |
| `doc/` | design review and results |

## Flow

| Step | Writes |
|---|---|
| characterisation: one I-V deck and one AC deck per cell and corner, one V-t deck per arc and edge | `build/cache/KEY/` (I-V, C_comp, V-t) |
| IBIS writing, with C_comp fitted on the light fixture | `build/ibis/CORNER/CELL.ibs` |
| two-pair STC from the IBIS file read back | `build/behavioural/CORNER/CELL.sp` and `CELL.json` |
| arcs and replay benches, under `signoff`; each replay plans its loads from the transistor cell and runs a transistor deck and a model deck for each load, cached like characterisation | `build/replay/CORNER/CELL.csv` |

The documents in `doc/` describe the method, the design review and the measured results.
