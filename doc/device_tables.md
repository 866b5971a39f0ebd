# Device tables

The sizing tool looks up `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` in tables that ngspice measured on the kit's combined models, with the same model header that sign-off writes for its runs. `make tables` writes them under `data/`, with their figures under `doc/figures/`, and `sizing.tables` reads them. The DAC's MIM unit and its transmission gates have tables of their own, which `make tables` writes too. Every table's first line names the command that made it, and its heading gives the kit, the models, the corner and the ngspice version.

| File | Contents |
|---|---|
| `data/gmid_DEVICE_CORNER.csv` | gm/ID table of one device at one corner of the specification (tt 27 C, ss 85 C, ff -40 C) |
| `data/mismatch_DEVICE.csv` | mismatch grid of one device, every corner |
| `data/pelgrom.csv` | Pelgrom fit of every device and corner |
| `data/mim_combined.csv` | MIM unit capacitance and mismatch with the combined models |
| `data/mim_legacy.csv` | the same with the kit's older ngspice library |
| `data/switch_tg.csv` | on-conductance and channel charge of two transmission gates |

## gm/ID tables

Each table sweeps VGS from 0 to 1.8 V in 10 mV steps at VDS of 0.1, 0.45, 0.9 and 1.35 V, VSB = 0, for L of 0.15, 0.25, 0.5, 1, 2 and 4 um. The device is one finger of W = 2 um. One ngspice run covers a device, a corner and a length, and every value is read from ngspice's device parameters (`@m...[gm]` and the like) during the DC sweep. The pfet is swept with its source and bulk at ground and its gate and drain below it, so its table holds magnitudes.

| Column | Unit | Meaning |
|---|---|---|
| `l_um`, `vds_v`, `vgs_v` | um, V, V | the grid |
| `id_w_ua_um` | uA/um | drain current per width |
| `gm_id_per_v` | 1/V | gm/ID, from the model's gm |
| `gm_gds` | | intrinsic gain |
| `ft_ghz` | GHz | gm / (2 pi Cgg) |
| `cgg_w_ff_um`, `cgs_w_ff_um`, `cgd_w_ff_um` | fF/um | gate capacitances per width, overlap included |
| `cdb_w_ff_um` | fF/um | drain junction capacitance per width at VDB = VDS, with the netlist's drain area and perimeter (0.29 um of diffusion a finger) |
| `cdg_w_ff_um` | fF/um | intrinsic dQd/dVg per width, overlap left out, negative in saturation; a diode-connected device loads its node with cgg - cgd + cdg + cdb |

The gm is the model's own, which leaves out the source and drain resistance: at the terminals gm read 1 % lower at L = 0.5 um and VGS = VDS = 0.9 V (an AC run by hand at tt), and it is up to 7 % lower in strong inversion at L = 0.15 um (the grid's gm/ID below). The model's own `cgg`, `cgs` and `cgd` leave out the overlap capacitances, which it reports apart (`cgso`, `cgdo`, `cgbo`). The tables add them, so that Cgd is the Miller capacitance that a designer expects and not the near-zero intrinsic part in saturation.

`sizing.tables` interpolates linearly in VGS and VDS and in log L, and takes the logarithm of the current. For sizing, `at_density` looks a quantity up at a current density instead of a gate voltage. It reads each neighbouring length at the same current per square (ID L / W), which sets the inversion level, and interpolates the two in log L. At a fixed VGS, interpolation between lengths follows the threshold's change with L poorly near and below threshold (8 to 10 % on the current at L = 0.7 um, and up to 25 % below 0.5 um, in a run by hand at tt). That is why the tool sizes at a current density.

