"""Conversion bench of the front end: the DAC levels and the offset in place, then the behavioural loop."""
import dataclasses
import os
import sys
from pathlib import Path

from sizing import decks, phase_loop, signoff_run
from sizing.runner import read_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECK = "conversion.sp"
LOG = "conversion.log"

# Written here and never read from the design
NOMINAL_UNITS = (4, 8, 14, 20)
UNITS = 20

SMALL_V = 9e-3  # IP and IN about VCM in the level run, 18 mV differential at the bottom plates
STEP_LIMIT_MV = 20  # differential top-plate step of all 20 units
SEARCH_RANGE_V = 0.032  # differential Q at the bottom plates, either side of zero
SEARCH_STEPS = 9
FULL_SCALE_V = 0.8

LEVELS = tuple(f"level_{units}" for units in NOMINAL_UNITS)
SIDE_LEVELS = tuple(f"level_{side}_{units}" for side in "pn" for units in NOMINAL_UNITS)
LOG_FIGURES = LEVELS + SIDE_LEVELS + ("top_step_mv", "offset_mv")



class BenchError(RuntimeError):
    pass


# DECK

def pwl(start, segments):
    """A PWL source from its value at 0 and (time, value) points, a line of them a segment."""
    def point(time, value):
        return f"{{{time}}} {value if value == '0' else '{' + value + '}'}"
    lines = [f"pwl(0 {start if start == '0' else '{' + start + '}'}"]
    lines += ["+ " + " ".join(point(time, value) for time, value in segment) for segment in segments]
    return "\n".join(lines) + ")"


def level_selects(group):
    """VCM and +I selects of one group in the level run. Cycle k moves groups 1 to k from VCM to +I at
    tstep, and every group is back on VCM, break before make, while the next cycle's top reset is on."""
    vcm, ipos = [], []
    for cycle in range(group, len(NOMINAL_UNITS) + 1):
        start, end = f"t{cycle}", f"t{cycle + 1}"
        vcm.append([(f"{start}+tstep", "on_l"), (f"{start}+tstep+edge", "0"),
                    (f"{end}+gap", "0"), (f"{end}+gap+edge", "on_l")])
        ipos.append([(f"{start}+make", "0"), (f"{start}+make+edge", "on_l"), (end, "on_l"), (f"{end}+edge", "0")])
    return pwl("on_l", vcm), pwl("0", ipos)


