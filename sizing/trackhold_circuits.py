"""Track-and-hold followers and the channel's sampling switch, as module tables for both writers."""
import math
from dataclasses import dataclass, field
from pathlib import Path

from sizing import decks, sizes
from sizing.kit_header import Corner
from sizing.sizes import SizesError

SIZES = Path(__file__).resolve().parent.parent / "design" / "sizes.toml"

# INPUT RANGE
# Each side of I and Q at the tile's input. The top end is where the push-pull pull-up runs
# out of headroom at ss, -40 C, 1.62 V; the bottom keeps the pull-down out of its triode
# region at ff, 85 C, 1.62 V.
INPUT_LOW_V = 0.1
INPUT_HIGH_V = 0.45
VCM = 0.9

KINDS = ("class_a", "push_pull", "fvf")

# CROSSINGS
# The corners at which the tables seed the devices and the search must settle too
SS_COLD_LOW = Corner("ss_cold_low", "ss", 1.62, -40.0)
FF_HOT_LOW = Corner("ff_hot_low", "ff", 1.62, 85.0)
CROSSINGS = (SS_COLD_LOW, FF_HOT_LOW)

# DEVICES OF EACH FOLLOWER
# bias: the PMOS diode that IBIAS's share flows through; source and sink_source are its mirrors
DEVICES = {
    "class_a": ("bias", "source", "pull_down"),
    "push_pull": ("bias", "source", "replica_n", "replica_p", "pull_up", "pull_down"),
    "fvf": ("bias", "sink_source", "sink_bias", "sink", "pull_down", "shunt"),
}
TYPES = {
    "bias": "pfet_01v8", "source": "pfet_01v8", "sink_source": "pfet_01v8",
    "sink_bias": "nfet_01v8", "sink": "nfet_01v8",
    "replica_n": "nfet_01v8_lvt", "pull_up": "nfet_01v8_lvt",
    "replica_p": "pfet_01v8_lvt", "pull_down": "pfet_01v8_lvt", "shunt": "pfet_01v8_lvt",
}
SWITCH_TYPE = "nfet_01v8"
# Devices of the cell that the follower search does not size: EN's off switches and the
# inverters that give ENB and the dummy's antiphase gate
CELL_DEVICES = {
    "en_bias": decks.Mos("pfet_01v8", 0.42, 0.15),
    "en_pull": decks.Mos("nfet_01v8", 0.42, 0.15),
    "logic_n": decks.Mos("nfet_01v8", 0.42, 0.15),
    "logic_p": decks.Mos("pfet_01v8", 0.84, 0.15),
}
# A mirrored device is drawn as repeated copies of its reference, since sky130's narrow-width
# effect leaves a 2 um device at about the current of a 1 um one at the same gate voltage.
REFERENCES = {"source": "bias", "sink_source": "bias", "sink": "sink_bias", "pull_up": "replica_n",
              "pull_down": "replica_p"}


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Follower:
    kind: str
    iref_ua: float  # into the bias diode, from VDD
    devices: dict  # name: decks.Mos
    bypass_um: float = 0.0  # side of the square MIM on the pull-up's gate, push_pull only
    notes: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        check_kind(self.kind)
        missing = [name for name in DEVICES[self.kind] if name not in self.devices]
        extra = [name for name in self.devices if name not in DEVICES[self.kind]]
        if missing or extra:
            raise CircuitError(f"a {self.kind} follower has the devices {', '.join(DEVICES[self.kind])}; "
                               f"missing {missing}, unknown {extra}")
        for name, mos in self.devices.items():
            if mos.type != TYPES[name]:
                raise CircuitError(f"{name} must be a {TYPES[name]}, got {mos.type}")
        if not (math.isfinite(self.iref_ua) and self.iref_ua > 0):
            raise CircuitError(f"the reference current must be positive, got {self.iref_ua!r}")
        if self.kind == "push_pull" and not self.bypass_um > 0:
            raise CircuitError("a push_pull follower needs a bypass capacitor on its pull-up's gate")

    def copies(self, name):
        """How many copies of its reference a device is drawn as; one for a device without one."""
        reference = REFERENCES.get(name)
        if reference not in self.devices:
            return 1
        unit = self.devices[reference]
        mos = self.devices[name]
        count = round(mos.w / unit.w)
        if abs(mos.l - unit.l) > 1e-9 or count < 1 or abs(count * unit.w - mos.w) > 1e-6:
            raise CircuitError(f"{name} ({mos.w:g}/{mos.l:g} um) must be a whole number of copies of "
                               f"{reference} ({unit.w:g}/{unit.l:g} um)")
        return count

    def mirror(self, name):
        """Current of a mirror of the bias diode."""
        return self.iref_ua * self.copies(name)

    @property
    def quiescent_ua(self):
        """Nominal current of one follower from VDD, its share of the bias diode left out."""
        if self.kind == "class_a":
            return self.mirror("source")
        if self.kind == "push_pull":
            return self.mirror("source") * (1 + self.copies("pull_up"))
        return self.mirror("sink_source") * (1 + self.copies("sink"))


def check_kind(kind):
    if kind not in KINDS:
        raise CircuitError(f"unknown follower type {kind!r}; the tool knows {', '.join(KINDS)}")
    return kind


# MODULES