The tables are measured at one finger width, and the kit's models do not scale with width. At a fixed VGS the threshold's dependence on width dominates: at VGS = 0.9 V and L = 0.5 um the pfet carries 0.41 uA/um at W = 0.42 um and 0.066 uA/um at W = 8 um (a run by hand at tt). At a fixed current density the difference is smaller but not negligible. Against fingers of 1 and 8 um the table's gm/ID reads +3.2 % and -5.5 % for the nfet at L = 2 um and 3.16 uA/um, -3.6 % and -7.0 % for the pfet at 0.5 um and 0.003 uA/um, and -2.9 % and -17 % for the nfet at 0.15 um and 0.001 uA/um (the listed misses of `test_gm_id_at_other_finger_widths`). Devices sized from these tables are best drawn in fingers of 2 um.

Two things in the models are worth knowing when reading the figures. The pfet has two slopes below threshold: gm/ID reaches 26 to 40 up to about 1e-6 uA/um (at L = 1 um), and then stays near 15 to 21 from 1e-3 to 1e-1 uA/um before it falls. The nfet at ss already carries 8e-7 uA/um at VGS = 0 and L = 1 um.

![gm/ID against ID/W at tt](figures/gm_id_tt.png)

The figure is drawn by `python -m sizing.plots` (a step of `make tables`) from the committed tables.

## Mismatch grid

The grid covers W of 0.42, 1, 2, 4 and 8 um and L of 0.15, 0.5, 1, 2 and 4 um, at every corner, with two current densities a device. The densities are currents per square (ID L / W), so that each sits at about the same inversion level at every length.

| Device | Weak inversion | Strong inversion | gm/ID over the grid, weak | gm/ID over the grid, strong |
|---|---|---|---|---|
| nfet_01v8 | 5 nA a square | 5 uA a square | 19 to 32 | 6.5 to 12 |
| pfet_01v8 | 2 nA a square | 2 uA a square | 13 to 21 | 5.3 to 9.5 |

Each point is one ngspice run of 200 pairs, with the mismatch switch on and a seed of its own. Every device of a pair has its gate on one common source and its drain on another at |VDS| = 0.9 V. A coarse gate sweep finds where the pairs carry the current on average, and a fine sweep of eight device sigmas either side of that point gives every device's current against VGS. From those curves each pair gives its delta-VGS at the target current and its delta-ID/ID at the common gate voltage where the pairs carry that current on average. A fixed VDS keeps the drain-induced barrier lowering out of delta-VGS, which a diode-connected pair would divide by 1 + eta. The grid's gm/ID is the slope of the terminal current at that point, so it agrees with the tables in weak inversion within 0.5 % and lies up to 7 % below them in strong inversion at L = 0.15 um.

`sizing.tables` interpolates sigma times sqrt(W L) bilinearly in 1/W and 1/L, the terms in which the kit scales its threshold. Interpolation in log W and log L read 14 % above a 200-pair deck of 1/0.3 um (nfet, tt) in a run of `test_interpolated_mismatch_agrees_with_200_pairs_off_the_grid` before it was changed.

The kit's combined models vary only the threshold of a device, by `sw_mm_vth0` / sqrt(W L), and the nfet multiplies that by a factor in 1/L, 1/W and 1/(W L), which is 4.1 at the minimum size. The grid follows that term. Over the points with L of 0.5 um or more, the measured sigma is 0.99 to 1.01 of it on average at every corner for both devices. The pfet at L = 0.15 um reads 0.88 to 0.90 of it. The current mismatch is the threshold term alone: where gm/ID times sigma(delta-VGS) is under 10 %, sigma(delta-ID/ID) equals it within 1 %.

| Size (um) | Device | sigma of delta-VGS, weak, tt (mV) | strong, tt (mV) | weak, ss (mV) | strong, ss (mV) |
|---|---|---|---|---|---|
| 0.42 / 0.15 | nfet_01v8 | 76.6 | 82.4 | 76.5 | 75.5 |
| 0.42 / 0.15 | pfet_01v8 | 30.3 | 27.3 | 29.0 | 28.3 |
| 1 / 1 | nfet_01v8 | 6.42 | 6.28 | 6.33 | 6.30 |
| 1 / 1 | pfet_01v8 | 7.96 | 8.71 | 7.27 | 8.10 |
| 8 / 4 | nfet_01v8 | 0.83 | 0.90 | 0.91 | 0.76 |
| 8 / 4 | pfet_01v8 | 1.53 | 1.39 | 1.42 | 1.49 |

