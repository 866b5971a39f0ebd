# Phase ADC front end and comparator sizing

This project holds the front end of a single-comparator, IQ-assisted binary-search phase ADC on SKY130 (`sky130A`), and the Python sizing tool `sizing` that sizes its comparator and DAC from tables measured on the kit's transistor and MIM models. Every cell is drawn in Magic, checked in DRC and LVS, and signed off on its extracted netlist over the tt, ss and ff corners and over mismatch.

The comparator is built: a static preamplifier with a PMOS-input StrongARM latch, AND gates and a NOR SR latch. Its sizes come from the sizing tool's comparator model and search (the Comparator sizing note), which stand on the device tables (the Device tables note), and every offset prediction is checked against ngspice Monte Carlo runs. The DAC's unit capacitor and switches are sized by the tool's DAC model and search (the DAC unit capacitor sizing note), from MIM and switch tables, and its level predictions are checked against ngspice Monte Carlo runs of the schematic levels. The behavioural loop of the five comparisons gives the phase ENOB from given DAC levels and offset (the Behavioural phase loop note). The DAC cell (the cdac note) is built and signed off on its own, with its `levels` bench and two rows of the project's own. The front end (the phase_frontend note) places the comparator on the DAC's top plates and is signed off whole against the supply, level, ENOB and area rows, with full conversions decoded in every octant, a planted level fault and a planted sign fault. The corner study runs the blocks' benches at the crossings of the operating range outside CI (`make crossings`, the Corner crossings note), and `make datasheet` writes the front end's datasheet (the phase_frontend datasheet) with its figures. The later release's parts are listed in `signoff/pending`. Its first step, the track-and-hold's followers, hold capacitor and input range, is sized by the tool (`python -m sizing.trackhold`, the Track-and-hold sizing note), and the track_hold cell (the track_hold note) is drawn, checked in DRC and LVS and run against its own rows on the extracted cdac; its settling row is not met and stands in `signoff/pending`.

## Set-up and use

On a fresh machine, from the project's root:

    make         # venvs, netlists, layout and a whole sign-off run
    make test    # venvs, netlists and the unit tests

`make` ends with `signoff run signoff/phase_frontend.toml`. The sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. CI runs `.ci/run`, which installs what it needs, builds every view from source, runs `make test` (which holds the 20-sample Monte Carlo check of the predictions at tt) and the sign-off, compares the cdac's levels with those predicted from its extracted strays (`python -m sizing.capdac strays`) and the front end's 4-unit level with the input ratio at which its comparator flips (`python -m sizing.flip_ratio`), and prints the prediction check and `signoff/pending`.

`make help` prints every target with what it runs and how long it took, from the Make targets table of the CI budget note. The netlists and the GDS are file targets with their inputs as prerequisites, so `make netlists layout` rebuilds only what changed.

`make sizing` runs both searches against the targets of `design/targets.toml`. Either search takes another file, and refuses a target looser than the specification's row that it names:

    .venv/bin/python -m sizing.comparator search --targets my_targets.toml
    .venv/bin/python -m sizing.capdac search --targets my_targets.toml

With `--write` each writes its section of `design/sizes.toml` and its search record, whose first line then names the file.

The predictions are compared with the drawn cells from a finished sign-off run in `build/signoff/phase_frontend`:

    .venv/bin/python -m sizing.capdac fit-strays --write    # the DAC's stray model from the extracted cdac
    .venv/bin/python -m sizing.capdac measured --write      # DAC levels, worst sample and area against the run
    .venv/bin/python -m sizing.comparator coupling --write  # the extracted couplings onto the comparator's inputs
    .venv/bin/python -m sizing.comparator measured --write  # comparator figures against the run's benches
    .venv/bin/python -m sizing.montecarlo latch-in-place --corner tt,ss,ff --samples 20 --write

The last runs the `latch_in_place` bench on the schematic (the latch inputs at the trip point) and the attempts that found why the latch decides on less in place than alone.

The track-and-hold sizing runs its steps in this order, each writing its record under `data/` (`make trackhold` runs them all):

    .venv/bin/python -m sizing.trackhold_tables --write      # follower gm/ID tables at the two 1.62 V crossings
    .venv/bin/python -m sizing.trackhold search --write      # every candidate at every corner and crossing; [track_hold]
    .venv/bin/python -m sizing.trackhold_hold --write        # the hold MIM, pedestal, droop and switch leakage
    .venv/bin/python -m sizing.trackhold_match --write       # static transfer and gain match, 30 channels a corner
    .venv/bin/python -m sizing.trackhold benchmark --write   # the table seeding against a sweep by transients alone
    .venv/bin/python -m sizing.trackhold extracted --write   # the chosen follower on a sign-off run's extracted cdac
    .venv/bin/python -m sizing.trackhold report              # doc/trackhold_sizing.md from the records

CI runs the short form, the push-pull candidates at tt (`search --kinds push_pull --corners tt`), which also fails when the committed follower is not among them or misses at tt. `short` runs the committed follower alone at one corner.

The loop alone, for any levels (ratios of the 20 units) and offset:

    .venv/bin/python -m sizing.phase_loop --levels 0.2,0.4,0.7,1 --offset-mv 5

prints `enob`, `sndr_db`, `sfdr_db`, the same at a quarter of the amplitude, and the change against the levels 4, 8, 14, 20 of 20.

## Layout of the repository

