# Comparator

The comparator of the phase ADC front end decides the sign of the charge on the DAC top plates once in every bit cycle. It has a static preamplifier, a clocked StrongARM latch, two AND gates and a NOR SR latch. Every device is a kit `nfet_01v8` or `pfet_01v8`, and every size comes from `design/sizes.toml`.

## Circuit

- **Preamplifier.** An NMOS input pair (12/1 um in six fingers a side, common centroid) with diode-connected PMOS loads (2/2 um). The tail (four fingers of 1/2 um) mirrors IBIAS (0.5 uA) from a diode of one such finger, so it carries about 2 uA. The gain is the ratio of the two gm/ID values, about 2.1.
- **Latch.** A StrongARM latch with a PMOS input pair (2/1 um) and a PMOS tail switched by CLK. The preamplifier outputs sit near 0.5 V, which leaves an NMOS latch pair almost off, so the latch pair is PMOS. Its outputs and inner nodes are discharged while CLK is high. Both decision signals are therefore low during reset, and only the winning side rises after CLK falls.
- **AND gates and SR latch.** Each latch output is ANDed (NAND and inverter) with CLK inverted and drives one input of a NOR SR latch. The SR latch sees S = R = 0 during reset and holds the bit for the rest of the cycle. OUTP goes high when INP > INN.
- **Enable.** EN drives an NMOS switch (2/0.15 um) in series with the tail's source. The tail gate stays on the bias diode, which keeps conducting IBIAS while EN is low, so no bias node has to be recharged when EN rises. A first version switched the tail gate between the diode's gate and VSS. In a sign-off run before commit 38f2444 its `wakeup` bench found no decision after extraction at tt and ss, because IBIAS alone had to recharge the tail gate.

| Port | Direction | Meaning |
|---|---|---|
| INP, INN | in | inputs, the DAC top plates |
| CLK | in | high: reset; low: evaluate |
| EN | in | high: preamplifier on |
| IBIAS | in | bias current, 0.5 uA nominal, sunk into an NMOS diode |
| OUTP, OUTN | out | SR latch outputs; OUTP high when INP > INN |
| VDD, VSS | supply | 1.8 V, ground |

## Timing

The comparator works in the bit cycle of 166.7 ns. The top plates are reset to VCM until 55 ns, the DAC steps at 60 ns, and CLK falls at 83.3 ns, which leaves the preamplifier 23.3 ns to settle. EN must rise no later than the start of the first comparison cycle, that is 83.3 ns before the first CLK fall. The `wakeup` bench checks the first decision at exactly that limit. While EN is low, every group stays on VCM with RST high, as in the track cycle. After a long power-down in which the DAC kept switching, the first decision fails at ss, 85 C.

## Sizes

The sizes come from the sizing tool's search (`python -m sizing.comparator search --write`), which picks the candidate of least area and current that meets its targets at every corner: 4.1 mV of offset one sigma, a preamplifier time constant of 8 ns, a decision time of 20 ns and a supply of 5 uA. The Comparator sizing note gives the model, the search and every prediction against its Monte Carlo and the benches below.

| Device | Kind | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| bias_diode | nfet_01v8 | 1 | 2 | 1 |
| tail | nfet_01v8 | 4 | 2 | 4 |
| en_switch | nfet_01v8 | 2 | 0.15 | 2 |
| input_pair | nfet_01v8 | 12 | 1 | 6 |
| load | pfet_01v8 | 2 | 2 | 1 |
| latch_input | pfet_01v8 | 2 | 1 | 2 |
| latch_tail | pfet_01v8 | 2 | 0.15 | 2 |
| latch_ncross | nfet_01v8 | 1 | 0.3 | 1 |
| latch_pcross | pfet_01v8 | 1 | 0.3 | 1 |
| latch_reset | nfet_01v8 | 0.42 | 0.15 | 1 |
| logic_n, logic_p | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 |

The netlist writes every finger as a device of its own, as the layout draws it and Magic extracts it, so that the schematic simulates the same devices as the extracted netlist. The kit's threshold depends on the finger's width: the hand-sized tail carried 3.21 uA as one device of 4 um and 2.76 uA as four fingers of 1 um (operating points by hand at tt).

The previous sizes were set by hand (input pair 8/2 um in four fingers, loads 2/4 um in two fingers, a tail of 4/2 um in four fingers on a 0.66/2 um diode). They met every row with 2.5 mV of offset one sigma and 5.2 uA of supply (sign-off run at commit afbc483). The search trades that offset margin for 1 uA of supply.

## Benches

Every comparator bench drives the inputs through 185 fF, the top-plate capacitance of 20 units of 2 x 2 um MIM, in the bit-cycle timing, with a full-scale step (0.8 V differential at the far plates) the other way in the cycle before.

The benches are assembled from shared parts, which sign-off reads into each deck: the supplies and bias, the bit-cycle timing (`tbit`, `treset`, `tstep`, named once; every measurement time is derived from `tbit`), the far-plate drive of the cycles before and the step under test, the trip-point search of `offset`, `decision` and `wakeup`, and the timed decisions of the last two. `current` drives its own far plates, alternating in sign every cycle.