A sigma from 200 pairs has a 95 % interval of -9 % to +11 % about itself, so the spread between the columns of one row is sampling.

### Pelgrom fit

A_VT is fitted to sigma(delta-VGS) against 1/sqrt(W L) over both densities, with the least relative error, so that large and small devices count alike. A_beta squared is the mean of (sigma(delta-ID/ID)^2 - (gm/ID sigma(delta-VGS))^2) W L over the points where the threshold term is under 10 %. The tool interpolates the grid and uses the fit only as a check.

| Device | Corner | A_VT (mV um) | A_beta squared (%^2 um^2) | Measured sigma over the fit's, least to greatest |
|---|---|---|---|---|
| nfet_01v8 | tt | 5.91 | -0.13 | 0.77 to 3.50 |
| nfet_01v8 | ss | 5.98 | -0.10 | 0.72 to 3.21 |
| nfet_01v8 | ff | 5.89 | -0.21 | 0.78 to 3.78 |
| pfet_01v8 | tt | 8.00 | -0.23 | 0.82 to 1.17 |
| pfet_01v8 | ss | 8.04 | -0.20 | 0.86 to 1.16 |
| pfet_01v8 | ff | 8.03 | -0.27 | 0.81 to 1.16 |

A_beta is zero within the spread of the samples, since the models draw no current-factor mismatch, so `data/pelgrom.csv` gives A_beta as 0 and its signed square beside it. One A_VT cannot describe the nfet: its minimum size has 3.5 times the sigma that the fit gives. The first look in the plan's Sizing tool section (20 diode-connected pairs a size) had 7 to 10 mV um for the nfet above 2 um2 and 106 mV at 0.42/0.15 um; the grid gives 4.3 to 6.1 mV um above 2 um2 and 76.6 and 82.4 mV at the minimum size. The comparator's present offset budget used 8 mV um for the nfet and 11.5 mV um for the pfet, both on the safe side of the grid (the pfet gives 7.6 to 9.4 mV um above 2 um2).

![sigma of delta-VGS against 1/sqrt(WL) at tt, with the fit](figures/mismatch_tt.png)

## MIM units

The DAC's unit capacitor is a square `sky130_fd_pr__cap_mim_m3_1`. Units of 2, 3, 4, 6 and 8 um a side were measured at tt and 27 C, with 1000 units of a size in one ngspice run and a seed of its own, because the kit draws the mismatch per instance. Each unit is placed between a 1 V AC source and ground, in series with its own 0 V source, and its capacitance is |I| / (2 pi f) at 1 MHz. The older library puts the plate and via resistance in series with each unit, so a run fails if any unit's in-phase current exceeds 1e-4 of its quadrature current. The largest ratio seen was 2e-8.

Every size was run with two sets of models:

- the combined models, with the header that sign-off writes (MC_MM_SWITCH=1). The tool sizes against these.
- the kit's older ngspice library, section tt_mm, which applies 2.8 % um to a unit. Its sigma is reported beside the first as a second figure.

| Unit (um) | Mean, combined (fF) | Sigma, combined (%) | Mean, older library (fF) | Sigma, older library (%) |
|---|---|---|---|---|
| 2 x 2 | 9.244 | 0.218 | 9.296 | 1.478 |
| 3 x 3 | 19.85 | 0.152 | 19.96 | 0.965 |
| 4 x 4 | 34.44 | 0.115 | 34.63 | 0.693 |
| 6 x 6 | 75.64 | 0.0777 | 75.94 | 0.459 |
| 8 x 8 | 132.8 | 0.0557 | 133.3 | 0.345 |

The figures are from the run of `python -m sizing.characterise mim` that wrote the committed tables. Sigma is the standard deviation of one unit as a share of its mean. A sigma from 1000 units has a 95 % interval of -4.2 % to +4.6 % about itself.

