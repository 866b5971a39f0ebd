"""Behavioural loop of the five-comparison phase conversion, and its SNDR and ENOB."""
import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "phase_loop.md"
FIGURE = ROOT / "doc" / "figures" / "phase_spectrum.png"
COMMAND = "python -m sizing.phase_loop"

BITS = 5
CODES = 2**BITS
LSB = 2 * math.pi / CODES
UNITS = 20
GROUPS = (4, 4, 6, 6)
NOMINAL = tuple(float(units) / UNITS for units in np.cumsum(GROUPS))
IDEAL = tuple(math.tan(k * math.pi / 16) for k in range(1, 5))

SAMPLES = 2048
CYCLES = 67
AMPLITUDE_V = 0.8
QUARTER = 0.25


class LoopError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Spectrum:
    power: np.ndarray  # one-sided, DC removed
    signal_bin: int
    sndr_db: float
    sfdr_db: float

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


@dataclasses.dataclass(frozen=True)
class Conversion:
    amplitude_v: float
    phase: np.ndarray
    codes: np.ndarray
    spectrum: Spectrum

    @property
    def sndr_db(self):
        return self.spectrum.sndr_db

    @property
    def sfdr_db(self):
        return self.spectrum.sfdr_db

    @property
    def enob(self):
        return self.spectrum.enob


# INPUT CHECKS

def _finite(name, value):
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise LoopError(f"{name} must be finite, got {value!r}")
    return array


def check_levels(levels):
    """The four levels as ratios of the 20 units, increasing, each above 0 and at most 1."""
    array = np.asarray(levels, dtype=float).ravel()
    if array.size != 4:
        raise LoopError(f"four levels are needed (groups 1, 1-2, 1-3, 1-4), got {array.size}")
    _finite("every level", array)
    if np.any(array <= 0) or np.any(array > 1):
        raise LoopError(f"a level is a ratio above 0 and at most 1, got {', '.join(f'{x:g}' for x in array)}")
    if np.any(np.diff(array) <= 0):
        raise LoopError(f"levels must rise from group 1 to all four groups, got {', '.join(f'{x:g}' for x in array)}")
    return array


def check_record(samples, cycles):
    if int(samples) != samples or int(cycles) != cycles or samples < 2 or cycles < 1:
        raise LoopError(f"a record needs whole positive samples and cycles, got {samples} and {cycles}")
    if math.gcd(int(cycles), int(samples)) != 1:
        raise LoopError(f"{cycles} cycles in {samples} samples is not coherent (they share a factor)")
    # The largest step of pi cos(w t) between samples plus one LSB must stay under pi to unwrap.
    if 2 * math.pi * math.sin(math.pi * cycles / samples) + LSB >= math.pi:
        raise LoopError(f"{cycles} cycles in {samples} samples moves the phase too far between samples to unwrap")


# COMPARISONS

def decide(i, q, levels, offset_v=0.0, noise=None, attenuation=1.0):
    """Raw results (q, i, r3, r4, r5) of the five comparisons, one row a sample.

    The comparator sees attenuation * (charge / 20 units) + offset + noise at the top plates and
    decides [that > 0]. q and i are that decision; r3, r4 and r5 are its complement, since their
    charge is negative when the answer is yes.
    """
    i = _finite("I", i)
    q = _finite("Q", q)
    level = check_levels(levels)
    offset_v = float(_finite("the offset", offset_v))
    attenuation = float(_finite("the attenuation", attenuation))
    if not 0 < attenuation <= 1:
        raise LoopError(f"the attenuation of a capacitive divider lies above 0 and at most 1, got {attenuation:g}")
    i, q = np.broadcast_arrays(i, q)
    noise = np.zeros(i.shape + (5,)) if noise is None else _finite("the noise", noise)
    if noise.shape != i.shape + (5,):
        raise LoopError(f"the noise needs one value a sample and cycle, shape {i.shape + (5,)}, got {noise.shape}")

    def fires(cycle, charge):
        return attenuation * charge + offset_v + noise[..., cycle] > 0

    # cycles 1 and 2: sample Q or I on all 20, then all to VCM
    q_neg = fires(0, -q)
    i_neg = fires(1, -i)
    abs_q = np.where(q_neg, -q, q)
    abs_i = np.where(i_neg, -i, i)

    # cycle 3: sample abs(Q), then all 20 to abs(I)
    r3 = ~fires(2, level[3] * abs_i - abs_q)
    larger = np.where(r3, abs_q, abs_i)
    smaller = np.where(r3, abs_i, abs_q)

    # cycles 4 and 5: sample S, selected units to L, every other unit to VCM
    r4 = ~fires(3, level[1] * larger - smaller)
    r5 = ~fires(4, np.where(r4, level[2], level[0]) * larger - smaller)
    return np.stack([q_neg, i_neg, r3, r4, r5], axis=-1)


