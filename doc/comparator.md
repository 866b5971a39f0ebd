# Comparator

The comparator of the phase ADC front end decides the sign of the charge on the DAC top plates once in every bit cycle. It has a static preamplifier, a clocked StrongARM latch, two AND gates and a NOR SR latch. Every device is a kit `nfet_01v8` or `pfet_01v8`, and every size comes from `design/sizes.toml`.

## Circuit

- **Preamplifier.** An NMOS input pair (8/2 um in four fingers a side, common centroid) with diode-connected PMOS loads (2/4 um). The tail (4/2 um) mirrors IBIAS (0.5 uA) from a diode of 0.66/2 um, so it carries about 3 uA. The gain is the ratio of the two gm/ID values, about 3.1.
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

The comparator works in the bit cycle of 166.7 ns. The top plates are reset to VCM until 55 ns, the DAC steps at 60 ns, and CLK falls at 83.3 ns, which leaves the preamplifier 23.3 ns to settle. EN must rise no later than the start of the first comparison cycle, that is 83.3 ns before the first CLK fall. The `wakeup` bench checks the first decision at exactly that limit.

## Sizes

| Device | Kind | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| bias_diode | nfet_01v8 | 0.66 | 2 | 1 |
| tail | nfet_01v8 | 4 | 2 | 4 |
| en_switch | nfet_01v8 | 2 | 0.15 | 2 |
| input_pair | nfet_01v8 | 8 | 2 | 4 |
| load | pfet_01v8 | 2 | 4 | 2 |
| latch_input | pfet_01v8 | 2 | 1 | 2 |
| latch_tail | pfet_01v8 | 2 | 0.15 | 2 |
| latch_ncross | nfet_01v8 | 1 | 0.3 | 1 |
| latch_pcross | pfet_01v8 | 1 | 0.3 | 1 |
| latch_reset | nfet_01v8 | 0.42 | 0.15 | 1 |
| logic_n, logic_p | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 |

The sizes were set by hand for now. The offset budget used the plan's first look at the kit's mismatch (about 8 mV um for nfet_01v8 and 11.5 mV um for pfet_01v8). The input pair gives about 2 mV one sigma, the loads about 4.1 mV divided by the gain of 3.1, and the latch pair about 8.1 mV divided by the same gain, about 3.5 mV in all against the 4.1 mV target. The wiring of the mirrored layout adds about 19 fF to each preamplifier output, which sets the tail current: with the latch pair at 4/1 um and 2 uA in the tail, the time constant after extraction was 10.4 ns at ss (sign-off run before commit 38f2444). The sizing tool takes these sizes over once the device tables exist.

## Benches

Every comparator bench drives the inputs through 185 fF, the top-plate capacitance of 20 units of 2 x 2 um MIM, in the bit-cycle timing, with a full-scale step (0.8 V differential at the far plates) the other way in the cycle before.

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

From `signoff run signoff/phase_frontend.toml` at commit afbc483, on the extracted netlist (Magic, capacitance only, 243 fF of wiring), at 1.8 V. The offset is the sigma of 30 mismatch samples a corner; the other figures are from one run without mismatch.

| Figure | tt, 27 C | ss, 85 C | ff, -40 C | Limit |
|---|---|---|---|---|
| Offset, one sigma (mV) | 2.49 | 2.54 | 2.47 | 5 |
| Offset, mean of the 30 samples (mV) | 1.01 | 1.02 | 0.98 | |
| Trip point without mismatch (mV) | 0.10 | 0.25 | 0.10 | +-1 (own row) |
| Decision time at 1 mV (ns) | 10.8 | 11.2 | 11.1 | 40 |
| First decision after EN rises (ns) | 10.8 | 11.1 | 11.0 | 40 (own row) |
| Preamplifier time constant (ns) | 6.76 | 7.29 | 6.06 | 8 (own row) |
| Preamplifier gain | 3.12 | 3.14 | 3.08 | |
| Mean supply current, IBIAS included (uA) | 4.93 | 5.23 | 4.67 | 6 (own row) |
| Attenuation, far plate to top plate | 0.603 | 0.606 | 0.596 | |

The mean of the 30 offset samples lies about two standard errors (0.46 mV) from the trip point, so it is read as the spread of these samples and not as a bias of the bench.

The attenuation says that the comparator loads each 185 fF top plate with about 120 fF, mostly the gate of the 16 um2 input pair and 21 fF of wiring. It scales the signal and the offset budget of the DAC alike, and the sizing tool must take it into account.

The kickback (stretch row, at most 1 mV) is 3.94, 3.97 and 3.86 mV at tt, ss and ff on the extracted netlist, against 0.21, 0.22 and 0.20 mV on the schematic, from `signoff sim signoff/phase_frontend.toml kickback --corner C` and the same with `--schematic`, at commit 9642b99 with uncommitted changes in the working tree. On the extracted netlist it exceeds the row's 1 mV at every corner: about 10 ns after CLK falls, v(INP)-v(INN) steps against the decision and stays there until CLK rises, mostly because the wiring couples each AND gate output (`set_`, `reset`), which rises with its decision, to the opposite input (0.70 fF) more than to its own (0.12 fF).

The layout is 937 um2. It is mirrored about its vertical center line, with the fingers of every differential pair and the gates they drive placed symmetrically and their tracks swapped at the center line. A first layout that packed tracks without regard to the pairs put 3.3 fF between CLK and INN against 0.5 fF to INP, and its trip point after extraction was 22 mV at tt (sign-off run at commit 15010f6).

The planted fault `input_pair_minimum` (input pair at 0.42/0.15 um) gives an offset of 84 mV one sigma at ss in the same run, which the offset row catches. The offset bench searches 512 mV at the far plates, about 460 mV at the top plates of that fault, and a run whose search is pinned at one end fails.
