# track_hold

The track_hold cell is one channel (I or Q) of the tile's track-and-hold. In the track cycle TRACK is high and each input side charges its hold MIM through an NMOS switch. In the five comparison cycles the switch is off and each side's push-pull follower drives the cdac's inputs (IP and IN, or QP and QN) from the held voltage. The circuit and its sizes come from the sizing tool (the Track-and-hold sizing note): a `pfet_01v8_lvt` source follower with its body on its own n-well pulls down, an `nfet_01v8_lvt` pull-up whose gate sits on node A pushes up, and a replica branch with the same two device types sets A from a mirror of IBIAS, so that the quiescent current is nine times the mirror's 75 nA. The schematic is `cells/track_hold.spice`, which `python -m sizing.netlist --cell track_hold` generates from the table of cells with Hdl21 or with the plain writer.

| Device (each side) | Kind | W/L (um) | Copies |
|---|---|---|---|
| Sampling switch | `nfet_01v8` | 0.84/0.15 | 1 |
| Dummy, drain and source on the hold node | `nfet_01v8` | 0.42/0.15 | 1 |
| Hold MIM, top plate on the hold node | `cap_mim_m3_1` | 16 x 16 | 1 |
| Mirror of IBIAS into node A | `pfet_01v8` | 2/2 | 3 |
| Replica of the pull-up, diode from A to X | `nfet_01v8_lvt` | 0.42/0.35 | 1 |
| Replica of the pull-down, X to VSS, gate on the hold node | `pfet_01v8_lvt` | 1.27/0.35 | 1 |
| Pull-up, VDD to the output, gate on A | `nfet_01v8_lvt` | 0.42/0.35 | 8 |
| Pull-down, output to VSS, gate on the hold node | `pfet_01v8_lvt` | 1.27/0.35 | 8 |
| Bypass MIM on A | `cap_mim_m3_1` | 14 x 14 | 1 |
| EN's pull-down of A | `nfet_01v8` | 0.42/0.15 | 1 |

The two sides share the bias diode (`pfet_01v8` 2/2 on IBIAS), EN's pull-up of the bias diode's gate (`pfet_01v8` 0.42/0.15) and two minimum inverters that give ENB and the dummy's antiphase gate. EN low turns every follower current off, and node A then recharges through the mirror, about 5 us by hand for its 400 fF at 75 nA, before the outputs are valid again.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| INP, INN | in | the channel's two input sides, each 0.1 to 0.45 V |
| TRACK | in | high: the hold nodes track the inputs |
| EN | in | high: the followers draw their current |
| IBIAS | in | 25 nA drawn out of the cell, into the bias diode |
| OUTP, OUTN | out | the followers' outputs, to the cdac's IP and IN (or QP and QN) |
| VDD, VSS | supply | 1.8 V, ground |

The hold nodes `hp` and `hn` are labelled in the top cell, not ports, so that benches can probe them.

## Input range

Each side takes 0.1 to 0.45 V, a common mode of 0.275 V and a differential peak of 0.35 V. The follower shifts its input up by a PMOS VSG, which runs from about 0.43 V at ss, -40 C to about zero at ff, 85 C, so the outputs sit between 0.1 and 0.9 V. These outputs lie partly below the front end's input range (0.5 to 1.3 V a side), where its rows are not claimed. The range is what the push-pull can hold at 1.62 V (the Track-and-hold sizing note gives the headroom at both ends), and it stays far below the supply, so no PMOS sits on the hold node and an input cannot turn an off switch on.

## Layout

`layout/track_hold_cell.tcl` draws the cell in Magic from the sizes, and `layout/track_hold.tcl` writes it alone. The cell is 64.00 x 28.13 um (1800 um2). The P and N sides are mirror images about the cell's centre line, device by device. An nfet row stands on the VSS rail and a pfet row sits under one n-well strip for each well net: VDD in the centre, OUTP and OUTN over the pull-downs, and each side's X over its replica. Every mirrored or pull device is drawn as repeated copies of its reference, and LVS merges them. The four MIMs sit on one VSS plate above the wells, the hold MIMs at the outer ends. The hold node's track is the top track, with a VSS track between it and node A's, and TRACK, TRACKB, EN and ENB run in the lowest tracks of the centre region, so that each hold node couples 0.24 fF to TRACK and 0.28 fF to TRACKB, at the switch and the dummy. Extraction adds 32 fF of wiring to each hold node, about 6 % of its MIM.

