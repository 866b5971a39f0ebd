# cdac

The cdac is the 20-unit differential capacitive DAC of the phase ADC front end. Each side has 20 MIM units of 2 x 2 um (`sky130_fd_pr__cap_mim_m3_1`, 9.24 fF) in four groups of 4, 4, 6 and 6 units. The top plates are TOPP and TOPN, and they go to the comparator's inputs. Each group's bottom plates go through transmission gates to VCM, IP, IN, QP or QN, chosen by a one-hot select of five lines a group. A select of +I puts IP on the P side's group and IN on the N side's, and -I swaps them. Q works the same way. RST closes two transmission gates that reset both top plates to VCM.

The sizes come from `sizing.capdac` (the DAC unit capacitor sizing note) and stand in `[cdac]` of `design/sizes.toml`:

| Device | Kind | Size (um) |
|---|---|---|
| Bottom-plate gate, a unit's share | `nfet_01v8_lvt` and `pfet_01v8_lvt` | 0.42/0.15 and 0.42/0.35 |
| Top reset | `nfet_01v8_lvt` and `pfet_01v8_lvt` | 1.5/0.15 and 1.5/0.35 |
| Complement inverter | `nfet_01v8` and `pfet_01v8` | 0.42/0.15 and 0.84/0.15 |

A group of k units has one gate of k times the unit's share for each select and side. Every group therefore settles with the same time constant, so a residual at CLK falling scales the whole charge rather than one group's share. The 21 minimum inverters (one for each select and one for RST) make the complements inside the cell and draw from VDD. The schematic is `cells/cdac.spice`, which `python -m sizing.netlist --cell cdac` generates from the table of cells with Hdl21 or with the plain writer. Both give the same netlist, and every MIM has its top plate as the first terminal.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| IP, IN, QP, QN | in | I and Q, differential about VCM |
| VCM | in | common-mode reference, 0.9 V |
| SEL_g_VCM, SEL_g_IPOS, SEL_g_INEG, SEL_g_QPOS, SEL_g_QNEG (g = 1 to 4) | in | one-hot select of group g |
| RST | in | high: top plates to VCM |
| TOPP, TOPN | out | top plates, labelled on metal4 in the top cell |
| VDD, VSS | supply | 1.8 V, ground |

## Layout

`layout/cdac_cell.tcl` draws the cell in Magic from the sizes and the placement map, and `layout/cdac.tcl` writes it alone. The front end draws the same cell as a part of its own (the phase_frontend note). The cell is 79.5 x 59.0 um (4716 um2).

We chose two arrays, one a side, mirrored about the cell's centre line. Each top plate is then one metal4 net over its own array, and no bottom plate of the other side runs under or beside it. A common array of both sides would match the P and N units more closely, but a level is a ratio within each side, and a gain difference between the sides does not move it.

Each array has 4 x 5 units in a ring of dummies, 6 x 7 sites at a pitch of 4.0 um by 4.1 um. The dummies have both plates tied to VSS. `sizing.placement` computes the map once, and `layout/sizes_tcl.py` hands it to Magic as a Tcl list. Every unit is paired with its point image in the 4 x 5 array, and each group takes whole pairs. Every group's centroid therefore lies exactly at the array centre. The same map drives the layout, the level fault and the tests. The map for 4, 4, 6 and 6 units, top row first (`.` is a dummy):

```
P side            N side
. . . . . . .     . . . . . . .
. 4 2 4 1 3 .     . 3 1 4 2 4 .
. 3 1 3 2 4 .     . 4 2 3 1 3 .
. 4 2 3 1 3 .     . 3 1 3 2 4 .
. 3 1 4 2 4 .     . 4 2 4 1 3 .
. . . . . . .     . . . . . . .
```

The wiring keeps each group's bottom plates away from the top plates:

- A unit's bottom plate (metal3) reaches past its capm at the bottom. A via2 there takes the unit's own metal2 drop down under the plates of the units below it, to a bus of metal3 tracks under the array. Each site of a column has its own drop position, so the drops pass each other under the plates. The plates above them shield the drops from the top plate. A pair of point images crosses five row gaps in all, whatever its rows, so every pair has the same length of exposed drop.
- The top plates are metal4 strips over each row of units, run half a pitch past the outer units at both ends. They are joined by a bar in the gap between the inner units and the dummies. The bar rises to the top reset above the arrays, and TOPP and TOPN are labelled on the bars.
- The switches sit in two cells of two rows each under the bus, groups 1 and 2 hanging upside down from groups 3 and 4, with their power rails on top of each other. Each slice holds the P and N side's gates of one group and select and the select's inverter. Each bus track drops on metal4 through a gap between slices to its group's track.
- The top reset and the RST inverter are a mirrored two-row cell above the arrays, between the two bars.
- Metal4 verticals at the left edge join the two switch cells' input tracks and carry VSS, VDD and VCM up to the top reset. The ports IP, IN, QP, QN, VCM, VDD and VSS are labelled on them.