def deck_text(header, netlist, title="conversion bench of phase_frontend", benches=BENCHES):
    clock = decks.inlined(Path(benches) / "clock.inc").rstrip("\n")
    steps = decks.inlined(Path(benches) / "level_steps.inc").rstrip("\n")
    cells = []
    for group in range(1, 5):
        vcm, ipos = level_selects(group)
        cells += [f"Vsel_{group}_vcm sel_{group}_vcm sel_vcm_offset {vcm}",
                  f"Vsel_{group}_ipos sel_{group}_ipos 0 {ipos}"]
    selects = "\n".join(cells)
    echoes = "\n".join(f"let {vector}_{units} = {vector}[{index}]\necho {vector}_{units} = $&{vector}_{units}"
                        for vector in ("level", "level_p", "level_n") for index, units in enumerate(NOMINAL_UNITS))
    return f"""* {title}
.include "{header}"
.include "{netlist}"

.param levels=0 $ 1 in the level run
.param vstep=0 vprev=0 $ Q of the offset search, and of the full-scale cycle before it
{clock}
.param edge=0.2n gap=0.5n make={{tstep+gap}} $ select edges, break before make
.param t1=0 t2={{tbit}} t3={{2*tbit}} t4={{3*tbit}} t5={{4*tbit}}
.param small={SMALL_V:g}
.param on_l={{levels*vdd}} on_o={{(1-levels)*vdd}} $ select high in the level run, in the offset run
.csparam t_levels={{3*tbit+85n}}
.csparam t_offset={{2*tbit}}
.csparam t_decided={{tbit-3.3n}}
.csparam t_read={{2*tbit-3.3n}}

* CLOCK AND ENABLE
* EN is high through the offset runs and low through the level run. In the level
* run CLK stays high too, so the latch stays in reset, nothing in the comparator
* switches and its input capacitance is the same at every read.
Bclk clk_dut 0 v = {{levels}} > 0.5 ? {{vdd}} : v(clk)
Ven en 0 {{(1-levels)*vdd}}

* The SR latch starts set. From a balanced operating point it can take 60 ns to
* tip (ss, -40 C, 1.62 V), and its outputs' swing then reaches the floating top
* plates inside the first level cycle's read.
.ic v(outp)={{vdd}} v(outn)=0

* INPUTS
* I steps the levels and rests on VCM in the offset run. Q is full scale in the
* first cycle and the step under test in the second, and changes while the
* bottom plates are on VCM.
Vip ip 0 {{vcm+levels*small}}
Vin in 0 {{vcm-levels*small}}
Vqp qp 0 pwl(0 {{vcm+vprev/2}} {{t2-20n}} {{vcm+vprev/2}} {{t2-20n+edge}} {{vcm+vstep/2}})
Vqn qn 0 pwl(0 {{vcm-vprev/2}} {{t2-20n}} {{vcm-vprev/2}} {{t2-20n+edge}} {{vcm-vstep/2}})

* SELECTS
* Each VCM select is its level pattern stacked on the offset pattern; the mode
* parameter levels holds one of the two at 0 V.
Vsel_vcm_offset sel_vcm_offset 0 pwl(0 0 {{make}} 0 {{make+edge}} {{on_o}} {{t2}} {{on_o}} {{t2+edge}} 0
+ {{t2+make}} 0 {{t2+make+edge}} {{on_o}})
Vsel_qpos sel_qpos 0 pwl(0 {{on_o}} {{tstep}} {{on_o}} {{tstep+edge}} 0 {{t2+gap}} 0 {{t2+gap+edge}} {{on_o}}
+ {{t2+tstep}} {{on_o}} {{t2+tstep+edge}} 0)
{selects}

Xdut ip in qp qn vcm
+ sel_1_vcm sel_1_ipos vss sel_qpos vss sel_2_vcm sel_2_ipos vss sel_qpos vss
+ sel_3_vcm sel_3_ipos vss sel_qpos vss sel_4_vcm sel_4_ipos vss sel_qpos vss
+ rst clk_dut en ibias outp outn vdd vss phase_frontend

.control
set num_threads=1

* OFFSET IN PLACE
* Q is searched over +-{SEARCH_RANGE_V * 1000:g} mV at the bottom plates in {SEARCH_STEPS} halvings, with a
* full-scale Q before it that decides the other way. The charge is -Q, so a high
* decision puts the trip point above the step. The offset is the bottom-plate
* step at the trip point, -Q.
let lo = -{SEARCH_RANGE_V:g}
let hi = {SEARCH_RANGE_V:g}
let seen_lo = 0
let seen_hi = 0
repeat {SEARCH_STEPS}
  let mid = (lo + hi) / 2
  let prev = -{FULL_SCALE_V:g}
  if mid < 0
    let prev = {FULL_SCALE_V:g}
  end
  alterparam vstep = $&mid
  alterparam vprev = $&prev
  reset
  tran 0.25n $&t_offset
  let high = -1000
  let low = -1000
  let high_before = -1000
  let low_before = -1000
  meas tran high find v(outp) at=$&t_read
  meas tran low find v(outn) at=$&t_read
  meas tran high_before find v(outp) at=$&t_decided
  meas tran low_before find v(outn) at=$&t_decided
  if high = -1000 or low = -1000 or high_before = -1000 or low_before = -1000
    echo error: a measure of the outputs failed at step $&mid
    quit 1
  end
  if high > 1.2 and low < 0.6
    let lo = mid
    let seen_lo = 1
  else
    if low > 1.2 and high < 0.6
      let hi = mid
      let seen_hi = 1
    else
      echo error: no decision at step $&mid
      quit 1
    end
  end
  let opposite = 0
  if prev > 0 and low_before > 1.2 and high_before < 0.6
    let opposite = 1
  end
  if prev < 0 and high_before > 1.2 and low_before < 0.6
    let opposite = 1
  end
  if opposite = 0
    echo error: the full-scale cycle before step $&mid did not decide the other way
    quit 1
  end
end
if seen_lo = 0 or seen_hi = 0
  echo error: the offset search pinned at one end of its range
  quit 1
end
let offset = -1000 * (lo + hi) / 2
echo offset_mv = $&offset

* LEVELS, EN LOW
alterparam levels = 1
reset
tran 0.25n $&t_levels

let top_p = v(xdut.topp)
let top_n = v(xdut.topn)
let level_cycles = {len(NOMINAL_UNITS)}
{steps}
let top_step = 1000 * steps[3]
if top_step > {STEP_LIMIT_MV}
  echo error: the top-plate step of all 20 units is $&top_step mV above {STEP_LIMIT_MV} mV
  quit 1
end

* LEVELS
let level = steps / steps[3]
let level_p = steps_p / steps_p[3]
let level_n = steps_n / steps_n[3]
{echoes}
echo top_step_mv = $&top_step
.endc
.end
"""


