# CI budget

CI runs on two cores at least, and `.ci/run` stops with a failure after one hour. The sign-off dominates it: every bench runs at three corners, the comparator's offset bench and the cdac's levels bench at 30 mismatch samples a corner, and each planted fault repeats its row.

## Make targets

`make help` prints this table. Each time is the wall time of one run of the target on this 8-core machine, as the last column says; a target run a second time with nothing changed does nothing.

| Target | What it runs | Time | Run |
|---|---|---|---|
| `make venvs` | `.venv` (the tool and pytest) and `.venv-hdl21` (Hdl21 and its SKY130 PDK package), from PyPI | 35 s | both venvs created anew from PyPI, on the shared-parts change after commit a015407 |
| `make netlists` | `cells/NAME.spice` of every cell of `sizing/cells.py`, from `design/sizes.toml` | 2.1 s | `make -B netlists`, both cells, at commit c03a6c7 |
| `make layout` | `build/layout/NAME.gds` of every cell, from `design/sizes.toml` and the scripts in `layout/` | 2.3 s | `make layout` on an empty `build/layout/`, the comparator and the cdac, at commit c03a6c7 |
| `make test` | the unit tests, with the 20-sample prediction checks at tt and one run of the comparator search | 117 s | 934 tests and 14 listed misses in 117 s of pytest, in `.ci/run` at commit a60d7df |
| `make signoff` | `signoff run signoff/phase_frontend.toml`: DRC, LVS, extraction, every row at three corners and the planted faults | 245 s | `signoff run` at commit c03a6c7, all 8 cores (specification 115 s, faults 118 s) |
| `make tables` | the device, MIM and switch tables under `data/` and their figures under `doc/figures/` | 189 s and about 75 s | the device tables as the Device tables note gives, and the MIM tables with three runs at once |
| `make sizing` | the comparator and DAC searches against `design/targets.toml`, their sections of `design/sizes.toml`, their records under `data/` and their reports | 9.7 s | on the tree of commit a83f87d, all 8 cores (47 s of user CPU) |
| `make study` | the 60-sample Monte Carlo of the preamplifier, the latch and the comparator at tt, ss and ff, the predictions against the last sign-off, and 40 samples of the DAC levels at tt | 460 s and 3 s | seven runs at once at commit e7c814e; the levels six at once at commit a7561ab |
| `make benchmark` | the comparator and DAC table searches against brute-force ngspice runs of the same candidates | 1430 s and 27 s | seven runs at once at commit ffb098c; the DAC six at once at commit a7561ab |
| `make report` | `doc/comparator_sizing.md`, `doc/capdac_sizing.md` and `doc/phase_loop.md` with its spectrum figure | 1.8 s | on the tree of commit a83f87d |
| `make clean` | removes `build/` | | |

## CPU of the sign-off

Each figure is the CPU (user and system) of one `ngspice -b run.sp` on a deck that `signoff run` left under `build/signoff/phase_frontend/` at commit 71ad1a3 (extracted netlist, corner tt, sample 1 where there are samples), copied with the sign-off's `.spiceinit` and timed alone with `/usr/bin/time` on this machine. A second pass came within 0.12 s of every figure, and every copy printed the figures of the sign-off's own log. The totals take every corner and sample at the cost of tt sample 1. The benches, netlists and layout are the same at commit a83f87d.

| Bench | Analyses | CPU of one run (s) | Runs | CPU in all (s) |
|---|---|---|---|---|
| `offset` | 10 transients of 333 ns | 4.74 | 90 | 427 |
| `decision` | 10 transients of 333 ns, 2 more at a 0.1 ns step | 6.67 | 3 | 20 |
| `wakeup` | 10 transients of 500 ns, 2 more at a 0.1 ns step | 9.92 | 3 | 30 |
| `preamp` | one AC analysis | 0.30 | 3 | 1 |
| `current` | one transient of 1 us | 1.54 | 3 | 5 |
| `kickback` | 2 transients of 333 ns | 1.12 | 3 | 3 |
| fault `input_pair_minimum`, offset row | 10 transients of 333 ns | 4.00 | 90 | 360 |
| `levels` (cdac) | one transient of 833 ns | 3.2 | 93 | 298 |
| fault `level_14_to_12`, cdac level row | one transient of 833 ns | 3.5 | 90 | 315 |
| Sum | | | 378 | 1458 |

The comparator's rows were timed at commit 71ad1a3 and the cdac's at commit c03a6c7, in the same way (first pass 3.3 s, second 3.2 s for `levels`; 3.5 s both passes for the fault). The cdac adds 93 runs of `levels` (30 samples and the nominal run at each corner) and 90 runs of its fault, whose build remakes the netlists and both layouts. The whole `signoff run` at commit 71ad1a3 took 120 s on 8 cores, with 843 s of user CPU, close to the comparator's share of the sum above. At commit c03a6c7 it took about 245 s on 8 cores (specification 115 s, faults 118 s, the rest under 15 s). On two cores the simulation alone comes to about 12 minutes.

## Whole CI run

`.ci/run` on a clean clone at commit a60d7df, with an empty HOME, took 373 s on this 8-core machine: both venvs from PyPI, the netlists, the layout of both cells, `make test` (934 tests and 14 listed misses in 117 s), the specification (102 s), the two faults (107 s) and the check of the cdac's levels against its strays. The same run at commit a83f87d, before the cdac, took 270 s. The comparator search that `tests/test_targets.py` runs once takes 42 s of CPU in one process (`python -m sizing.comparator search --jobs 1`, 1296 candidates, on the tree of commit a83f87d).
