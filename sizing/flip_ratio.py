"""Second method for the 4-unit level: the input ratio at which the comparator flips, against the conversion bench."""
import argparse
import dataclasses
import math
import sys
from pathlib import Path

from sizing import decks, kit_header, records, signoff_run
from sizing.runner import read_run_log, run_deck
from sizing.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETLIST = signoff_run.SIGNOFF_RUN / "netlists" / "phase_frontend.spice"
RUN_LOG = signoff_run.SIGNOFF_RUN / "spec" / "conversion" / "tt" / "command.log"
FOLDER = ROOT / "build" / "flip_ratio"
RECORD = ROOT / "data" / "flip_ratio.csv"
COMMAND = "python -m sizing.flip_ratio"
COLUMNS = ("level", "units", "bench", "flip", "difference", "difference_pct", "verdict")

LEVEL = "level_4"
UNITS = 4  # group 1, of 20
LARGE_V = 0.4  # L, differential, of either sign
RATIO_RANGE = (0.0, 0.5)  # S / L searched, wide enough to show twice the level or six units
SEARCH_STEPS = 12
# The two methods agreed to 2e-5 of the level on the first extracted front end at tt, and the searches
# read the ratio to 3e-4 of it. Twice the level, half of it or group 3's six units in group 1 miss by far.
TOLERANCE = 0.0025  # of the level


class FlipError(RuntimeError):
    pass


# DECK

def search_block(sense):
    """A binary search of S / L at L of the given sign. The charge is 4 L - 20 S, so a high decision
    puts the flip above the trial ratio when L is positive and below it when L is negative."""
    name = "positive" if sense > 0 else "negative"
    up, down = ("lo", "hi") if sense > 0 else ("hi", "lo")
    return f"""
* L {name.upper()}
* The search's vectors stay in the const plot, which no analysis replaces.
setplot const
let lo = {RATIO_RANGE[0]:g}
let hi = {RATIO_RANGE[1]:g}
let seen_lo = 0
let seen_hi = 0
alterparam large = {sense * LARGE_V:g}
repeat {SEARCH_STEPS}
  let mid = (lo + hi) / 2
  alterparam ratio = $&mid
  reset
  tran 0.25n $&t_stop
  let high = -1000
  let low = -1000
  meas tran high find v(outp) at=$&t_read
  meas tran low find v(outn) at=$&t_read
  if high = -1000 or low = -1000
    echo error: a measure of the outputs failed at the ratio $&mid
    quit 1
  end
  if high > 1.2 and low < 0.6
    let {up} = mid
    let seen_{up} = 1
  else
    if low > 1.2 and high < 0.6
      let {down} = mid
      let seen_{down} = 1
    else
      echo error: no decision at the ratio $&mid
      quit 1
    end
  end
end
if seen_lo = 0 or seen_hi = 0
  echo error: the search at L {name} pinned at one end of its range
  quit 1
end
let ratio_{name} = (lo + hi) / 2
echo ratio_{name} = $&ratio_{name}
"""


def deck_text(header, netlist, benches=BENCHES):
    clock = decks.inlined(Path(benches) / "clock.inc").rstrip("\n")
    return f"""* flip ratio of group 1 against all 20 units, phase_frontend
{header.rstrip()}
.include "{netlist}"

.param large={LARGE_V:g} ratio=0.2
{clock}
.param edge=0.2n gap=0.5n make={{tstep+gap}} $ select edges, break before make
.csparam t_stop={{tbit}}
.csparam t_read={{tbit-3.3n}}

* INPUTS
* I carries L and Q carries S = ratio * L, both differential about VCM.
Ven en 0 {{vdd}}
Vip ip 0 {{vcm+large/2}}
Vin in 0 {{vcm-large/2}}
Vqp qp 0 {{vcm+ratio*large/2}}
Vqn qn 0 {{vcm-ratio*large/2}}

* SELECTS
* Every group samples Q; at tstep group 1 moves to +I and groups 2 to 4 to VCM.
Vsel_sample sel_sample 0 pwl(0 {{vdd}} {{tstep}} {{vdd}} {{tstep+edge}} 0)
Vsel_compare sel_compare 0 pwl(0 0 {{make}} 0 {{make+edge}} {{vdd}})

Xdut ip in qp qn vcm
+ vss sel_compare vss sel_sample vss sel_compare vss vss sel_sample vss
+ sel_compare vss vss sel_sample vss sel_compare vss vss sel_sample vss
+ rst clk en ibias outp outn vdd vss phase_frontend

.control
set num_threads=1
{search_block(1)}{search_block(-1)}.endc
.end
"""


# RUN

@dataclasses.dataclass(frozen=True)
class Flip:
    positive: float  # S / L at the flip, L positive
    negative: float

    @property
    def ratio(self):
        """The comparator's offset moves the two flips apart by equal amounts, so their mean is the level."""
        return (self.positive + self.negative) / 2

    @property
    def offset_mv(self):
        """The offset at the signal, in the sense of the conversion bench's offset_mv."""
        return 1000 * LARGE_V * (self.negative - self.positive) / 2