The two sets of models differ in form. The combined models give a unit 2.0 fF/um2 on sides 0.15 um longer than drawn, with a sigma of 0.47 % um over the square root of that area (0.219 % at 2 x 2 um). The older library gives 2.0 fF/um2 and 0.19 fF/um on sides 25 nm shorter than drawn, with 2.8 % um (1.42 % at 2 x 2 um). Every measured mean and sigma agrees with these terms within its sampling error. By these terms the older library's sigma is 6.5 times the combined one at 2 x 2 um and 6.1 times at 8 x 8 um.

The mean is fitted as C = ca W L + cp 2 (W + L) over the five sizes, with the least relative error:

| Models | ca (fF/um2) | cp (fF/um) |
|---|---|---|
| combined | 1.99664 | 0.15682 |
| older library | 2.00222 | 0.161285 |

The fit is within 0.05 % of every measured mean. `sizing.tables.load_mim` reads either table. Its `mean_ff(w, l)` comes from the fit and holds beyond the measured sizes (0.1 % low at 20 um with the combined models, whose side offset gives a small constant term that the fit lacks). Its `sigma_pct(w, l)` is linear in 1/sqrt(W L) between the measured sizes, and a unit outside 4 to 64 um2 is refused. A side below 2 um is refused by both, since the kit's device generator draws no MIM side below that.

## Switches

The switch table holds two transmission gates:

| Pair | nfet | pfet |
|---|---|---|
| std | `sky130_fd_pr__nfet_01v8`, L = 0.15 um | `sky130_fd_pr__pfet_01v8`, L = 0.15 um |
| lvt | `sky130_fd_pr__nfet_01v8_lvt`, L = 0.15 um | `sky130_fd_pr__pfet_01v8_lvt`, L = 0.35 um, its shortest |

Each device is one finger of W = 1 um with the netlist's diffusion and series resistance terms, as in the other tables. The gates are fully on: the nfet gate is at VDD and its bulk at ground, the pfet gate is at ground and its bulk at VDD. Source and drain sit 0.5 mV either side of the channel voltage, which is swept from 0.5 to 1.3 V in 50 mV steps. The runs use the combined models without mismatch at the three corners of the specification and at one crossing outside it, `ss_cold_low` (ss models, -40 C, VDD = 1.62 V).

A device's conductance is half the difference of its drain-side and source-side currents over the 1 mV. This cancels the junction leakage, which is larger than the channel current of the std pfet at ff near 0.5 V. Below threshold the conductance changes threefold in 50 mV, so the loader interpolates each device's conductance as its logarithm, and the charge linearly. It refuses voltages outside 0.5 to 1.3 V.

| Corner | Temperature (C) | VDD (V) | std at 0.9 V (kohm um) | std, worst (kohm um) | lvt at 0.9 V (kohm um) | lvt, worst (kohm um) |
|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | 11.20 | 18.70 at 1.0 V | 3.31 | 8.80 at 1.15 V |
| ss | 85 | 1.8 | 12.55 | 17.27 at 1.0 V | 5.14 | 11.22 at 1.1 V |
| ff | -40 | 1.8 | 9.57 | 26.91 at 1.0 V | 2.11 | 6.88 at 1.15 V |
| ss_cold_low | -40 | 1.62 | 1069 | 1069 at 0.9 V | 25.55 | 28.28 at 0.85 V |

The figures are from the run of `python -m sizing.characterise switch` that wrote the committed table. The resistance is that of a gate with 1 um of each device, so a gate of W um of each has this over W. The worst is taken over the table's voltages. At `ss_cold_low` the std pair peaks between them: a 5 mV sweep gave 1273 kohm um at 0.875 V, where the loader gives 1292. The std pair cannot serve as a switch near mid-supply there, since neither of its devices is above threshold at 1.62 V and -40 C.

