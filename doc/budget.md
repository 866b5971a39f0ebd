# CI budget

CI runs on two cores at least, and `.ci/run` stops with a failure after one hour. The sign-off dominates it: every comparator bench runs at three corners, the offset bench at 30 mismatch samples a corner, and the planted fault repeats the offset row.

## Make targets

`make help` prints this table. Each time is the wall time of one run of the target on this 8-core machine, as the last column says; a target run a second time with nothing changed does nothing.

| Target | What it runs | Time | Run |
|---|---|---|---|
| `make venvs` | `.venv` (the tool and pytest) and `.venv-hdl21` (Hdl21 and its SKY130 PDK package), from PyPI | 35 s | both venvs created anew from PyPI, on the shared-parts change after commit a015407 |
| `make netlists` | `cells/NAME.spice` of every cell of `sizing/cells.py`, from `design/sizes.toml` | 2.3 s | `make -B netlists`, same change |
| `make layout` | `build/layout/NAME.gds` of every cell, from `design/sizes.toml` and the scripts in `layout/` | 1.3 s | `make layout` on an empty `build/`, same change |
| `make test` | the unit tests, with the 20-sample prediction checks at tt | 109 s | 725 tests and 14 listed misses in 101 s of pytest, same change |
| `make signoff` | `signoff run signoff/phase_frontend.toml`: DRC, LVS, extraction, every row at three corners and the planted fault | 122 s | `signoff run` on the same change, all 8 cores (14 min of user CPU) |
| `make tables` | the device, MIM and switch tables under `data/` and their figures under `doc/figures/` | 189 s and about 75 s | the device tables as the Device tables note gives, and the MIM tables with three runs at once |
| `make sizing` | the comparator and DAC searches, their sections of `design/sizes.toml`, their records under `data/` and their reports | 17 s and 6 s | the comparator before commit e7c814e, the DAC at commit a7561ab |
| `make study` | the 60-sample Monte Carlo of the preamplifier, the latch and the comparator at tt, ss and ff, the predictions against the last sign-off, and 40 samples of the DAC levels at tt | 460 s and 3 s | seven runs at once at commit e7c814e; the levels six at once at commit a7561ab |
| `make benchmark` | the comparator and DAC table searches against brute-force ngspice runs of the same candidates | 1430 s and 27 s | seven runs at once at commit ffb098c; the DAC six at once at commit a7561ab |
| `make report` | `doc/comparator_sizing.md`, `doc/capdac_sizing.md` and `doc/phase_loop.md` with its spectrum figure | 3.0 s | at commit a015407 |
| `make clean` | removes `build/` | | |

## CPU of one run

Each figure is the user CPU of one `ngspice -b run.sp` on a deck that `signoff run` left under `build/signoff/phase_frontend/` (extracted netlist, corner tt, sample 1 where there are samples), timed alone with `/usr/bin/time` on this machine. The runs are those of the sign-off on the netlist and layout of commit e7c814e. Loading the kit's models takes well under a second of each: the `preamp` run, one AC analysis, takes 1.0 s in all.

| Bench | Analyses | CPU of one run (s) | Runs | CPU in all (s) |
|---|---|---|---|---|
| `offset` | 10 transients of 333 ns | 13.7 | 90 | 1233 |
| `decision` | 12 transients of 333 ns | 18.3 | 3 | 55 |
| `wakeup` | 12 transients of 500 ns | 27.2 | 3 | 82 |
| `preamp` | one AC analysis | 1.0 | 3 | 3 |
| `current` | one transient of 1 us | 4.3 | 3 | 13 |
| `kickback` | 2 transients of 333 ns | 4.1 | 3 | 12 |
| fault `input_pair_minimum`, offset row | 10 transients of 333 ns | 11.7 | 90 | 1053 |
| Sum | | | 195 | 2451 |

That is about 20 minutes of simulation on two cores. The figures are more than twice those measured at commit afbc483 (5.9 s for an offset run then). The offset deck of that commit's sign-off, timed again on the same day as the table, took 12.1 s, so this machine runs ngspice slower now than it did then, and the re-sized comparator is not the cause. The searches run with a time step of 0.25 ns and the timed decisions with 0.1 ns. In runs by hand before commit 15010f6, on one offset sample of the schematic of an earlier version of the comparator, the offset read -0.08 mV at 0.05, 0.1, 0.2, 0.3 and 0.5 ns, and -4.9 mV at 1 ns.

## Whole CI run

`.ci/run` on a clean clone at commit 45382f5, with an empty HOME, took 176 s on this 8-core machine, including both venvs (created and filled from PyPI), the netlist, the layout, the unit tests and the whole sign-off (68 s for the specification and 57 s for the fault).

The same run at commit 2a97b8f, pinned to two cores with `taskset -c 0,1`, took 515 s: 259 s for the specification and 202 s for the fault.

## Unit tests

`make test` ran 188 tests and 11 listed misses in 71 s on this machine (8 cores, 156 s of user CPU), timed with `/usr/bin/time` after commit 21f2544. The device runs of `tests/test_device_runs.py` took most of it: about 250 short ngspice runs, of which 200 are the separate one-pair runs that the one-deck mismatch check compares against. Pinned to two cores with `taskset -c 0,1`, they took 80 s. `make tables` is not part of CI; the CI rerun of the tables is one of those tests.

The prediction check (`tests/test_prediction_check.py`) adds 20 schematic samples each of the preamplifier, the latch and the comparator at tt, and 20 of the comparator with the minimum input pair. In the 60-sample study at commit e7c814e, with seven runs at once, a preamplifier run took 1.6 s of CPU, a latch run 1.8 s and a comparator run 12.9 s, so the check costs about 590 s of CPU. `make test` then ran 335 tests and 11 listed misses in 181 s on this machine (8 cores), after commit ffb098c.

The DAC sizing adds to `make test` 20 schematic samples of the DAC levels at tt (0.37 s of CPU a run, 7.4 s in all, with the 40-sample study before its commit), a 200-unit MIM deck and 40 one-pair MIM runs (under 1 s each), a few switch runs, and the search on the committed tables (about 6 s a run, run twice). The older library's MIM runs (30 s each to read the library) stay in `make tables`, outside CI.

The whole `.ci/run` on a clean clone at commit 1509a6f, with an empty HOME, took 557 s on this 8-core machine: `make test` ran 620 tests and 12 listed misses in 210 s, the specification 131 s and the fault 114 s.

The whole `.ci/run` on a clean clone at commit 5d14827, with an empty HOME, took 590 s on this 8-core machine: 211 s for `make test`, 175 s for the specification and 119 s for the fault.

The whole `.ci/run` on a clean clone at commit 21f2544, with an empty HOME, took 489 s on this 8-core machine, 183 s of it for the specification and 141 s for the fault. The same sign-off took 68 s and 57 s at commit 45382f5. The benches and the sign-off configuration are the same at both commits; the slower ngspice runs above are the likely cause.

The whole `.ci/run` on a clean clone at commit 313a1fd, with an empty HOME, took 266 s on this 8-core machine: `make test` ran 725 tests and 14 listed misses in 99 s, the specification 66 s and the fault 54 s.
