"""The cells of the front end, with their ports, sizes and files, for the writers, the tests and the Makefile."""
import argparse
import sys
from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple  # in the order of the netlist and the sign-off configuration
    devices: tuple  # size tables of its section of design/sizes.toml
    parameters: tuple  # numbers or lists of numbers of that section, each positive (ibias_ua in uA)
    parts: tuple = ()  # cells placed whole inside it, each with its own section; such a cell has none

    @property
    def netlist(self):
        return f"cells/{self.name}.spice"

    @property
    def layout_script(self):
        return f"layout/{self.name}.tcl"

    @property
    def layout_sizes(self):
        return f"build/layout/{self.name}_sizes.tcl"

    @property
    def gds(self):
        return f"build/layout/{self.name}.gds"


SELECTS = ("VCM", "IPOS", "INEG", "QPOS", "QNEG")  # the cdac's selects of one group

CELLS = {cell.name: cell for cell in (
    Cell(
        "comparator",
        ("INP", "INN", "CLK", "EN", "IBIAS", "OUTP", "OUTN", "VDD", "VSS"),
        ("bias_diode", "tail", "en_switch", "input_pair", "load",
         "latch_input", "latch_tail", "latch_ncross", "latch_pcross", "latch_reset",
         "logic_n", "logic_p"),
        ("ibias_ua",),
    ),
    Cell(
        "cdac",
        ("IP", "IN", "QP", "QN", "VCM")
        + tuple(f"SEL_{group}_{select}" for group in range(1, 5) for select in SELECTS)
        + ("RST", "TOPP", "TOPN", "VDD", "VSS"),
        ("switch_n", "switch_p", "reset_n", "reset_p", "logic_n", "logic_p"),
        ("unit_um", "groups"),
    ),
    Cell(
        "phase_frontend",
        ("IP", "IN", "QP", "QN", "VCM")
        + tuple(f"SEL_{group}_{select}" for group in range(1, 5) for select in SELECTS)
        + ("RST", "CLK", "EN", "IBIAS", "OUTP", "OUTN", "VDD", "VSS"),
        (),
        (),
        ("comparator", "cdac"),
    ),
    Cell(
        "track_hold",
        ("INP", "INN", "TRACK", "EN", "IBIAS", "OUTP", "OUTN", "VDD", "VSS"),
        ("bias", "source", "replica_n", "replica_p", "pull_up", "pull_down", "switch", "dummy", "en_bias", "en_pull",
         "logic_n", "logic_p"),
        ("input_low_v", "input_high_v", "iref_ua", "hold_um", "bypass_um"),
    ),
)}



def parts_of(name):
    """The cells placed whole inside a cell of the table, none for any other name."""
    return CELLS[name].parts if name in CELLS else ()


# MAKE

FIELDS = ("netlist", "layout_script", "layout_sizes", "gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.cells",
                                     description="print the cells, or one file of each, a word each")
    parser.add_argument("field", nargs="?", choices=("name",) + FIELDS, default="name")
    args = parser.parse_args(argv)
    print(" ".join(getattr(cell, args.field) for cell in CELLS.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