| Bench | What it does | Figures |
|---|---|---|
| `offset` | binary search of 10 halvings on the far-plate step; the offset is the top-plate difference at the trip point, just before CLK falls | `offset_mv` |
| `decision` | the same search, then 1 mV above and below the trip point at the top plates; the time from CLK falling to the rising edge of the output that must rise; a run fails when that output does not rise or falls back, or when the other output rises | `decision_ns`, `trip_mv` |
| `wakeup` | as `decision`, with EN low through the cycle before and rising with CLK at the start of the test cycle | `wakeup_ns` |
| `preamp` | AC analysis with the latch in reset | `gain`, `tau_ns` |
| `current` | six bit cycles with full-scale decisions alternating in sign; the mean current from VDD over the last five, IBIAS included | `supply_ua` |
| `kickback` | a fixed step of 2 mV at the far plates (about 1.2 mV at the top plates), once each way; the peak of v(INP)-v(INN), against its value just before CLK falls, from then until just before CLK rises; a run fails when the cycle does not end in the expected decision, when the cycle before did not decide the other way, or when a measure fails | `kickback_mv` (the worse way), `kickback_high_mv`, `kickback_low_mv` |

Besides the specification's rows, the project's configuration holds four rows of its own: `wakeup_decision` (40 ns or less), `preamp_tau` (8 ns or less), `trip_point` (within 1 mV, the systematic offset of the layout) and `comparator_supply` (6 uA or less, which leaves 2 uA of the front end's 8 uA to the DAC's switch drivers).

## Results

From `signoff run signoff/phase_frontend.toml` on the extracted netlist (Magic, capacitance only, 260 fF of wiring), at 1.8 V, in a run whose benches, netlist and fault patch are those of commit e7c814e. The offset is the sigma of 30 mismatch samples a corner; the other figures are from one run without mismatch.

| Figure | tt, 27 C | ss, 85 C | ff, -40 C | Limit |
|---|---|---|---|---|
| Offset, one sigma (mV) | 3.43 | 3.51 | 3.52 | 5 |
| Offset, mean of the 30 samples (mV) | 1.47 | 1.50 | 1.28 | |
| Trip point without mismatch (mV) | 0.12 | 0.28 | 0.12 | +-1 (own row) |
| Decision time at 1 mV (ns) | 16.6 | 18.1 | 15.7 | 40 |
| First decision after EN rises (ns) | 16.6 | 18.2 | 15.7 | 40 (own row) |
| Preamplifier time constant (ns) | 5.02 | 5.77 | 4.15 | 8 (own row) |
| Preamplifier gain | 2.14 | 2.14 | 2.04 | |
| Mean supply current, IBIAS included (uA) | 4.19 | 4.22 | 4.13 | 6 (own row) |
| Kickback (mV) | 0.49 | 0.50 | 0.45 | 1 (stretch) |
| Attenuation, far plate to top plate | 0.668 | 0.673 | 0.660 | |

The same sign-off after the benches and the layout script were split into shared parts (the sign-off of `.ci/run` on a clean clone at commit f2ab32b, and the same run on the tree of the commit after it, with one search shared by the offset, decision and wakeup benches; the GDS XOR-equal to that of commit a015407) gave these figures to the digits shown, except the kickback (0.48 mV at tt, 0.51 mV at ss, 0.46 mV at ff) and the supply at ss (4.23 uA).

The mean of the 30 offset samples lies two to two and a half standard errors (0.63 mV) from the trip point at every corner. The seeds are the same at every corner and for both sizes of the input pair, and the hand-sized comparator's samples sat 1.0 mV above zero in the same way, so it is read as these 30 samples and not as a bias of the bench. We have not run other seeds to settle it.

The attenuation says that the comparator loads each 185 fF top plate with about 92 fF, the gate of the 12 um2 input pair and 22 fF of wiring. It scales the signal and the offset budget of the DAC alike.

The kickback is the peak of the input difference during a decision. With the hand-sized layout it was 3.9 mV after extraction against 0.21 mV on the schematic (`signoff sim signoff/phase_frontend.toml kickback --corner tt` and with `--schematic`, at commit 9642b99 with the kickback bench in the working tree). There the wiring coupled each AND gate output (`set_`, `reset`), which rises with its decision, 0.70 fF to the opposite input against 0.12 fF to its own, and the step held until CLK rose. The re-sized layout places the tracks differently and meets the stretch row, but nothing in the layout script holds those couplings equal, so a later change of sizes can bring the step back.

The layout is 995 um2. It is mirrored about its vertical center line, with the fingers of every differential pair and the gates they drive placed symmetrically and their tracks swapped at the center line. A first layout that packed tracks without regard to the pairs put 3.3 fF between CLK and INN against 0.5 fF to INP, and its trip point after extraction was 22 mV at tt (sign-off run at commit 15010f6).

The planted fault `input_pair_minimum` (input pair at 0.42/0.15 um) gives an offset of 77.5 mV one sigma at ss in the same run, which the offset row catches; the sizing tool predicts 76 mV. The offset bench searches 512 mV at the far plates, about 460 mV at the top plates of that fault, and a run whose search is pinned at one end fails.
