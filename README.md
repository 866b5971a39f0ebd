# Phase ADC front end and comparator sizing

This project holds the front end of a single-comparator, IQ-assisted binary-search phase ADC on SKY130 (`sky130A`), and the Python sizing tool `sizing` that sizes its comparator and DAC from tables measured on the kit's transistor and MIM models. Every cell is drawn in Magic, checked in DRC and LVS, and signed off on its extracted netlist over the tt, ss and ff corners and over mismatch.

The comparator is built: a static preamplifier with a PMOS-input StrongARM latch, AND gates and a NOR SR latch. Its sizes come from the sizing tool's comparator model and search (the Comparator sizing note), which stand on the device tables (the Device tables note), and every offset prediction is checked against ngspice Monte Carlo runs. The DAC's unit capacitor and switches are sized by the tool's DAC model and search (the DAC unit capacitor sizing note), from MIM and switch tables, and its level predictions are checked against ngspice Monte Carlo runs of the schematic levels. The behavioural loop of the five comparisons gives the phase ENOB from given DAC levels and offset (the Behavioural phase loop note). The DAC cell and the assembled front end are not built yet, and `signoff/pending` lists each of them.

## Set-up and use

On a fresh machine, from the project's root:

    make         # venvs, netlists, layout and a whole sign-off run
    make test    # venvs, netlists and the unit tests

`make` ends with `signoff run signoff/phase_frontend.toml`. The sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. CI runs `.ci/run`, which installs what it needs, builds every view from source, runs `make test` (which holds the 20-sample Monte Carlo check of the predictions at tt) and the sign-off, and prints the prediction check and `signoff/pending`.

Other targets:

| Target | What it does |
|---|---|
| `make venvs` | `.venv` (the tool and pytest) and `.venv-hdl21` (Hdl21 and its SKY130 PDK package) |
| `make netlists` | `cells/comparator.spice` from `design/sizes.toml` |
| `make layout` | `build/layout/comparator.gds` from `design/sizes.toml` |
| `make signoff` | the sign-off run alone |
| `make tables` | the device, MIM and switch tables under `data/` and their figures under `doc/figures/`, from ngspice runs on the kit's models (189 s on 8 cores for the device tables, as the device tables note gives, and about 75 s more for the MIM tables with three runs at once) |
| `make sizing` | the comparator and DAC searches: their sections of `design/sizes.toml`, their records `data/comparator_search.csv` and `data/capdac_search.csv`, and the reports `doc/comparator_sizing.md` and `doc/capdac_sizing.md` (17 s on 8 cores for the comparator, timed before commit e7c814e, and 6 s for the DAC) |
| `make study` | the 60-sample Monte Carlo of the preamplifier, the latch and the comparator at tt, ss and ff, the predictions against the last sign-off run, and 40 samples of the DAC's schematic levels at tt, kept under `data/` (460 s with seven runs at once for the comparator study at commit e7c814e, and 3 s for the levels with six at once at commit a7561ab) |
| `make benchmark` | the comparator and DAC table searches against brute-force ngspice runs of the same candidates (1430 s with seven runs at once at commit ffb098c for the comparator, and 27 s with six runs at once at commit a7561ab for the DAC, as the DAC unit capacitor sizing note gives) |
| `make report` | `doc/comparator_sizing.md` and `doc/capdac_sizing.md` from the sizes, the tables and the records, and `doc/phase_loop.md` with its spectrum figure from the behavioural loop |

The loop alone, for any levels (ratios of the 20 units) and offset:

    .venv/bin/python -m sizing.phase_loop --levels 0.2,0.4,0.7,1 --offset-mv 5

prints `enob`, `sndr_db`, `sfdr_db`, the same at a quarter of the amplitude, and the change against the levels 4, 8, 14, 20 of 20.

## Layout of the repository

| Path | Contents |
|---|---|
| `design/sizes.toml` | every device size and the DAC's unit, the one source for netlists and layouts; the comparator and DAC searches each write their own section |
| `sizing/` | the Python package: sizes reader, netlist writers (Hdl21 and plain), device characterisation and table lookup, the comparator and DAC models and searches, the Monte-Carlo checks, the brute-force benchmarks, the behavioural phase loop |
| `data/` | generated device tables (gm/ID, mismatch, Pelgrom fit, MIM units, switches) and the records of the comparator and DAC searches, studies and benchmarks, committed |
| `cells/` | generated schematic netlists (committed, never edited) |
| `layout/` | Magic Tcl scripts that draw each cell |
| `benches/` | ngspice testbenches that sign-off runs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test cases and planted faults |
| `doc/` | design notes, the design review table and the CI budget |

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