def follower_module(follower, name="follower"):
    """One follower: its gate on H, its output on OUT, its bias from PB (the bias diode's gate)."""
    module = decks.Module(name, ["H", "OUT", "PB", "VDD", "VSS"])
    d = {}
    for device, mos in follower.devices.items():
        d[device] = decks.Mos(mos.type, mos.w / follower.copies(device), mos.l)

    def add(device, *nets):
        count = follower.copies(device)
        for index in range(count):
            module.add(device if count == 1 else f"{device}_{index + 1}", d[device], *nets)

    if follower.kind == "class_a":
        add("source", "OUT", "PB", "VDD", "VDD")
        add("pull_down", "VSS", "H", "OUT", "OUT")
    elif follower.kind == "push_pull":
        add("source", "A", "PB", "VDD", "VDD")
        add("replica_n", "A", "A", "X", "VSS")
        add("replica_p", "VSS", "H", "X", "X")
        add("pull_up", "VDD", "A", "OUT", "VSS")
        add("pull_down", "VSS", "H", "OUT", "OUT")
        module.add("bypass", decks.Mim(follower.bypass_um, follower.bypass_um), "A", "VSS")
    else:
        add("sink_source", "NB", "PB", "VDD", "VDD")
        add("sink_bias", "NB", "NB", "VSS", "VSS")
        add("sink", "X", "NB", "VSS", "VSS")
        add("pull_down", "X", "H", "OUT", "OUT")
        add("shunt", "OUT", "X", "VDD", "VDD")
    return module


def instance(follower, device):
    """The name of a device's first copy in the follower's module."""
    return device if follower.copies(device) == 1 else f"{device}_1"


def bias_module(follower, name="follower_bias"):
    """The bias diode of one channel; IBIAS's share flows out of PB."""
    module = decks.Module(name, ["PB", "VDD"])
    module.add("bias", follower.devices["bias"], "PB", "PB", "VDD", "VDD")
    return module


@dataclass(frozen=True)
class Switch:
    w: float  # um, the sampling switch; its dummy is half as wide
    l: float
    hold_um: float  # side of the square hold MIM

    def __post_init__(self):
        if not (self.w / 2 >= 0.42 - 1e-9 and self.l >= 0.15 - 1e-9 and self.hold_um > 0):
            raise CircuitError(f"the switch must be at least 0.84/0.15 um so that its half-size dummy can be "
                               f"drawn, and the hold capacitor positive; got {self.w:g}/{self.l:g} um, "
                               f"{self.hold_um:g} um")


def sampler_module(switch, name="sampler"):
    """Sampling switch from IN to H with its half-size dummy on H, driven in antiphase, and the hold MIM."""
    module = decks.Module(name, ["IN", "H", "S", "SB", "VSS"])
    module.add("switch", decks.Mos(SWITCH_TYPE, switch.w, switch.l), "IN", "S", "H", "VSS")
    module.add("dummy", decks.Mos(SWITCH_TYPE, switch.w / 2, switch.l), "H", "SB", "H", "VSS")
    module.add("hold", decks.Mim(switch.hold_um, switch.hold_um), "H", "VSS")
    return module


# SIZES


def kind_of(devices):
    for kind in KINDS:
        if set(devices) - {"switch", "dummy", *CELL_DEVICES} == set(DEVICES[kind]):
            return kind
    raise SizesError(f"the [track_hold] devices {sorted(devices)} are no follower type the tool knows")


def read_sizes(path=SIZES):
    """(Follower, Switch, input range) of the [track_hold] section."""
    section = sizes.load(path, "track_hold")
    devices = section["devices"]
    kind = kind_of(devices)
    try:
        follower = Follower(kind, section["iref_ua"], {name: decks.Mos(d.type, d.w, d.l)
                                                       for name, d in devices.items() if name in DEVICES[kind]},
                            bypass_um=section.get("bypass_um", 0.0))
        switch = Switch(devices["switch"].w, devices["switch"].l, section["hold_um"])
    except KeyError as missing:
        raise SizesError(f"{path}: [track_hold] has no {missing}") from None
    except CircuitError as error:
        raise SizesError(f"{path}: [track_hold]: {error}") from None
    if abs(devices["dummy"].w - devices["switch"].w / 2) > 1e-9 or devices["dummy"].l != devices["switch"].l:
        raise SizesError(f"{path}: the dummy must be half the switch's width at its length")
    return follower, switch, (section["input_low_v"], section["input_high_v"])


def section_text(follower, switch, low_v, high_v, note):
    lines = [f"[track_hold]", f"# {follower.kind} follower; {note}", f"input_low_v = {low_v:g}",
             f"input_high_v = {high_v:g}", f"iref_ua = {follower.iref_ua:g}", f"hold_um = {switch.hold_um:g}"]
    if follower.kind == "push_pull":
        lines.append(f"bypass_um = {follower.bypass_um:g}")
    tables = [(name, mos, follower.copies(name)) for name, mos in follower.devices.items()]
    tables += [("switch", decks.Mos("nfet_01v8", switch.w, switch.l), 1),
               ("dummy", decks.Mos("nfet_01v8", switch.w / 2, switch.l), 1)]
    tables += [(name, mos, 1) for name, mos in CELL_DEVICES.items()]
    for name, mos, copies in tables:
        lines += ["", f"[track_hold.{name}]", f'type = "{mos.type}"', f"w = {mos.w:g}", f"l = {mos.l:g}",
                  f"fingers = {copies}"]
    return "\n".join(lines) + "\n"