def simulate(header, netlist, folder=FOLDER):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlipError(f"{netlist}: no such netlist of the front end")
    _, cpu = run_deck(folder, {"run.sp": deck_text(header, netlist.resolve())}, error=FlipError)
    figures = read_run_log(Path(folder) / "run.log", ("ratio_positive", "ratio_negative"), FlipError)
    return Flip(figures["ratio_positive"], figures["ratio_negative"]), cpu


def bench_level(run_log):
    return read_run_log(run_log, (LEVEL,), FlipError)[LEVEL]


# COMPARISON

@dataclasses.dataclass(frozen=True)
class Check:
    flip: Flip
    level: float
    netlist: str
    run_log: str
    tolerance: float = TOLERANCE

    @property
    def difference(self):
        return self.flip.ratio - self.level

    @property
    def relative(self):
        return self.difference / self.level

    @property
    def verdict(self):
        return "miss" if abs(self.relative) > self.tolerance else "agrees"


def compare(flip, level, netlist="", run_log="", tolerance=TOLERANCE):
    values = (flip.positive, flip.negative, level, tolerance)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise FlipError(f"cannot compare {flip} with the level {level!r} at a tolerance of {tolerance!r}")
    if level <= 0 or tolerance <= 0:
        raise FlipError(f"a level of {level:g} at a tolerance of {tolerance:g} cannot be compared")
    return Check(flip, float(level), str(netlist), str(run_log), tolerance)


def table(check, bench_offset_mv=None):
    flip = check.flip
    lines = [
        f"group 1 at L = +-{LARGE_V:g} V against all 20 units at S, tt without mismatch",
        f"{'S / L at the flip, L positive':<34}{flip.positive:>11.6f}",
        f"{'S / L at the flip, L negative':<34}{flip.negative:>11.6f}",
        f"{'flip ratio, the mean':<34}{flip.ratio:>11.6f}",
        f"{LEVEL + ' of the conversion bench':<34}{check.level:>11.6f}",
        f"{'difference':<34}{check.difference:>+11.2e} ({100 * check.relative:+.3f} % of the level)",
        f"offset at the signal from the two flips {flip.offset_mv:+.3f} mV"
        + (f", conversion bench {bench_offset_mv:+.3f} mV" if bench_offset_mv is not None else ""),
        f"tolerance {100 * check.tolerance:g} % of the level: {check.verdict}",
    ]
    return lines


shown = records.shown


def source(run_log):
    """The sign-off run, or the run of `signoff sim`, that printed the level."""
    parents = Path(run_log).resolve().parents
    run = parents[3] if len(parents) > 3 and parents[2].name == "spec" and parents[1].name == "conversion" else None
    if run is None:
        raise FlipError(f"{run_log} is not the conversion log of a sign-off run, so no record is written")
    if (run / "report.json").is_file():
        return signoff_run.describe_signoff_run(run, FlipError)
    return f"signoff sim in {shown(run)}, on the {records.describe_tree(FlipError)}"


def write_record(check, command=COMMAND + " --write", path=RECORD):
    meta = {
        "source": source(check.run_log),
        "netlist": shown(check.netlist),
        "run_log": shown(check.run_log),
        "large_v": f"{LARGE_V:g}",
        "search": f"S / L over {RATIO_RANGE[0]:g} to {RATIO_RANGE[1]:g} in {SEARCH_STEPS} halvings",
        "ratio_positive": f"{check.flip.positive:.6g}",
        "ratio_negative": f"{check.flip.negative:.6g}",
        "offset_mv": f"{check.flip.offset_mv:.4g}",
        "tolerance": f"{check.tolerance:g} of the level",
        "verdict": check.verdict,
    }
    row = [LEVEL, str(UNITS), f"{check.level:.6g}", f"{check.flip.ratio:.6g}", f"{check.difference:.3g}",
           f"{100 * check.relative:.3g}", check.verdict]
    records.write(path, command, meta, COLUMNS, [row])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"{COMMAND}", description="the 4-unit level from the ratio at which "
                                     "the comparator flips, against the conversion bench at tt")
    parser.add_argument("--netlist", default=str(NETLIST), help="the extracted front end")
    parser.add_argument("--run-log", default=str(RUN_LOG), help="the conversion bench's log at tt without mismatch")
    parser.add_argument("--folder", default=str(FOLDER), help="where ngspice runs")
    parser.add_argument("--write", action="store_true", help=f"keep the comparison in {shown(RECORD)}")
    args = parser.parse_args(argv)
    try:
        level = bench_level(args.run_log)
        bench_offset = read_run_log(args.run_log, ("offset_mv",), FlipError)["offset_mv"]
        header = kit_header.header(kit_header.corners()["tt"], mismatch=False, seed=1)
        flip, cpu = simulate(header, args.netlist, args.folder)
        check = compare(flip, level, args.netlist, args.run_log)
        print("\n".join(table(check, bench_offset)))
        print(f"info: ngspice took {cpu:.1f} s of CPU")
        if args.write:
            command = COMMAND + " --write" + "".join(
                f" {option} {given}" for option, given, default in (("--netlist", args.netlist, NETLIST),
                                                                    ("--run-log", args.run_log, RUN_LOG))
                if Path(given).resolve() != Path(default).resolve())
            write_record(check, command)
            print(f"wrote {shown(RECORD)}")
    except (FlipError, SizesError, signoff_run.SignoffRunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if check.verdict == "miss" else 0


if __name__ == "__main__":
    sys.exit(main())