The two-row cells use the comparator's rules, primitives and row planner (`layout/rules.tcl`, `draw.tcl`, `place.tcl`). The cdac added three shared parts. `layout/rows.tcl` draws two placed rows with their tracks, and the comparator's mirrored builder now draws through it. The same file also plans plain rows in blocks. `draw.tcl` makes the low-threshold devices, and `mirrored_cell.tcl` can plan a mirrored cell without writing it. The comparator's GDS has the same shapes as before these changes (compared shape by shape with KLayout).

## Strays

Magic extracts each group's coupling to its own top plate as wiring (`signoff extract`, capacitance only):

| Group | Units | To TOPP from the P side (fF) | To TOPN from the N side (fF) | A unit (fF) |
|---|---|---|---|---|
| 1 | 4 | 2.588 | 2.588 | 0.647 |
| 2 | 4 | 2.585 | 2.585 | 0.646 |
| 3 | 6 | 3.952 | 3.950 | 0.659 |
| 4 | 6 | 3.878 | 3.883 | 0.647 |

Most of it is the fringe of each unit's own plate, so it is close to proportional to the units. The coupling of one side's bottom plates to the other side's top plate is below 0.01 fF. Each top plate also sees 6.3 fF to VSS, 1.3 fF to VCM, 0.26 fF to the other top plate, and 0.15 to 0.17 fF each to RST and its complement. The RST inverter stands at the N end of the top reset, so TOPN sees 0.01 fF more of both.

A first layout, signed off on the working tree before commit e5dddcd, ran the row strips only from the outer unit to the bar. The outer columns hold only groups 3 and 4, which then had 0.61 to 0.63 fF a unit against 0.65 fF for groups 1 and 2, and the 4-unit level read +0.17 % at tt. With the strips run half a pitch past the outer units, the level reads -0.02 %.

`python -m sizing.capdac strays` gives these strays to the DAC model and compares its levels with those of the `levels` bench at tt without mismatch. It runs after the sign-off in CI.

## Levels bench

`benches/levels.sp` drives the extracted cdac from ideal sources in the bit-cycle timing, into 92 fF a side. That is the comparator's input capacitance, from the attenuation that its decision bench measured after extraction. The top reset opens at 55 ns and the bottom plates switch at 60 ns, 0.5 ns after the VCM select falls. The plates are read at 59 ns and 83.3 ns. In cycle k, groups 1 to k go from VCM to +I with IP and IN 15 mV either side of VCM, so the differential top-plate step stays below 20 mV. Each level is its step over the step of all 20 units, against 4, 8, 14 and 20 of 20, which are written in the bench. In a fifth cycle group 4 takes a full-scale step (IP at 1.3 V, IN at 0.5 V), and `settle_pct` is its residual at 83.3 ns against its value at 160 ns.

The project's rows `cdac_level` (1 % or less, 30 samples a corner, every sample) and `cdac_settle` (0.1 % or less) hold it at tt, ss and ff.

## Results

From the sign-off run on the tree of commit c03a6c7 (`signoff run signoff/phase_frontend.toml`, extracted netlist):

| Figure | tt | ss | ff |
|---|---|---|---|
| Level of 4 units, no mismatch | 0.199951 | 0.199936 | 0.199947 |
| Level of 8 units | 0.399878 | 0.399852 | 0.399880 |
| Level of 14 units | 0.700126 | 0.700126 | 0.700132 |
| `level_error_pct`, no mismatch (%) | 0.031 | 0.037 | 0.030 |
| `level_error_pct`, worst of 30 samples (%) | 0.137 | 0.142 | 0.137 |
| `settle_pct` (%) | 0.0012 | 0.00019 | 0.00025 |

The DAC model now takes its strays from a fit to this extracted cell (0.682 fF a unit, less 0.035 fF a unit on the rows beside the dummy ring and 0.073 fF a group, `python -m sizing.capdac fit-strays --write`, record in `data/cdac_stray_model.csv`) and its area from the layout script's parts. Against the sign-off run at commit eaf141a (`python -m sizing.capdac measured --write`, record in `data/capdac_measured.csv`) it predicts the levels without mismatch within 1.8e-5 of full scale, an expected worst sample of 30 of 0.167 % against 0.137 to 0.142 % measured (inside the 95 % interval that the measured samples give at every corner), and 4716 um2. Before the cell was drawn the search had assumed a 0.2 fF stray on group 1 alone and estimated 1808 um2. The two arrays take 1378 um2 of the cell (6 x 7 sites of 4.0 x 4.1 um each). The rest is mostly the switch cells, whose slices are set by the pitch of the metal4 stubs rather than by the gates.

The planted fault `level_14_to_12` makes the groups 4, 4, 4 and 8. It remakes the netlists and the layout, reads a `level_error_pct` of 14.3 % at tt sample 1, and fails `spec:cdac_level` in the same run. Since the front end landed, the fault is aimed at the front end's `dac_level` row instead (the phase_frontend note).

Not run: the crossings of the operating range (ss at -40 C and 1.62 V, where the switches are weakest, and the MIM's own corners), which wait for the corner study. Sign-off simulated typical capacitors at every corner.