ngspice's BSIM4 reports an instance's terminal charges as `@m...[qg]`, `[qb]`, `[qd]` and `[qs]`, which sum to zero. Its `qinv` reads zero for these models. The drain and source charges are the two shares of the intrinsic channel charge, without the overlap, and the table gives |qd + qs| per um of width. The pfet's charges are reported negative too, so the table keeps magnitudes. Note that the overlap charge comes on top of this when a gate turns off: 0.89 fC for 1 um of `nfet_01v8` over a 1.8 V swing, more than its channel charge at 0.5 V.

| Device | L (um) | tt, 0.9 V (fC/um) | ss, 0.9 V (fC/um) | ff, 0.9 V (fC/um) | ss_cold_low, 0.9 V (fC/um) |
|---|---|---|---|---|---|
| `sky130_fd_pr__nfet_01v8` | 0.15 | 0.173 | 0.178 | 0.167 | 0.0205 |
| `sky130_fd_pr__pfet_01v8` | 0.15 | 0.187 | 0.251 | 0.106 | 0.0569 |
| `sky130_fd_pr__nfet_01v8_lvt` | 0.15 | 0.289 | 0.297 | 0.279 | 0.0787 |
| `sky130_fd_pr__pfet_01v8_lvt` | 0.35 | 0.819 | 0.767 | 0.843 | 0.286 |

At tt the std nfet holds 0.586 fC/um at 0.5 V and the std pfet 0.668 fC/um at 1.3 V, where each is well on.

## Checks

`make test` runs these on every CI run. The device runs use the plain writer and take about 45 s on 8 cores.

- The CI rerun (`python -m sizing.characterise check`, also a test) simulates the ss tables of both devices at L = 2 um and the mismatch point of the minimum nfet in strong inversion at tt with its committed seed, and compares them with the committed values within 0.1 %. The tables keep six significant digits and a rerun of the same deck gives the same numbers, so a wider difference means the kit, ngspice or the decks changed.
- Interpolated gm/ID and ID/W at VGS and VDS off the grid (0.6123 V and 0.7 V for the nfet, 0.9177 V and 0.7 V for the pfet, L = 1 um) agree with a direct operating point within 2 %. At a current density, gm/ID between lengths (0.35, 0.7 and 1.5 um, and 0.2 um for the nfet) agrees with a 1 mV sweep of that length within 2 %.
- An AC analysis at one point a device (L = 1 um, |VDS| = 0.9 V) gives gm within 2 %, and gm/gds, fT, Cgg, Cgs, Cgd and Cdb within 3 %, of the tables. The AC gm sees the source resistance, which the model's own gm leaves out. A diode-connected device (nfet at 0.7 V and L = 2 um, pfet at 1.25 V and L = 4 um) loads its driven node with cgg - cgd + cdg + cdb of the tables within 3 %, and without the cdg term the node would read more than 10 % high.
- The 200 pairs of one deck are uncorrelated (neighbouring pairs below 0.15), and their sigma agrees with 200 separate seeded runs of one pair within the 95 % interval of both. The interpolated sigma at 1/0.3 um agrees with a 200-pair deck of that size in the same way, for both devices.
- Weak-inversion gm/ID is within 10 % of 1/(n UT) for the slope factor n of the table's own slope, and falls from the ff (-40 C) to the tt and the ss (85 C) tables.
- The grid follows the kit's threshold term (above), and its current mismatch is that term alone. At its W = 2 um points the grid's VGS agrees with the gm/ID tables within 2 mV, and every mean delta-VGS lies within four standard errors of zero.
- A missing, truncated, padded or garbled table, a grid with a hole, a request outside the grid and the kit name `nokit` fail with an error that names the file or the value. Lookups pick the right neighbours with the rows in ascending and in descending order.

The MIM and switch tables have checks of their own, run by `tests/test_characterise.py` and `tests/test_tables.py`:

