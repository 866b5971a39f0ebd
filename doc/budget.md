# CI budget

CI runs on two cores at least, and `.ci/run` stops with a failure after one hour. The sign-off dominates it: every comparator bench runs at three corners, the offset bench at 30 mismatch samples a corner, and the planted fault repeats the offset row.

## CPU of one run

Each figure is the user CPU of one `ngspice -b run.sp` on a deck that `signoff run` left under `build/signoff/phase_frontend/` (extracted netlist, commit afbc483, corner tt, sample 1 where there are samples), timed with `/usr/bin/time` on this machine with five runs at once. Loading the kit's models takes well under a second of it: the `preamp` run, one AC analysis, takes 0.3 s in all.

| Bench | Analyses | CPU of one run (s) | Runs | CPU in all (s) |
|---|---|---|---|---|
| `offset` | 10 transients of 333 ns | 5.9 | 90 | 531 |
| `decision` | 12 transients of 333 ns | 7.9 | 3 | 24 |
| `wakeup` | 12 transients of 500 ns | 11.3 | 3 | 34 |
| `preamp` | one AC analysis | 0.3 | 3 | 1 |
| `current` | one transient of 1 us | 1.5 | 3 | 5 |
| `kickback` (the tt run of `signoff sim signoff/phase_frontend.toml kickback --corner tt`, extracted, at commit 9642b99 with uncommitted changes in the working tree, timed alone) | 2 transients of 333 ns | 3.7 | 3 | 11 |
| fault `input_pair_minimum`, offset row | 10 transients of 333 ns | 4.9 | 90 | 441 |
| Sum | | | 192 | 1036 |

That is about 9 minutes of simulation on two cores. The searches run with a time step of 0.25 ns and the timed decisions with 0.1 ns. In runs by hand before commit 15010f6, on one offset sample of the schematic of an earlier version of the comparator, the offset read -0.08 mV at 0.05, 0.1, 0.2, 0.3 and 0.5 ns, and -4.9 mV at 1 ns.

## Whole CI run

`.ci/run` on a clean clone at commit 45382f5, with an empty HOME, took 176 s on this 8-core machine, including both venvs (created and filled from PyPI), the netlist, the layout, the unit tests and the whole sign-off (68 s for the specification and 57 s for the fault).

The same run at commit 2a97b8f, pinned to two cores with `taskset -c 0,1`, took 515 s: 259 s for the specification and 202 s for the fault.

## Unit tests

`make test` ran 188 tests and 11 listed misses in 71 s on this machine (8 cores, 156 s of user CPU), timed with `/usr/bin/time` after commit 21f2544. The device runs of `tests/test_device_runs.py` take most of it: about 250 short ngspice runs, of which 200 are the separate one-pair runs that the one-deck mismatch check compares against. Pinned to two cores with `taskset -c 0,1`, they took 80 s. `make tables` is not part of CI; the CI rerun of the tables is one of those tests.

The whole `.ci/run` on a clean clone at commit 21f2544, with an empty HOME, took 489 s on this 8-core machine, 183 s of it for the specification and 141 s for the fault. The same sign-off took 68 s and 57 s at commit 45382f5. The benches and the sign-off configuration are the same at both commits, and we did not find out why this run was slower.
