# CI budget

CI runs on two cores at least, and `.ci/run` stops with a failure after one hour. The sign-off dominates it: every bench runs at three corners, the comparator's offset bench, the cdac's levels bench and the front end's conversion bench at 30 mismatch samples a corner, and each planted fault repeats its row.

## Make targets

`make help` prints this table. Each time is the wall time of one run of the target on this 8-core machine, as the last column says; a target run a second time with nothing changed does nothing.

| Target | What it runs | Time | Run |
|---|---|---|---|
| `make venvs` | `.venv` (the tool and pytest) and `.venv-hdl21` (Hdl21 and its SKY130 PDK package), from PyPI | 35 s | both venvs created anew from PyPI, on the shared-parts change after commit a015407 |
| `make netlists` | `cells/NAME.spice` of every cell of `sizing/cells.py`, from `design/sizes.toml` | 4.5 s | `make -B netlists`, the three cells with the Hdl21 writer, at commit f075c9d |
| `make layout` | `build/layout/NAME.gds` of every cell, from `design/sizes.toml` and the scripts in `layout/` | 4.8 s and 1.7 s | `make layout` on an empty `build/layout/`, the comparator, the cdac and the front end, at commit f075c9d; the track_hold cell alone on the tree of commit e63ea4e |
| `make test` | the unit tests, with the 20-sample prediction checks at tt and one run of the comparator search | 178 s | 1105 tests and 14 listed misses in 167 s of pytest, at commit f075c9d |
| `make signoff` | `signoff run signoff/phase_frontend.toml`: DRC, LVS, extraction, every row at three corners and the planted faults | 1479 s | `signoff run` at commit f075c9d, all 8 cores (specification 415 s, faults 1064 s) |
| `make tables` | the device, MIM and switch tables under `data/` and their figures under `doc/figures/` | 189 s and about 75 s | the device tables as the Device tables note gives, and the MIM tables with three runs at once |
| `make sizing` | the comparator and DAC searches against `design/targets.toml`, their sections of `design/sizes.toml`, their records under `data/` and their reports | 9.7 s | on the tree of commit a83f87d, all 8 cores (47 s of user CPU) |
| `make study` | the 60-sample Monte Carlo of the preamplifier, the latch and the comparator at tt, ss and ff, the predictions against the last sign-off, and 40 samples of the DAC levels at tt | 460 s and 3 s | seven runs at once at commit e7c814e; the levels six at once at commit a7561ab |
| `make benchmark` | the comparator and DAC table searches against brute-force ngspice runs of the same candidates | 1430 s and 27 s | seven runs at once at commit ffb098c; the DAC six at once at commit a7561ab |
| `make report` | `doc/comparator_sizing.md`, `doc/capdac_sizing.md` and `doc/phase_loop.md` with its spectrum figure | 1.8 s | on the tree of commit a83f87d |
| `make crossings` | `python -m sizing.crossings --write`: 75 `signoff sim` runs of the comparator's, the cdac's and the front end's benches at the 11 crossings of the operating range, extracted, with `data/crossings.csv` and `doc/crossings.md`; not run by CI | 1548 s | seven runs at once on the tree of commit ed99370; 938 simulations, 10775 s of CPU |
| `make datasheet` | `python -m sizing.datasheet`: `doc/datasheet.md` and its figures `doc/figures/datasheet_*.png` from the sign-off run in `build/signoff/phase_frontend`, `data/crossings.csv` where it exists, the sizing records and the front end's GDS; not run by CI | 4.2 s | on the sign-off run of commit eaf141a, before the corner study, on the tree of commit ed99370 |
| `make trackhold` | the track-and-hold sizing: the follower tables, the search of 12 candidates at five corners, the hold MIM, the 30-channel gain match at tt, ss and ff, the benchmark, the chosen follower on the extracted cdac of the sign-off run in `build/signoff/phase_frontend` and `doc/trackhold_sizing.md`; not run by CI | about 11.5 min | on the tree of commit 0e8d3c7 with the track-and-hold changes, eight runs at once (two for the hold and the match): tables 2.2 s of CPU, search 187 s (1405 s of CPU), hold 3.5 s, match 100 s, benchmark 276 s (1871 s of CPU), extracted 128 s (355 s of CPU, five runs at once beside a CI run) |
| `make clean` | removes `build/` | | |

## CPU of the sign-off