- 200 units of 2 x 2 um in one deck (combined models, seed 301) are uncorrelated. Neighbouring units correlate by -0.03, and the limit is 0.15.
- The table's sigma at 2 x 2 um (0.218 %, 95 % interval 0.209 to 0.228 %) and 40 separate runs of one pair each (seeds 1 to 40, 0.206 %, interval 0.168 to 0.264 %) have overlapping intervals, but 0.206 % lies just below the table's own interval, so the stricter test that each sigma lies inside the other's interval fails (a listed miss below).
- The committed means lie within four standard errors of the kit's capacitance, and the kit's sigma lies inside the 95 % interval of every measured one, for both sets of models. The legacy runs take 30 s each to read the library, so CI checks them through the committed table only.
- A gate charging 1 pF through a 10 mV step about 0.9 V gives its resistance from the time constant: 11.36 kohm for the std pair at tt against 11.20 in the table, and 25.30 kohm for the lvt pair at `ss_cold_low` against 25.55 (limit 3 %). A direct operating point of the std pair at `ss_cold_low` and 0.875 V gives 1273 kohm um against 1292 from the loader (limit 5 %).
- The charge that leaves source and drain during a 1 ns gate ramp, less the integral of the overlap capacitances over the swing, is the table's channel charge within 2 %: 0.586 against 0.586 fC for `nfet_01v8` at tt and 0.5 V, 0.669 against 0.668 fC for `pfet_01v8` at tt and 1.3 V, and 0.287 against 0.286 fC for `pfet_01v8_lvt` at `ss_cold_low` and 0.9 V.
- W L Cox (VGS - VT), with the drawn size, the kit's oxide thickness and the model's threshold, gives 0.560 fC against 0.586 fC for the nfet and 0.561 fC against 0.668 fC for the pfet at the same points (limit 25 %).
- A missing or garbled table, a table of the other models, a MIM side of 1.99 um (2.0 um is accepted), a unit outside the measured area, a channel voltage of 0.4999 or 1.3001 V, an unknown pair, corner or set of models and the kit name `nokit` all fail with an error that names the file or the value.

The MIM tables are measured at tt and 27 C only, and the switch table without mismatch. Neither table has a CI rerun against its committed values.

Listed misses, which stay in the tests as expected failures:

- The MIM table's sigma at 2 x 2 um (0.218 % from 1000 units in one deck, seed 401) against 40 separate runs of one pair (seeds 1 to 40, 0.206 %): the separate sigma lies just below the table's 95 % interval (0.209 to 0.228 %), though the two intervals overlap.
- 200 pairs in one deck (sigma 79.3 mV at 0.42/0.15 um) against 40 separate seeded runs (seeds 1 to 40, 100.2 mV, 95 % interval 82.1 to 128.6 mV): the two do not agree within each other's interval. The 200 separate runs of the case above give 86.8 mV, and blocks of 40 of them give 77 to 100 mV, so we read it as the sampling of 40 runs.
- The current at a fixed VGS between lengths (L = 0.7 um): 8 % off for the nfet and 10 % for the pfet.
- gm/ID of the pfet in strong inversion at L = 0.2 um, between 0.15 and 0.25 um, at a current density: 2.5 % low.
- gm/ID at a current density for fingers of 1 and 8 um (above): 2.9 to 17 % off.

## Time

`make tables` took 189 s on this machine (8 cores, 1187 s of user CPU), with the venvs already in place, and wrote the same tables and figures byte for byte as the run before it. The mismatch grid is 300 runs of 200 pairs and takes most of it. One mismatch point in one deck took 4.3 s of CPU against 84.9 s for 200 separate seeded runs of one pair, a ratio of 19.5, from one run of `python -m sizing.characterise benchmark` (one run at a time). A run of one pair took 0.42 s, most of it loading the models. The MIM and switch tables were made by their own steps, `python -m sizing.characterise mim` and `python -m sizing.characterise switch`, with three runs at a time and not within a full `make tables`. Two runs of each wrote the same tables byte for byte. The MIM step took 174 and 191 s of CPU (68 and 75 s wall), most of it in the older library's five runs, which take about 30 s each to read the library. The switch step took 3.4 and 3.7 s of CPU.
