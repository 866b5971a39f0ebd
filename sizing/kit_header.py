"""Kit model header and corners, written as sign-off writes them for its runs."""
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sizing.sizes import SizesError, check_kit

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "phase_frontend.limits.toml"

# The same start-up lines as sign-off's run folders
SPICEINIT = (
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set numdgt=10\n"
    "set ngbehavior=hsa\n"
)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# slow, cold and at low supply, outside the specification's corners; the DAC switches settle here too
COLD_LOW = Corner("ss_cold_low", "ss", 1.62, -40.0)


def corners(path=LIMITS):
    """The specification's corners, by name, in the order of the limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: cannot read the corners ({error})") from None
    found = {}
    for table in data.get("corner", []):
        try:
            corner = Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SizesError(f"{path}: a [[corner]] lacks name, process, vdd or temp") from None
        found[corner.name] = corner
    if not found:
        raise SizesError(f"{path}: no [[corner]] tables")
    return found


def kit_root(kit):
    check_kit(kit)
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / "libs.tech" / "combined"


def header(corner, mismatch=False, seed=1, kit="sky130A"):
    """Model lines that follow a deck's title line, ending with the temperature and vdd."""
    combined = kit_root(kit)
    process = corner.process
    files = [
        f"continuous/parameters_fet_{process}.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]
    for name in files:
        if not (combined / name).is_file():
            raise SizesError(f"kit {kit!r} has no model file {combined / name}")
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {combined / name}" for name in files]
    lines += [f".option seed={seed} ", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def legacy_header(corner, seed=1, kit="sky130A"):
    """The kit's older ngspice library, at the section of a corner's process with mismatch (tt_mm)."""
    library = kit_root(kit).parent / "ngspice" / "sky130.lib.spice"
    if not library.is_file():
        raise SizesError(f"kit {kit!r} has no model library {library}")
    lines = [f".lib {library} {corner.process}_mm", f".option seed={seed} ", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
