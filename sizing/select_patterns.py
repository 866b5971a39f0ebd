"""Select patterns, inputs and expected decisions of full conversions, for the front end's benches."""
import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from sizing import cells, phase_loop

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
COMMAND = "python -m sizing.select_patterns"

AMPLITUDE_V = phase_loop.AMPLITUDE_V  # largest differential peak, each side within 0.5 to 1.3 V
UNITS = phase_loop.UNITS
GROUPS = phase_loop.GROUPS
LEVELS = phase_loop.NOMINAL
MARGIN_V = 0.01  # least charge of a comparison, volts of signal on all 20 units

SELECTS = cells.SELECTS
ALL_VCM = ("VCM",) * len(GROUPS)

CODES_PHASES_DEG = tuple(5.625 + 45 * octant for octant in range(8)) + (10.0, 30.0)
# Fourth quadrant with abs(I) > abs(Q) and S/L between 0.4 and 0.7: S differs from the
# cycle-3 compare input and three groups go back to VCM in the track cycle, which gives the
# most select changes of any phase, and OUTP changes at every comparison.
SUPPLY_PHASE_DEG = 330.0
SUPPLY_CONVERSIONS = 2

CODES_STIMULUS = BENCHES / "codes_stimulus.inc"
CODES_EXPECTED = BENCHES / "codes_expected.inc"
SUPPLY_STIMULUS = BENCHES / "supply_stimulus.inc"


class PatternError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Cycle:
    sample: tuple  # select of each group in the sample part
    compare: tuple  # and in the compare part
    outp: bool | None = None  # OUTP at the end of the cycle, None in a track cycle


@dataclasses.dataclass(frozen=True)
class Conversion:
    i_v: float
    q_v: float
    phase_deg: float
    raw: tuple  # q, i, r3, r4, r5
    cycles: tuple  # the five comparison cycles

    @property
    def bits(self):
        return "".join(str(int(bit)) for bit in phase_loop.bits(np.array(self.raw)))

    @property
    def code(self):
        return int(self.bits, 2)


# INPUT CHECKS

def check_amplitude(amplitude_v):
    amplitude_v = float(amplitude_v)
    if not math.isfinite(amplitude_v) or not 0 < amplitude_v <= AMPLITUDE_V:
        raise PatternError(f"the differential amplitude lies above 0 and at most {AMPLITUDE_V:g} V, so that each "
                           f"side stays within 0.5 to 1.3 V, got {amplitude_v:g}")
    return amplitude_v


def check_point(i_v, q_v):
    for name, value in (("I", i_v), ("Q", q_v)):
        if not math.isfinite(value):
            raise PatternError(f"{name} must be finite, got {value!r}")
        if abs(value) > AMPLITUDE_V:
            raise PatternError(f"{name} = {value:g} V takes a side outside 0.5 to 1.3 V")


# PATTERNS

def value_of(select, i_v, q_v):
    """Differential value that a select puts on a group's bottom plates."""
    return {"VCM": 0.0, "IPOS": i_v, "INEG": -i_v, "QPOS": q_v, "QNEG": -q_v}[select]


def charge_v(cycle, i_v, q_v):
    """Differential top-plate step of the compare part, as volts of signal on all 20 units."""
    return sum(units * (value_of(after, i_v, q_v) - value_of(before, i_v, q_v))
               for units, before, after in zip(GROUPS, cycle.sample, cycle.compare)) / UNITS


def comparison_cycles(raw):
    """The five cycles of the conversion table for raw results (q, i, r3, r4, r5)."""
    q_neg, i_neg, r3, r4, r5 = raw
    abs_q = "QNEG" if q_neg else "QPOS"
    abs_i = "INEG" if i_neg else "IPOS"
    larger, smaller = (abs_q, abs_i) if r3 else (abs_i, abs_q)
    fifth = (larger, larger, larger, "VCM") if r4 else (larger, "VCM", "VCM", "VCM")
    # OUTP is high when TOPP > TOPN. r3, r4 and r5 are its complement, since their charge is negative
    # when the answer is yes.
    return (
        Cycle(("QPOS",) * 4, ALL_VCM, q_neg),
        Cycle(("IPOS",) * 4, ALL_VCM, i_neg),
        Cycle((abs_q,) * 4, (abs_i,) * 4, not r3),
        Cycle((smaller,) * 4, (larger, larger, "VCM", "VCM"), not r4),
        Cycle((smaller,) * 4, fifth, not r5),
    )