Each figure is the CPU (user and system) of one `ngspice -b` run on a deck that `signoff run` left under `build/signoff/phase_frontend/` (extracted netlist, corner tt, sample 1 where there are samples), copied with the sign-off's `.spiceinit` and timed alone with `/usr/bin/time` on this machine. The comparator's rows were timed at commit 71ad1a3, the cdac's at commit c03a6c7 and the front end's at commit f075c9d, in the same way (for `conversion`, the nominal run at tt; the bench adds about 1 s of Python for the loop). The totals take every corner and sample at the cost of that one run.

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
| `conversion` (front end) | one transient of 585 ns, 9 of 333 ns | 20.9 | 93 | 1944 |
| `conversion` at ss, -40 C, 1.62 V, own row `dac_level_cold_low` | as `conversion` | 20.9 | 30 | 627 |
| `codes` (front end) | one transient of 8.33 us | 30.1 | 3 | 90 |
| `supply` (front end) | one transient of 2 us | 12.9 | 3 | 39 |
| fault `level_14_to_12`, front end's level row | as `conversion` | 20.9 | 90 | 1881 |
| fault `i_sign_swapped`, codes row | as `codes` | 30.1 | 3 | 90 |
| `track` (track_hold on the cdac) | two transients, 167 ns and 1 us, at tt, ss, ff and ss and ff at 85 C, 1.62 V | 28.3 | 5 | 142 |
| `track_match` (30 channels) | one DC sweep of 29 points | 7.4 | 6 | 44 |
| fault `follower_class_a`, its own command | the schematic `track` deck at tt, on the clean and the patched copy | about 30 | 2 | about 60 |
| Sum | | | 523 | 6061 |

The `track` and `track_match` rows were timed on the decks of the sign-off run on the tree of commit e63ea4e (the track_hold note), `track` at tt and `track_match` at tt, sample 1; the fault's command was timed in a patched copy outside sign-off.

The `conversion` bench runs 30 samples at each corner for the `dac_level` and `enob` rows, and the nominal run at each corner for the project's `offset_in_place` row, which also gives the flip-ratio check its nominal levels. The level fault moved from the cdac's own row (90 `levels` runs, 315 s) to `dac_level`, which costs it 90 conversion runs. The 93 `conversion` runs of the sign-off run at commit f075c9d printed 19.9 to 26.4 s of ngspice CPU each, 2005 s in all, with eight runs at once.

At commit f075c9d the whole `signoff run` took 24 min 39 s on this machine's 8 cores, with 5750 s of user CPU: the specification 415 s, and the faults 1064 s, almost all of it the level fault's 90 conversion runs, which sign-off ran two or three at a time once the other two faults were done. On two cores the same CPU comes to about 48 minutes of sign-off alone.

## Whole CI run

`.ci/run` on a clean clone at commit 3142674, with an empty HOME, took 1841 s on this 8-core machine: both venvs from PyPI, the netlists and the layout of the three cells, `make test` (1105 tests and 14 listed misses in 202 s), the specification (459 s), the three faults (1082 s), the check of the cdac's levels against its strays and the flip-ratio check of the front end's 4-unit level. By the CPU that the sign-off (5750 s of user CPU at commit f075c9d) and `make test` (523 s) took here, the same run would need about 53 minutes on two cores, inside the one-hour time-out but over the 40 minutes that the plan aimed at; it was not run on two cores. The level fault's 90 conversion runs are the largest single item. The own row `dac_level_cold_low`, added with the corner study at commit 3a9a8fe, adds 30 conversion runs (about 630 s of CPU at the one-run figure), which brings the two-core estimate to about 58 minutes, still inside the time-out with little to spare. It was not run on two cores.

The track-and-hold sizing adds to CI its unit tests (36 s of CPU for the four test files, most of it three transients of the follower deck with stand-ins) and the search's short form, `python -m sizing.trackhold search --kinds push_pull --corners tt`: 12 runs of the follower deck, 133 s of CPU and 24 s on eight cores, measured on the tree of commit 0e8d3c7 with the track-and-hold changes. That is about 3 minutes of CPU more, which takes the two-core estimate above to about 60 minutes, at the time-out; it was not run on two cores. The track_hold cell adds its extraction, 13 sign-off runs and its fault's command, about 250 s of CPU by the table above, and its tests (`tests/test_track_bench.py`); the two-core estimate goes past the time-out by a few minutes, so CI on two cores would need the cell's rows trimmed first. It was not run on two cores.

The same run at commit a60d7df, before the front end, took 373 s: both venvs from PyPI, the netlists, the layout of both cells, `make test` (934 tests and 14 listed misses in 117 s), the specification (102 s), the two faults (107 s) and the check of the cdac's levels against its strays. The same run at commit a83f87d, before the cdac, took 270 s. The comparator search that `tests/test_targets.py` runs once takes 42 s of CPU in one process (`python -m sizing.comparator search --jobs 1`, 1296 candidates, on the tree of commit a83f87d).