## Benches

`track` (`benches/track.sp`, with the stimulus `benches/track_stimulus.inc` that `python -m sizing.track_bench stimulus` writes) runs both channels of the extracted cell on the extracted cdac, with 92 fF a side for the comparator's input, in the tile's timing: a track cycle, then cycles 1 to 5 with the top reset open at 83.3 ns, the bottom plates switching 5 ns later and CLK falling at 125 ns, at 5.625 degrees and the full range. A second cdac in the same deck runs on ideal sources, which a first transient over the track cycle sets to the followers' outputs at its end. `settle_mv` is the largest difference of the two top-plate differences at CLK falling over cycles 1 to 5, `droop_mv` the largest move of a hold node at CLK falling against the end of the track cycle, and `supply_ua` the larger channel's mean current from VDD, IBIAS included.

`track_match` (`benches/track_match.py`) runs one DC deck of 30 extracted channels with mismatch on, sweeps the differential input over the range, and prints `gain_match_pct`, the largest difference of two channels' gains over their mean gain. It fails when the 30 gains do not spread, which would mean that mismatch was off.

## Results

From the sign-off run on the tree of commit e63ea4e (`signoff run signoff/phase_frontend.toml`: DRC, LVS and extraction of the four cells clean, spec 18 of 19 items with `th_settle` open, faults 4 of 4, SIGNOFF OPEN):

| Row | Limit | tt | ss | ff | ss, 85 C, 1.62 V | ff, 85 C, 1.62 V |
|---|---|---|---|---|---|---|
| `th_settle` (mV) | 0.35 | 14.3 | 17.6 | 10.2 | 19.1 | 16.3 |
| `th_droop` (mV) | 0.5 | 0.271 | 0.328 | 0.194 | 0.341 | 0.297 |
| `th_supply` (uA, stretch) | 1 | 1.56 | 1.60 | 1.56 | | |
| `th_gain_match` (%), two decks of 30 | 0.5 | 0.329, 0.410 | 0.346, 0.437 | 0.317, 0.380 | | |

- `th_settle` is not met at any corner and stands in `signoff/pending` with its best figure. The sizing tool sized the followers on the cdac's schematic, where the same runs settle to 0.04 to 0.23 mV; on the extracted cdac the compare part of cycle 3 kicks each output by about 0.1 V and the output recovers about three times slower, because of the bottom-plate and input-line strays. The Track-and-hold sizing note runs the sizing deck on the extracted cdac too (9.8 to 17 mV for this follower) and finds that about 2.7 uA a follower settles there, 6 uA a channel.
- `th_droop` is met only in a first conversion from an operating point at its own input. With a new input in every conversion it is not met at tt. On the schematic the hold nodes move by 0.005 mV, so the extracted figure is coupling from the unsettled outputs rather than leakage.
- `th_supply` misses its 1 uA stretch at 1.56 to 1.60 uA a channel, against the 1.54 uA that the sizing search predicted.
- `th_gain_match` is met with room. At ff, 85 C, 1.62 V, which the row does not name, two decks read 2.07 and 2.61 % and the mean gain falls to 0.866 (runs of the bench at that corner outside the sign-off, not kept).

The planted fault `follower_class_a` (`tests/faults/follower_class_a.patch`) replaces each side's pull-up with eight copies of the bias mirror from VDD to the output, a plain current source at the pull-up's quiescent 600 nA. Since `th_settle` already fails on the extracted cell, sign-off could not count a failure of that row as the fault's. The entry therefore runs the same bench against the same 0.35 mV limit on the schematics (`python -m sizing.track_bench schematic --corner tt`), where in the same sign-off run the drawn follower meets it at 0.115 mV on the clean copy and the patched one reads 11.26 mV. Once `th_settle` is met, the fault should fail `spec:th_settle` itself. The patch changes the schematic table alone, so its build remakes the netlists and not the layout.

## Not run

The channel in the tile with the control logic; `track` at ss, -40 C, 1.62 V; the tile's ENOB with the measured static transfer (`track_match` writes it as `track_transfer.csv` in each run folder). The followers' offset, 15 to 19 mV of sigma a channel in the sizing's Monte Carlo, is not a row here but will weigh on the tile's ENOB (the Track-and-hold sizing note).
