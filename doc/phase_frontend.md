# phase_frontend

The front end is the comparator (the comparator note) with its inputs on the cdac's top plates (the cdac note), drawn and signed off as one cell. INP sits on TOPP and INN on TOPN. The cell has no devices of its own, and `cells/phase_frontend.spice` is generated from the table of cells by `python -m sizing.netlist --cell phase_frontend`, with Hdl21 or with the plain writer. Both give the same netlist. It holds the comparator's and the cdac's subcircuits from their own sections of `design/sizes.toml`, and a top subcircuit that places one of each.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| IP, IN, QP, QN | in | I and Q, differential about VCM, each side within 0.5 to 1.3 V |
| VCM | in | common-mode reference, 0.9 V |
| SEL_g_VCM, SEL_g_IPOS, SEL_g_INEG, SEL_g_QPOS, SEL_g_QNEG (g = 1 to 4) | in | one-hot select of group g |
| RST | in | high: top plates to VCM |
| CLK | in | high: latch reset; low: evaluate |
| EN | in | high: preamplifier on |
| IBIAS | in | bias current, 0.5 uA sunk into the comparator's bias diode |
| OUTP, OUTN | out | SR latch outputs; OUTP high when TOPP > TOPN |
| VDD, VSS | supply | 1.8 V, ground |

Every figure is for ideal sources on IP, IN, QP, QN and VCM. Through 20 kohm on each, decisions within 0.5 degree of the 8/20 and 14/20 boundaries fail.

TOPP and TOPN are not ports. They are labelled on metal4 in the top cell, so a bench can probe them as `v(xdut.topp)` on the schematic and on the extracted netlist alike.

## Timing

Every bench of the front end runs in the bit-cycle timing of `benches/clock.inc`, a bit cycle of 166.7 ns at 6 MHz:

| Time in the cycle (ns) | Event |
|---|---|
| 0 | CLK rises; RST closes; the selects fall and, 0.5 ns later, the sample select rises |
| 55 | RST opens |
| 60 | the sample select falls and, 0.5 ns later, the compare pattern rises |
| 83.3 | CLK falls and the latch evaluates |
| 163.4 | the decision is read |

