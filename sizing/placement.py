"""Placement of the DAC units: two mirrored arrays with a ring of dummies, each group in common centroid."""
import argparse
import itertools
import math
import sys
from dataclasses import dataclass

SIDES = ("P", "N")
GROUPS = 4
TOLERANCE = 0.1  # pitches, centroid of a group off the array centre


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Site:
    side: str
    row: int  # 0 at the bottom of the array, dummy ring included
    column: int  # 0 at the left of the array, dummy ring included
    group: int  # 1 to 4, 0 for a dummy


# INPUT CHECKS

def check_shape(rows, columns):
    for name, value in (("rows", rows), ("columns", columns)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 2:
            raise PlacementError(f"{name} must be a whole number of at least 2, got {value!r}")
    if rows % 2:
        raise PlacementError(f"rows must be even, got {rows}, because a unit on the middle row of an odd array "
                             "would be its own point image")


def check_groups(groups, rows=4, columns=5):
    if not isinstance(groups, (list, tuple)):
        raise PlacementError(f"the groups must be a list of unit counts, got {groups!r}")
    groups = list(groups)
    if len(groups) != GROUPS:
        raise PlacementError(f"a side has exactly {GROUPS} groups, got {len(groups)} ({groups})")
    for number, size in enumerate(groups, 1):
        if isinstance(size, bool) or not isinstance(size, int):
            raise PlacementError(f"group {number} must be a whole number of units, got {size!r}")
        if size <= 0:
            raise PlacementError(f"group {number} must hold at least one unit, got {size}")
        if size % 2:
            raise PlacementError(f"group {number} has an odd number of units ({size}), but a common centroid "
                                 "needs whole point-symmetric pairs")
    if sum(groups) != rows * columns:
        raise PlacementError(f"the groups sum to {sum(groups)} units, but the array holds "
                             f"{rows} x {columns} = {rows * columns}")
    return groups


# GEOMETRY

def centre(rows=4, columns=5):
    return (rows + 1) / 2, (columns + 1) / 2


def image(row, column, rows, columns):
    return rows + 1 - row, columns + 1 - column


def mirror(column, columns):
    return columns + 1 - column


def clashes(grid):
    """Same-group neighbours of an active grid, side by side first, then corner to corner."""
    side_by_side = corner = 0
    for (row, column), group in grid.items():
        side_by_side += sum(grid.get((row + dr, column + dc)) == group for dr, dc in ((1, 0), (0, 1)))
        corner += sum(grid.get((row + dr, column + dc)) == group for dr, dc in ((1, 1), (1, -1)))
    return side_by_side, corner


# DEAL OF THE PAIRS

def deal(shares):
    """Smooth weighted round robin: group numbers, one a pair, each group as often as its share."""
    total = sum(shares)
    credit = [0] * len(shares)
    order = []
    for _ in range(total):
        credit = [held + share for held, share in zip(credit, shares)]
        pick = max(range(len(shares)), key=lambda index: (credit[index], -index))
        credit[pick] -= total
        order.append(pick + 1)
    return order


def fill(leaders, groups, rows, columns):
    grid = {}
    for site, group in zip(leaders, groups):
        grid[site] = group
        grid[image(*site, rows, columns)] = group
    return grid


def interleave(groups, rows, columns):
    # one leader a pair, in the bottom half of the active grid, column by column
    leaders = [(row, column) for column in range(1, columns + 1) for row in range(rows // 2, 0, -1)]
    order = deal([size // 2 for size in groups])
    cost = clashes(fill(leaders, order, rows, columns))

    # The round robin alone leaves stripes on some group lists, so pairs are
    # swapped between groups while that lowers the same-group neighbours.
    improved = True
    while improved:
        improved = False
        for first, second in itertools.combinations(range(len(order)), 2):
            if order[first] == order[second]:
                continue
            trial = list(order)
            trial[first], trial[second] = trial[second], trial[first]
            trial_cost = clashes(fill(leaders, trial, rows, columns))
            if trial_cost < cost:
                order, cost, improved = trial, trial_cost, True
    return fill(leaders, order, rows, columns)


# MAP

def placement(groups, rows=4, columns=5):
    check_shape(rows, columns)
    groups = check_groups(groups, rows, columns)
    grid = interleave(groups, rows, columns)

    sites = []
    for side in SIDES:
        for row in range(rows + 2):
            for column in range(columns + 2):
                drawn = column if side == "P" else mirror(column, columns)
                sites.append(Site(side, row, column, grid.get((row, drawn), 0)))
    sites = tuple(sites)
    check(sites, groups, rows, columns)
    return sites


def side_sites(sites, side):
    if side not in SIDES:
        raise PlacementError(f"side must be one of {SIDES}, got {side!r}")
    return [site for site in sites if site.side == side]


def centroid(sites, side, group):
    members = [site for site in side_sites(sites, side) if site.group == group]
    if not members:
        raise PlacementError(f"side {side} has no unit of group {group}")
    return (sum(site.row for site in members) / len(members),
            sum(site.column for site in members) / len(members))


def problems(sites, groups, rows=4, columns=5):
    """Every way a map breaks the ring, the group counts, the common centroid or the mirror, a line each."""
    check_shape(rows, columns)
    groups = check_groups(groups, rows, columns)
    middle = centre(rows, columns)
    found = []
    maps = {}
    for side in SIDES:
        grid = {}
        for site in side_sites(sites, side):
            where = (site.row, site.column)
            if where in grid:
                found.append(f"side {side} has site {where} twice")
            elif not (0 <= site.row <= rows + 1 and 0 <= site.column <= columns + 1):
                found.append(f"side {side} has site {where} outside its {rows + 2} x {columns + 2} array")
            elif site.group not in range(GROUPS + 1):
                found.append(f"side {side} site {where} has group {site.group!r}, not 0 to {GROUPS}")
            else:
                grid[where] = site.group
                ring = site.row in (0, rows + 1) or site.column in (0, columns + 1)
                if ring and site.group:
                    found.append(f"side {side} has a unit of group {site.group} at {where} on the dummy ring")
        missing = (rows + 2) * (columns + 2) - len(grid)
        if missing > 0:
            found.append(f"side {side} is missing {missing} of its {(rows + 2) * (columns + 2)} sites")

        for number, size in enumerate(groups, 1):
            count = sum(group == number for group in grid.values())
            if count != size:
                found.append(f"side {side} holds {count} units of group {number}, not {size}")
            if not count:
                continue
            row = sum(where[0] for where, group in grid.items() if group == number) / count
            column = sum(where[1] for where, group in grid.items() if group == number) / count
            off = math.hypot(row - middle[0], column - middle[1])
            if off > TOLERANCE + 1e-9:
                found.append(f"side {side} group {number} has its centroid at ({row:g}, {column:g}), "
                             f"{off:.3g} pitch off the centre {middle}")
        maps[side] = grid

    for (row, column), group in sorted(maps["P"].items()):
        if maps["N"].get((row, mirror(column, columns))) != group:
            found.append(f"side N is not the mirror image of side P at row {row}, column {column}")
    return found


def check(sites, groups, rows=4, columns=5):
    found = problems(sites, groups, rows, columns)
    if found:
        raise PlacementError("\n".join(found))


# OUTPUT

def tcl_list(sites):
    return " ".join(f"{{{site.side} {site.row} {site.column} {site.group}}}" for site in sites)


def picture(sites, side):
    grid = {(site.row, site.column): site.group for site in side_sites(sites, side)}
    rows = max(row for row, _ in grid) + 1
    columns = max(column for _, column in grid) + 1
    lines = []
    for row in reversed(range(rows)):
        lines.append(" ".join(str(grid[(row, column)] or ".") for column in range(columns)))
    return "\n".join(lines)


# COMMAND LINE

def group_list(text):
    words = [word.strip() for word in text.split(",")]
    return [int(word) if word.lstrip("-").isdigit() else word for word in words]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.placement",
                                     description="the common-centroid map of the DAC units, both sides")
    parser.add_argument("--groups", required=True, type=group_list, help="units a group, with commas (4,4,6,6)")
    output = parser.add_mutually_exclusive_group()
    output.add_argument("--tcl", action="store_true", help="a Tcl list of {side row column group}")
    output.add_argument("--picture", action="store_true", help="a grid of each side, top row first (the default)")
    args = parser.parse_args(argv)
    try:
        sites = placement(args.groups)
    except PlacementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.tcl:
        print(tcl_list(sites))
    else:
        print("\n\n".join(f"{side}\n{picture(sites, side)}" for side in SIDES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
