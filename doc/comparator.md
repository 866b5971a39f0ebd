# Comparator

The comparator of the phase ADC front end decides the sign of the charge on the DAC top plates once in every bit cycle. It has a static preamplifier, a clocked StrongARM latch, two AND gates and a NOR SR latch. Every device is a kit `nfet_01v8` or `pfet_01v8`, and every size comes from `design/sizes.toml`.

## Circuit

- **Preamplifier.** An NMOS input pair (8/2 um in four fingers a side, common centroid) with diode-connected PMOS loads (2/4 um). The tail (4/2 um) mirrors IBIAS from a diode of 1/2 um, so it carries four times IBIAS. The gain is the ratio of the two gm/ID values, about 3.4.
- **Latch.** A StrongARM latch with a PMOS input pair (4/1 um) and a PMOS tail switched by CLK. The preamplifier outputs sit near 0.5 V, which leaves an NMOS latch pair almost off, so the latch pair is PMOS. Its outputs and inner nodes are discharged while CLK is high. Both decision signals are therefore low during reset, and only the winning side rises after CLK falls.
- **AND gates and SR latch.** Each latch output is ANDed (NAND and inverter) with CLK inverted and drives one input of a NOR SR latch. The SR latch sees S = R = 0 during reset and holds the bit for the rest of the cycle. OUTP goes high when INP > INN.
- **Enable.** EN drives an NMOS switch (2/0.15 um) in series with the tail's source. The tail gate stays on the bias diode, which keeps conducting IBIAS while EN is low, so no bias node has to be recharged when EN rises. A first version switched the tail gate between the diode's gate and VSS. After extraction its first decision after EN rose was wrong at tt and ss, because IBIAS alone had to recharge the tail gate.

| Port | Direction | Meaning |
|---|---|---|
| INP, INN | in | inputs, the DAC top plates |
| CLK | in | high: reset; low: evaluate |
| EN | in | high: preamplifier on |
| IBIAS | in | bias current, 1 uA nominal, sunk into an NMOS diode |
| OUTP, OUTN | out | SR latch outputs; OUTP high when INP > INN |
| VDD, VSS | supply | 1.8 V, ground |

## Timing

The comparator works in the bit cycle of 166.7 ns. The top plates are reset to VCM until 55 ns, the DAC steps at 60 ns, and CLK falls at 83.3 ns, which leaves the preamplifier 23.3 ns to settle. EN must rise no later than the start of the first comparison cycle, that is 83.3 ns before the first CLK fall. The `wakeup` bench checks the first decision at exactly that limit.

## Sizes

| Device | Kind | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| bias_diode | nfet_01v8 | 1 | 2 | 1 |
| tail | nfet_01v8 | 4 | 2 | 4 |
| en_switch | nfet_01v8 | 2 | 0.15 | 2 |
| input_pair | nfet_01v8 | 8 | 2 | 4 |
| load | pfet_01v8 | 2 | 4 | 2 |
| latch_input | pfet_01v8 | 4 | 1 | 2 |
| latch_tail | pfet_01v8 | 2 | 0.15 | 2 |
| latch_ncross | nfet_01v8 | 1 | 0.3 | 1 |
| latch_pcross | pfet_01v8 | 1 | 0.3 | 1 |
| latch_reset | nfet_01v8 | 0.42 | 0.15 | 1 |
| logic_n, logic_p | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 |

The sizes were set by hand for now. The offset budget used the plan's first look at the kit's mismatch (about 8 mV um for nfet_01v8 and 11.5 mV um for pfet_01v8). The input pair gives about 2 mV one sigma, the loads about 4.1 mV divided by the gain of 3.4, and the latch pair about 5.8 mV divided by the same gain, about 2.8 mV in all. The tail carries 4 uA because the wiring of the mirrored layout adds about 19 fF to each preamplifier output, and at 2 uA the time constant after extraction was 10.4 ns at ss. The sizing tool takes these sizes over once the device tables exist.

## Benches

Every comparator bench drives the inputs through 185 fF, the top-plate capacitance of 20 units of 2 x 2 um MIM, in the bit-cycle timing, with a full-scale step (0.8 V differential at the far plates) the other way in the cycle before.

| Bench | What it does | Figures |
|---|---|---|
| `offset` | binary search of 10 halvings on the far-plate step; the offset is the top-plate difference at the trip point, just before CLK falls | `offset_mv` |
| `decision` | the same search, then 1 mV above and below the trip point at the top plates; the time from CLK falling to the rising edge of the output that must rise; a run fails when that output does not rise or falls back, or when the other output rises | `decision_ns`, `trip_mv` |
| `wakeup` | as `decision`, with EN low through the cycle before and rising with CLK at the start of the test cycle | `wakeup_ns` |
| `preamp` | AC analysis with the latch in reset | `gain`, `tau_ns` |

Besides the specification's rows, the project's configuration holds three rows of its own: `wakeup_decision` (40 ns or less), `preamp_tau` (8 ns or less) and `trip_point` (within 1 mV, the systematic offset of the layout).

## Results

From `signoff run signoff/phase_frontend.toml` at commit 38f2444, on the extracted netlist (Magic, capacitance only, 256 fF of wiring), at 1.8 V. The offset is the sigma of 30 mismatch samples a corner; the other figures are from one run without mismatch.

| Figure | tt, 27 C | ss, 85 C | ff, -40 C | Limit |
|---|---|---|---|---|
| Offset, one sigma (mV) | 2.28 | 2.41 | 2.20 | 5 |
| Offset, mean of the 30 samples (mV) | -0.16 | -0.19 | -0.13 | |
| Trip point without mismatch (mV) | 0.10 | 0.10 | 0.10 | +-1 (own row) |
| Decision time at 1 mV (ns) | 8.42 | 8.88 | 8.46 | 40 |
| First decision after EN rises (ns) | 8.35 | 8.82 | 8.32 | 40 (own row) |
| Preamplifier time constant (ns) | 6.20 | 7.00 | 5.34 | 8 (own row) |
| Preamplifier gain | 3.41 | 3.34 | 3.45 | |
| Attenuation, far plate to top plate | 0.590 | 0.598 | 0.580 | |

The attenuation says that the comparator loads each 185 fF top plate with about 128 fF, mostly the gate of the 16 um2 input pair and 21 fF of wiring. It scales the signal and the offset budget of the DAC alike, and the sizing tool must take it into account.

The layout is 1003 um2. It is mirrored about its vertical center line, with the fingers of every differential pair and the gates they drive placed symmetrically and their tracks swapped at the center line. A first layout that packed tracks without regard to the pairs put 3.3 fF between CLK and INN against 0.5 fF to INP, and its trip point after extraction was 22 mV at tt.

The planted fault `input_pair_minimum` (input pair at 0.42/0.15 um) gives an offset of 63 mV one sigma at ss in the same run, which the offset row catches. The search range of the offset bench is 128 mV at the far plates, so offsets beyond about 75 mV at the top plates are clipped and that sigma is a lower bound.