def bits(raw):
    """B1..B5 from the raw results; the three low bits are complemented in quadrants 2 and 4."""
    q, i, r3, r4, r5 = (raw[..., k] for k in range(5))
    b2 = q ^ i
    fold = r3 ^ b2
    return np.stack([q, b2, fold, r4 ^ fold, r5 ^ fold], axis=-1)


def code(bit_rows):
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return (np.asarray(bit_rows, dtype=int) * weights).sum(axis=-1)


def codes(i, q, levels, offset_v=0.0, noise=None, attenuation=1.0):
    return code(bits(decide(i, q, levels, offset_v, noise, attenuation)))


def reconstruct(code_values):
    """Each code at its bin centre in [0, 2 pi)."""
    return (np.asarray(code_values) + 0.5) * LSB


# RECORD AND SPECTRUM

def input_phase(samples=SAMPLES, cycles=CYCLES):
    check_record(samples, cycles)
    return math.pi * np.cos(2 * math.pi * cycles * np.arange(samples) / samples)


def spectrum(signal, cycles):
    """SNDR and SFDR of a coherent record with its tone in bin `cycles`; DC is left out."""
    x = _finite("the record", signal)
    samples = x.size
    if not 0 < cycles < samples / 2:
        raise LoopError(f"the tone bin {cycles} lies outside 1 to {samples // 2 - 1}")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    power[1:(samples + 1) // 2] *= 2
    power[0] = 0.0
    tone = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if tone <= 0:
        raise LoopError("the record holds no tone in its signal bin")
    floor = max(rest.sum(), np.finfo(float).tiny)
    spur = max(rest.max(), np.finfo(float).tiny)
    return Spectrum(power, cycles, 10 * math.log10(tone / floor), 10 * math.log10(tone / spur))


def convert(levels, offset_v=0.0, noise_v=0.0, seed=1, attenuation=1.0, amplitude_v=AMPLITUDE_V,
            samples=SAMPLES, cycles=CYCLES):
    """One record of phi = pi cos(w t) through the five comparisons."""
    amplitude_v = float(_finite("the amplitude", amplitude_v))
    noise_v = float(_finite("the noise sigma", noise_v))
    if amplitude_v <= 0:
        raise LoopError(f"the I/Q amplitude must be above 0 V, got {amplitude_v:g}")
    if noise_v < 0:
        raise LoopError(f"the noise sigma cannot be negative, got {noise_v:g}")
    phase = input_phase(samples, cycles)
    noise = np.random.default_rng(seed).normal(0.0, noise_v, (samples, 5)) if noise_v else None
    values = codes(amplitude_v * np.cos(phase), amplitude_v * np.sin(phase), levels, offset_v, noise, attenuation)
    return Conversion(amplitude_v, phase, values, spectrum(np.unwrap(reconstruct(values)), cycles))


def evaluate(levels, offset_v=0.0, noise_v=0.0, seed=1, attenuation=1.0, amplitude_v=AMPLITUDE_V,
             samples=SAMPLES, cycles=CYCLES):
    """The record at the amplitude and at a quarter of it."""
    return tuple(
        convert(levels, offset_v, noise_v, seed, attenuation, scale * amplitude_v, samples, cycles)
        for scale in (1.0, QUARTER)
    )


# SPECTRUM FIGURE

def plot(conversion, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = conversion.spectrum.power
    db = 10 * np.log10(np.maximum(power, 1e-30) / power[conversion.spectrum.signal_bin])
    figure, axis = plt.subplots(figsize=(8, 3.5))
    axis.plot(np.arange(1, power.size), db[1:], lw=0.8)
    axis.set_xlim(0, power.size)
    axis.set_ylim(-100, 5)
    axis.set_xlabel(f"bin ({conversion.codes.size} samples)")
    axis.set_ylabel("dB below the tone")
    axis.set_title(f"{title}: ENOB {conversion.enob:.3f}, SNDR {conversion.sndr_db:.2f} dB, SFDR {conversion.sfdr_db:.2f} dB")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": f"Generated by `{COMMAND} report`"})
    plt.close(figure)


# REPORT

CASES = (
    ("ideal levels tan(k pi/16)", IDEAL, 0.0, "--ideal"),
    ("levels 4, 8, 14, 20 of 20", NOMINAL, 0.0, ""),
    ("levels 4, 8, 14, 20 of 20, offset +5 mV", NOMINAL, 5e-3, "--offset-mv 5"),
    ("levels 4, 8, 14, 20 of 20, offset -5 mV", NOMINAL, -5e-3, "--offset-mv -5"),
    ("levels 4, 8, 12, 20 of 20 (the 14-unit level made 12)", (0.2, 0.4, 0.6, 1.0), 0.0, "--levels 0.2,0.4,0.6,1"),
)


def report_text():
    lines = [
        f"<!-- Generated by `{COMMAND} report`; do not edit. -->",
        "",
        "# Behavioural phase loop",
        "",
        f"The loop in `sizing/phase_loop.py` runs the five comparisons of the conversion on a coherent record of "
        f"{SAMPLES} samples of phi = pi cos(w t) with {CYCLES} cycles, I and Q at {AMPLITUDE_V:g} V differential peak. "
        "The offset sits at the comparator input and the signal reaches it through the DAC's attenuation, which "
        "is 1 in every case below, so the offset is referred to the signal. No noise is added. Each code is "
        "reconstructed at its bin centre and the phase is unwrapped before the FFT, with no window.",
        "",
        "A full-scale 5-bit quantiser gives 6.02 x 5 + 1.76 = 31.86 dB, that is ENOB 5.0. The reference gives a mean "
        "ENOB of 4.9 for its DAC with 1 % unit mismatch (A Charge-Redistribution Phase-Domain ADC Using an "
        "IQ-Assisted Binary-Search Algorithm, Section IV.A) and shows the SNDR against the I/Q amplitude for its "
        "dynamic range (Section V, Fig. 16); the quarter-amplitude column follows the latter.",
        "",
        f"| Case | Command (`{COMMAND} ...`) | ENOB | SNDR (dB) | SFDR (dB) | ENOB at {QUARTER * AMPLITUDE_V:g} V |",
        "|---|---|---|---|---|---|",
    ]
    for name, levels, offset_v, options in CASES:
        full, quarter = evaluate(levels, offset_v)
        lines.append(
            f"| {name} | {f'`{options}`' if options else 'no options'} | {full.enob:.3f} | {full.sndr_db:.2f} | "
            f"{full.sfdr_db:.2f} | {quarter.enob:.3f} |"
        )
    lines += [
        "",
        "Without offset or noise every comparison is a ratio, so the amplitude changes nothing. The two signs of "
        "offset do not cost exactly the same. The difference is the same for any odd number of cycles, since each "
        "samples the same set of phases, and it stays under 0.04 bit, two sigma of the difference of two SNDR "
        f"estimates from {SAMPLES} samples of quantisation error.",
        "",
        f"![Spectrum with the levels 4, 8, 14, 20 of 20](figures/{FIGURE.name})",
        "",
        "The figure is the spectrum of the second case, written by the same command with matplotlib.",
        "",
    ]
    return "\n".join(lines)


# COMMAND LINE

def _levels(text):
    try:
        return tuple(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"levels are four ratios separated by commas, got {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the phase loop's ENOB for given levels and offset")
    parser.add_argument("--levels", type=_levels, default=NOMINAL, help="four ratios, default 4, 8, 14, 20 of 20")
    parser.add_argument("--ideal", action="store_true", help="the levels tan(k pi/16)")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="at the comparator input")
    parser.add_argument("--noise-mv", type=float, default=0.0, help="one sigma a comparison, at the comparator input")
    parser.add_argument("--attenuation", type=float, default=1.0, help="from the bottom plates to the comparator input")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE_V, help="I and Q differential peak (V)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--plot", type=Path, help="write the spectrum at the full amplitude as a PNG")
    parser.add_argument("command", nargs="?", choices=("report",), help=f"write {REPORT.relative_to(ROOT)} and its figure")
    args = parser.parse_args(argv)

    try:
        if args.command == "report":
            text = report_text()
            REPORT.write_text(text)
            FIGURE.parent.mkdir(parents=True, exist_ok=True)
            plot(convert(NOMINAL), FIGURE, "levels 4, 8, 14, 20 of 20")
            print(f"wrote {REPORT.relative_to(ROOT)} and {FIGURE.relative_to(ROOT)}")
            return 0
        levels = IDEAL if args.ideal else args.levels
        settings = dict(
            offset_v=args.offset_mv * 1e-3, noise_v=args.noise_mv * 1e-3, seed=args.seed,
            attenuation=args.attenuation, samples=args.samples, cycles=args.cycles,
        )
        full, quarter = evaluate(levels, amplitude_v=args.amplitude, **settings)
        nominal = convert(NOMINAL, amplitude_v=args.amplitude, **settings)
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("levels = " + " ".join(f"{level:.5g}" for level in check_levels(levels)))
    print(f"enob = {full.enob:.4f}")
    print(f"sndr_db = {full.sndr_db:.3f}")
    print(f"sfdr_db = {full.sfdr_db:.3f}")
    print(f"enob_quarter = {quarter.enob:.4f}")
    print(f"sndr_quarter_db = {quarter.sndr_db:.3f}")
    print(f"enob_nominal_levels = {nominal.enob:.4f}")
    print(f"enob_change = {full.enob - nominal.enob:+.4f}")
    if args.plot:
        plot(full, args.plot, "phase loop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