def conversion(i_v, q_v):
    """The conversion of one I/Q point by the right decisions, each checked against the charge of its pattern."""
    i_v, q_v = float(i_v), float(q_v)
    check_point(i_v, q_v)
    raw = tuple(bool(result) for result in phase_loop.decide(i_v, q_v, LEVELS))
    cycles = comparison_cycles(raw)
    for number, cycle in enumerate(cycles, 1):
        charge = charge_v(cycle, i_v, q_v)
        if abs(charge) < MARGIN_V:
            raise PatternError(f"I = {i_v:g} V, Q = {q_v:g} V leaves {1000 * charge:.3g} mV of charge in cycle "
                               f"{number}, under the {1000 * MARGIN_V:g} mV that a decision needs")
        if (charge > 0) != cycle.outp:
            raise PatternError(f"the pattern of cycle {number} at I = {i_v:g} V, Q = {q_v:g} V does not give "
                               "the decision of the bit equations")
    phase_deg = math.degrees(math.atan2(q_v, i_v)) % 360
    return Conversion(i_v, q_v, phase_deg, raw, cycles)


def conversions(phases_deg, amplitude_v=AMPLITUDE_V):
    amplitude_v = check_amplitude(amplitude_v)
    found = []
    for phase in phases_deg:
        phase = float(phase)
        if not math.isfinite(phase):
            raise PatternError(f"a phase must be finite, got {phase!r}")
        angle = math.radians(phase)
        found.append(conversion(amplitude_v * math.cos(angle), amplitude_v * math.sin(angle)))
    if not found:
        raise PatternError("no phase given")
    return found


def schedule(converted, track=False):
    """Every bit cycle in order, with a track cycle ahead of each conversion if asked."""
    cycles = []
    for item in converted:
        if track:
            cycles.append(Cycle(ALL_VCM, ALL_VCM))
        cycles.extend(item.cycles)
    return cycles


def select_changes(cycles):
    """Selects that change from one part of a cycle to the next, over the whole schedule."""
    parts = [pattern for cycle in cycles for pattern in (cycle.sample, cycle.compare)]
    return sum(before != after for old, new in zip(parts, parts[1:]) for before, after in zip(old, new))


# SOURCES

def at(cycle, *terms):
    """A time of the bench as a parameter expression, from the start of bit cycle `cycle`."""
    parts = ([f"{cycle}*tbit"] if cycle > 1 else ["tbit"] if cycle == 1 else []) + list(terms)
    if not parts:
        return "0"
    return "{" + "".join(part if index == 0 or part.startswith("-") else "+" + part
                         for index, part in enumerate(parts)) + "}"


def pwl_lines(name, net, points):
    lines = [f"{name} {net} 0 pwl({points[0][0]} {points[0][1]}"]
    lines += [f"+ {' '.join(f'{time} {level}' for time, level in points[index:index + 2])}"
              for index in range(1, len(points), 2)]
    lines[-1] += ")"
    return lines


def select_points(cycles, group, select):
    """PWL of one select, break before make: it falls at a part's start and rises select_gap later."""
    parts = []
    for number, cycle in enumerate(cycles):
        parts += [((number,), cycle.sample[group]), ((number, "tstep"), cycle.compare[group])]
    on = parts[0][1] == select
    points = [("0", "{vdd}" if on else "0")]
    for (number, *terms), chosen in parts[1:]:
        if on and chosen != select:
            points += [(at(number, *terms), "{vdd}"), (at(number, *terms, "select_edge"), "0")]
        elif not on and chosen == select:
            points += [(at(number, *terms, "select_gap"), "0"),
                       (at(number, *terms, "select_gap", "select_edge"), "{vdd}")]
        on = chosen == select
    return points