| Path | Contents |
|---|---|
| `design/sizes.toml` | every device size and the DAC's unit, the one source for netlists and layouts; the comparator, DAC and track-and-hold searches each write their own section |
| `sizing/cells.py` | the table of cells: each cell's ports, size tables and files, read by the writers, the layout, the tests and the `Makefile` |
| `sizing/placement.py` | the cdac's placement map: each unit's site, side and group, or a dummy |
| `design/targets.toml` | the targets of the comparator and DAC searches, each with its unit, its reason and the row of the specification (or the project's own row) that it stands under, and the comparator's candidate grid |
| `sizing/` | the Python package, in layers that `LAYERS` in `sizing/__init__.py` lists lowest first, each module importing only from its own layer or below: sizes and the table of cells; table lookup (`tables`); the kit's model header and corners (`kit_header`); decks; netlist writers (Hdl21 and plain); statistics, records and the ngspice runner (`runner`); the device characterisation that makes the tables; the comparator and DAC models and searches (`comparator_model`, `comparator_search`, `capdac_model`, `capdac_search`, `targets`), the behavioural phase loop and the select patterns of full conversions (`select_patterns`); the checks (Monte Carlo and brute-force benchmarks, the cdac's levels from its extracted strays, `cdac_strays`, the front end's conversion bench, `conversion_bench`, the level from the flip ratio, `flip_ratio`, and the track_hold cell's `track` stimulus and fault check, `track_bench`); the track-and-hold's candidate circuits (`trackhold_circuits`), follower tables and seeding (`trackhold_tables`), transient search (`trackhold_search`), hold capacitor (`trackhold_hold`) and gain match (`trackhold_match`); the reports and the command lines (`comparator`, `capdac`, `montecarlo`, `characterise`, `trackhold`) |
| `data/` | generated device tables (gm/ID, mismatch, Pelgrom fit, MIM units, switches, and the followers' gm/ID at the 1.62 V crossings) and the records of the comparator, DAC and track-and-hold searches, studies and benchmarks, committed |
| `cells/` | generated schematic netlists (committed, never edited) |
| `layout/` | Magic Tcl: a script a cell that writes its GDS (`comparator.tcl`, `cdac.tcl`, `phase_frontend.tcl`, `track_hold.tcl`), and the shared parts they source: `rules.tcl` (units and design rules), `draw.tcl` (shapes, vias, rails, taps, labels, ports and the kit's transistors), `place.tcl` (placement and track packing, no Magic calls), `rows.tcl` (two placed device rows with their tracks, and plain rows planned in blocks), `mirrored_cell.tcl` (the plan and drawing of a mirrored two-row cell), `comparator_cell.tcl` and `cdac_cell.tcl` (each cell's drawing, which the front end draws again as its parts), `track_hold_cell.tcl` (the track-and-hold channel's drawing) and `write.tcl` (the build folder, Magic's DRC and the GDS); `sizes_tcl.py` writes each cell's sizes, and the cdac's placement map, for Magic, and `picture.py` renders the front end's GDS for the datasheet with KLayout's Python module |
| `benches/` | ngspice testbenches that sign-off runs (`NAME.sp`, and `conversion.py`, the front end's command bench), and the parts they include: `supplies.inc`, `clock.inc` (the bit-cycle timing, clock and top reset), `bitcycle.inc` (the clock with the DAC capacitors that the comparator alone sees), `far_plate_step.inc` (the far plates and the measured cycle's times) `trip_search.inc` (the trip-point search of `offset`, `decision` and `wakeup`) and `timed_decisions.inc` (the decisions at 1 mV either side of the trip point, for `decision` and `wakeup`); `levels.sp` is the cdac's, and `level_steps.inc` reads the top-plate steps of its level cycles and of the front end's `conversion` bench; `latch_in_place.sp` is the sizing tool's, which sign-off does not run; `codes.sp` and `supply.sp` are the front end's, with the select patterns that `python -m sizing.select_patterns` writes (`codes_stimulus.inc`, `codes_expected.inc`, `supply_stimulus.inc`, generated and committed); `track.sp` (with `track_stimulus.inc`, which `python -m sizing.track_bench stimulus` writes) and `track_match.py` are the track_hold cell's |
| `signoff/` | sign-off configuration, the locked limits, the pending list, and `crossings.toml`, which adds the crossings of the operating range as corners for the corner study |
| `tests/` | unit tests, test cases and planted faults |
| `doc/` | design notes, the design review table, the CI budget, the corner study and the front end's datasheet (generated, with its figures in `doc/figures/`) |

## Tools and packages

| Tool or package | Version used | Role |
|---|---|---|
| `signoff` | 1.6c | DRC, LVS, extraction and the specification over corners and mismatch |
| ngspice | 45 | simulation |
| Magic, Netgen, KLayout | 8.3, 1.5, 0.30 | layout, extraction, LVS and DRC (through `signoff`) |
| SKY130 PDK (`sky130A`) | under `$PDK_ROOT` | models and device generators |
| `hdl21`, `sky130-hdl21` | 7.0.0, 7.0.0 | schematic generator, in `.venv-hdl21` |
| numpy, pytest | from PyPI | the tool and its tests, in `.venv` |
| matplotlib | from PyPI | the figures of `make tables` and `make report`, and a test of the spectrum plot, in `.venv` |

Both Hdl21 packages are served at the versions named in the plan. Without `.venv-hdl21` the plain writer in `sizing/schematic.py` writes the same netlist, and a test holds the two writers to the same text.