# RUN

def run(folder, text):
    """Runs the deck in `folder` beside what sign-off put there; (log, CPU seconds of ngspice). The run has
    no time-out of its own, since sign-off limits every command."""
    return run_deck(folder, {DECK: text}, timeout=None, error=BenchError, deck=DECK, fresh=False)


# FIGURES

def level_errors_pct(levels):
    """Each level against n/20, in %."""
    if len(levels) != len(NOMINAL_UNITS):
        raise BenchError(f"{len(levels)} levels for the {len(NOMINAL_UNITS)} of {', '.join(LEVELS)}")
    return tuple(100 * abs(level / (units / UNITS) - 1) for level, units in zip(levels, NOMINAL_UNITS))


def worst_level(levels):
    """(index, error in %) of the level furthest from its nominal ratio."""
    errors = level_errors_pct(levels)
    index = max(range(len(errors)), key=errors.__getitem__)
    return index, errors[index]


@dataclasses.dataclass(frozen=True)
class Result:
    figures: dict  # as the ngspice log printed them
    enob: float
    enob_quarter: float

    @property
    def levels(self):
        return tuple(self.figures[name] for name in LEVELS)

    @property
    def level_error_pct(self):
        return worst_level(self.levels)[1]

    @property
    def offset_v(self):
        return loop_offset_v(self.figures["offset_mv"])

    def lines(self):
        names = LEVELS + SIDE_LEVELS + ("top_step_mv",)
        found = [f"{name} = {self.figures[name]:.7g}" for name in names]
        return found + [f"level_error_pct = {self.level_error_pct:.5g}", f"offset_mv = {self.figures['offset_mv']:.5g}",
                        f"enob = {self.enob:.4f}", f"enob_quarter = {self.enob_quarter:.4f}"]


def loop_offset_v(offset_mv):
    """The loop fires on charge + offset_v > 0, and the comparator on a charge above its trip point."""
    return -offset_mv * 1e-3


def evaluate(log, where):
    figures = read_figures(log, LOG_FIGURES, where, BenchError)
    levels = tuple(figures[name] for name in LEVELS)
    try:
        full, quarter = phase_loop.evaluate(levels, offset_v=loop_offset_v(figures["offset_mv"]))
    except phase_loop.LoopError as error:
        raise BenchError(f"{where}: the loop refuses the measured levels and offset: {error}") from None
    return Result(figures, full.enob, quarter.enob)


# COMMAND

def measure(header, netlist, folder, title="conversion bench of phase_frontend"):
    """(Result, CPU seconds) of one run in `folder`."""
    folder = Path(folder)
    log, cpu = run(folder, deck_text(header, netlist, title))
    return evaluate(log, folder / LOG), cpu


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        header, netlist, folder, where = signoff_run.command_inputs(environ, BenchError)
        title = "conversion bench of phase_frontend" + (f", {where}" if where else "")
        result, cpu = measure(header, netlist, folder, title)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    print("\n".join(result.lines()))
    print(f"info: ngspice took {cpu:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