EN must be high from the start of the first comparison cycle (the comparator's `wakeup` row). While EN is low, every group stays on VCM with RST high, as in the track cycle. After a long power-down in which the DAC kept switching, the first decision fails at ss, 85 C. A conversion is a track cycle and five comparison cycles.

## Layout

`layout/phase_frontend.tcl` draws the comparator and the cdac in one Magic session, from the same builders that draw them alone (`layout/comparator_cell.tcl` and `layout/cdac_cell.tcl`), and places them as subcells of the top cell. The two parts keep the same shapes as when drawn alone, and as before the builders were split out (a KLayout XOR of the flattened layouts on every layer, run when the front end was added). The cell is 79.50 x 74.63 um, 5933 um2.

- The comparator sits over the cdac on the cdac's centre line, 0.33 um above it. That gap is the cdac's n-well overhang plus the space from the comparator's ground tap to that n-well.
- The comparator's INP and INN are a crossed pair of metal3 tracks that reach both of its edges. At the left edge INP takes the lower row of the pair, and at the right edge INN does. Each top plate runs on metal4 from the cdac's top-plate jog outward at the jog's height, turns up 0.7 um outside the comparator's edge, and lands by a via3 on a 0.9 um metal3 extension of that lower row. The two wires are 37.3 um each and exact mirror images about the centre line, and the script refuses to write a layout in which they are not.
- The nearest signal wire is the end of the comparator's IBIAS track, 0.97 um above the via. CLK is 3.8 um away and OUTP and OUTN 5 um. No select or clock wire runs beside either top-plate wire.
- The top reset's ground and power rails and its VCM track reach the cdac's left bay only. Their mirror image on the right, drawn in the top cell, makes both top-plate wires cross the same nets.
- The grounds of the two parts are joined by two metal2 straps from the comparator's rail to the top reset's, and the power by metal1 around both outer ends.
- Each port is painted and labelled again in the top cell over the part's own port shape.

After extraction (`signoff extract signoff/phase_frontend.toml phase_frontend` on the layout of commit d0850a2, which the later commits do not change) the top plates see 46.66 fF (TOPP) and 46.68 fF (TOPN) of wiring and device capacitance to other nets besides their units, of which the top cell adds 2.8 fF a side. The largest terms are VSS (11.95 and 12.10 fF), IBIAS (4.04 fF), the preamplifier's tail (3.3 fF), each group's own bottom plates (in proportion to its units, as in the cdac alone) and the other top plate (7.7 fF, mostly through the comparator). VCM and VDD differ by 0.07 to 0.09 fF between the sides, which nearly cancels in the totals.

## Benches

| Bench | Kind | What it does | Figures |
|---|---|---|---|
| `conversion` | command, `benches/conversion.py` | the four levels with EN low, the offset in place, then the behavioural loop | `level_N`, `level_p_N`, `level_n_N`, `level_error_pct`, `offset_mv`, `enob`, `enob_quarter` |
| `codes` | deck | ten full conversions with open-loop selects; every raw decision against the bit equations | `wrong_decisions` |
| `supply` | deck | two conversions at 6 MHz; the mean current from VDD, IBIAS included | `supply_ua` |

### conversion

One ngspice process a corner and sample (`sizing/conversion_bench.py`) does two things.

- Levels. EN is low and CLK is held high, so the latch stays in reset, nothing in the comparator switches, and its input capacitance is the same at every read. In cycle k, groups 1 to k go from VCM to +I with IP and IN 9 mV either side of VCM, which gives about 13.5 mV of differential step at the top plates for all 20 units. The plates are read at 59 and 83.3 ns. Each level is its step over the step of all 20 units, against 4, 8, 14 and 20 of 20, which are written in the bench. The run fails if the 20-unit step exceeds 20 mV or a side carries less than a quarter of it. The SR latch starts set (`.ic`), because from a balanced operating point it can take 60 ns to tip, as in sample 29 at ss, -40 C, 1.62 V, and its outputs' swing then reaches the floating top plates inside the first level cycle's read (the Corner crossings note).
- Offset in place. EN is high and CLK runs. A differential Q is sampled on all 20 units and compared against VCM, which is cycle 1 of the conversion. The cycle before takes a full-scale Q of the other sign. Q is searched over +-32 mV in nine halvings (0.125 mV), and `offset_mv` is the bottom-plate step at the trip point, in the sense of the comparator's own `offset_mv` but at the signal. It therefore holds the top reset's charge injection and the attenuation in place.

The loop (`sizing.phase_loop`) then converts the default record at 0.8 V with the differential levels and that offset, without noise, and prints `enob`. `enob_quarter` is the same at 0.2 V.

The differential levels are what the comparator sees. The levels of each side on their own, printed beside them, sit about 0.9 % below (P) and above (N) the differential ones at every corner. Both top plates drift together by about -16 uV between the two reads of every level cycle, whatever the groups switched, which gives exactly that split and leaves the difference of the plates alone (a probe on a copy of the tt run's deck, not part of CI).

### Second method for a level

`python -m sizing.flip_ratio`, which CI runs after the sign-off, searches the input ratio S/L at which the comparator flips with S sampled on all 20 units and group 1 then switched to L, the other groups to VCM. The charge is 4 L - 20 S, so the flip ratio is the 4-unit level. It runs at tt without mismatch on the extracted front end, once with L at +0.4 V and once at -0.4 V. The offset moves the two flips apart by equal amounts, so their mean is the level. It must agree with the `conversion` bench's `level_4` at tt within 0.25 % of the level. A factor of 2 or group 3's six units in place of group 1's four miss by far.

### codes

`python -m sizing.select_patterns` computes, from each phase, the raw results that the bit equations give (`phase_loop.decide` at the nominal levels), the select of every group in the sample and the compare part of each cycle by the conversion table, and the expected OUTP at the end of each cycle. It writes them into PWL sources (`benches/codes_stimulus.inc`) and a list of expected decisions (`benches/codes_expected.inc`), both committed. The deck runs ten conversions at 0.8 V, one in each octant at a bin centre (5.625 + 45 k degrees) and 10 and 30 degrees, with EN high. A decision counts as right only when OUTP and OUTN sit at the expected levels, OUTP above 1.2 V and OUTN below 0.6 V or the reverse. The generator refuses a phase where any comparison has less than 10 mV of charge at the signal. The smallest margin of the ten is 14 mV at the top plates, at 10 degrees in cycle 5 (a probe of the schematic at tt, not part of CI).

Levels and ENOB cannot see a select wired to the wrong sign, since each level flips in numerator and denominator alike. The own row `wrong_decisions` (zero at tt, ss and ff) is what catches it.

### supply

Two conversions at 330 degrees, each a track cycle and five comparison cycles, with the selects and RST from the pattern that the right decisions give. That phase has the most select changes of any (83 over the two conversions), and OUTP changes at every comparison. In the track cycle every group is on VCM, RST is high and EN is low. EN rises with CLK at the start of the first comparison cycle. `supply_ua` is the mean current from VDD over both conversions, IBIAS included, since the bench feeds IBIAS from VDD.

## Results

From the sign-off run on the tree of commit 3a9a8fe (`signoff run signoff/phase_frontend.toml`, extracted netlists, 30 mismatch samples a corner where the row asks for them), whose figures at tt, ss and ff are those of the run at commit f075c9d. The worst sample is named where a row has samples.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| `supply_current` (uA) | 8 or less | 4.583 | 4.616 | 4.573 |
| `dac_level`, worst of 30 (%) | 1 or less | 0.137 (sample 20) | 0.126 (sample 11) | 0.172 (sample 19) |
| `enob`, worst of 30 (bit) | 4.6 or more | 4.887 (sample 11) | 4.886 (sample 11) | 4.883 (sample 11) |
| `area` (um2) | 10000 or less | 5933.1 | | |
| own `offset_in_place` (mV) | -1 to 1 | 0.19 | 0.31 | 0.19 |
| own `wrong_decisions` | 0 | 0 | 0 | 0 |

The own row `dac_level_cold_low` holds the same level bound at ss, -40 C and 1.62 V, where the corner study first found the miss of the conversion bench's start state (the Corner crossings note). It reads 0.2405 % at worst, in sample 19 of 30.

Without mismatch the levels read 0.19995, 0.39986 and 0.70013 at tt (0.034 % worst), 0.03 to 0.04 % off at every corner, and the ENOB reads 4.935 at tt and ff and 4.933 at ss. The offset in place over 30 samples has a sigma of 4.96 mV at tt, 5.01 mV at ss and 5.16 mV at ff, at the signal, from -10.3 to +9.7 mV. Sample 11 has the most negative offset at every corner (-9.9 to -10.3 mV) and gives the worst ENOB there. At a quarter of the amplitude that sample reads 4.61 to 4.62 bit, against 4.93 without mismatch.

## Faults

Each fault is planted by sign-off in a copy of the project, whose netlists and layout are remade from the patched generator, so LVS stays clean under both.

| Fault | Patch | Must fail | In the sign-off run on the tree of commit f075c9d |
|---|---|---|---|
| `level_14_to_12` | `tests/faults/level_14_to_12.patch`, groups 4, 4, 4 and 8 | `spec:dac_level` | failed, 14.24 to 14.32 % in all 90 samples |
| `i_sign_swapped` | `tests/faults/i_sign_swapped.patch`, +I and -I swapped in every group of the cdac generator | own row `wrong_decisions` | failed, 27 of 50 decisions wrong at tt, ss and ff |

With +I and -I swapped, cycle 2 is wrong in every conversion, and cycles 3 to 5 wherever the sign of I enters the pattern.

## Not run

Sign-off simulates typical capacitors at every corner. The crossings of the operating range, the MIM's corners among them, are run by the corner study outside CI (the Corner crossings note), and sign-off keeps one of them, ss at -40 C and 1.62 V, as the own row `dac_level_cold_low`. The loop in the `conversion` bench takes no comparator noise or kT/C.