def input_lines(converted, track):
    """IP, IN, QP and QN at VCM +- half of I and Q, stepped at each conversion's start while RST is high."""
    per_conversion = 6 if track else 5
    lines = []
    for net, sign, part in (("ip", 1, "i_v"), ("in", -1, "i_v"), ("qp", 1, "q_v"), ("qn", -1, "q_v")):
        levels = ["{vcm%+.6g}" % (sign * getattr(item, part) / 2) for item in converted]
        if len(set(levels)) == 1:
            lines.append(f"V{net} {net} 0 {levels[0]}")
            continue
        points = [("0", levels[0])]
        for index in range(1, len(levels)):
            start = index * per_conversion
            points += [(at(start), levels[index - 1]), (at(start, "select_edge"), levels[index])]
        lines += pwl_lines(f"V{net}", net, points)
    return lines


def stimulus_text(converted, track=False):
    """Netlist lines of the inputs and the 20 selects, and with `track` also RST and EN."""
    cycles = schedule(converted, track)
    lines = [
        f"* generated by `{COMMAND}`; do not edit",
        ".param select_edge=0.2n select_gap=0.5n",
        f".csparam conversions={len(converted)}",
        f".csparam t_stop={{{len(cycles)}*tbit}}",
        "",
        "* INPUTS",
    ]
    for item in converted:
        lines.append(f"* {item.phase_deg:.6g} degrees: I = {item.i_v:.6g} V, Q = {item.q_v:.6g} V, "
                     f"raw {''.join(str(int(bit)) for bit in item.raw)}, code {item.bits}")
    lines += input_lines(converted, track)
    if track:
        lines += ["", "* TOP RESET AND ENABLE", *reset_lines(cycles), *enable_lines(cycles)]
    lines += ["", "* SELECTS"]
    for group in range(len(GROUPS)):
        for select in SELECTS:
            net = f"sel_{group + 1}_{select.lower()}"
            lines += pwl_lines(f"V{net}", net, select_points(cycles, group, select))
    return "\n".join(lines) + "\n"


def reset_lines(cycles):
    """RST high through a track cycle, and from the start of a comparison cycle to treset."""
    points = [("0", "{vdd}")]
    for number, cycle in enumerate(cycles):
        if number and cycles[number - 1].outp is not None:
            points += [(at(number, "-reset_edge/2"), "0"), (at(number, "reset_edge/2"), "{vdd}")]
        if cycle.outp is not None:
            points += [(at(number, "treset-reset_edge/2"), "{vdd}"), (at(number, "treset+reset_edge/2"), "0")]
    return [".param reset_edge=0.1n", *pwl_lines("Vreset", "reset", points)]


def enable_lines(cycles):
    """EN low in a track cycle and high from the start of the first comparison cycle."""
    points = [("0", "0" if cycles[0].outp is None else "{vdd}")]
    for number in range(1, len(cycles)):
        before, now = cycles[number - 1].outp is not None, cycles[number].outp is not None
        if before != now:
            points += [(at(number), "{vdd}" if before else "0"), (at(number, "0.1n"), "{vdd}" if now else "0")]
    return pwl_lines("Ven", "en", points)


def expected_text(converted):
    """Control lines of the expected OUTP of every comparison cycle and the phase of every conversion."""
    outp = " ".join(str(int(cycle.outp)) for item in converted for cycle in item.cycles)
    # compose reads "5 -30" as 5 - 30, so every phase is written from 0 to 360 degrees
    phases = " ".join(f"{item.phase_deg:.6g}" for item in converted)
    return "\n".join([
        f"* generated by `{COMMAND}`; do not edit",
        "* OUTP at the end of each comparison cycle, 1 for high, five a conversion",
        f"compose expected values {outp}",
        f"compose phase_deg values {phases}",
    ]) + "\n"


# COMMITTED INCLUDES

def includes():
    codes = conversions(CODES_PHASES_DEG)
    supply = conversions([SUPPLY_PHASE_DEG] * SUPPLY_CONVERSIONS)
    return {
        CODES_STIMULUS: stimulus_text(codes),
        CODES_EXPECTED: expected_text(codes),
        SUPPLY_STIMULUS: stimulus_text(supply, track=True),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="write the select patterns of the codes and "
                                     "supply benches")
    parser.parse_args(argv)
    try:
        written = includes()
    except PatternError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, text in written.items():
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
