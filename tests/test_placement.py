import dataclasses
import itertools
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from sizing import placement
from sizing.placement import PlacementError, Site

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"
COMMITTED = tomllib.loads(SIZES.read_text())["cdac"]["groups"]
GROUP_LISTS = [[4, 4, 6, 6], [4, 4, 4, 8]]
ROWS, COLUMNS = 6, 7  # dummy ring included
CENTRE = (2.5, 3.0)


def grid_of(sites, side):
    return {(site.row, site.column): site.group for site in sites if site.side == side}


def on_ring(row, column):
    return row in (0, ROWS - 1) or column in (0, COLUMNS - 1)


def swap(sites, first, second):
    """The map with the groups of two P sites and of their N mirrors exchanged."""
    grid = {side: grid_of(sites, side) for side in placement.SIDES}
    where = {("P", first): second, ("P", second): first,
             ("N", (first[0], COLUMNS - 1 - first[1])): (second[0], COLUMNS - 1 - second[1]),
             ("N", (second[0], COLUMNS - 1 - second[1])): (first[0], COLUMNS - 1 - first[1])}
    return tuple(dataclasses.replace(site, group=grid[site.side][where.get((site.side, (site.row, site.column)),
                                                                          (site.row, site.column))])
                 for site in sites)


# COMMON CENTROID

def test_committed_groups_are_placed():
    sites = placement.placement(COMMITTED)
    for side in placement.SIDES:
        assert sorted(group for group in grid_of(sites, side).values() if group) == sorted(
            number for number, size in enumerate(COMMITTED, 1) for _ in range(size))


@pytest.mark.parametrize("groups", GROUP_LISTS)
@pytest.mark.parametrize("side", ["P", "N"])
def test_every_group_centroid_is_at_the_centre(groups, side):
    sites = placement.placement(groups)
    assert placement.centre() == CENTRE
    for number in range(1, 5):
        row, column = placement.centroid(sites, side, number)
        assert abs(row - CENTRE[0]) <= 0.1 and abs(column - CENTRE[1]) <= 0.1, (number, row, column)


@pytest.mark.parametrize("groups", GROUP_LISTS)
def test_every_unit_has_its_point_image_in_the_same_group(groups):
    for side in placement.SIDES:
        grid = grid_of(placement.placement(groups), side)
        for (row, column), group in grid.items():
            assert grid[(ROWS - 1 - row, COLUMNS - 1 - column)] == group


def test_every_even_group_list_is_placed():
    placed = 0
    for parts in itertools.product(range(1, 8), repeat=4):
        if sum(parts) == 10:
            groups = [2 * part for part in parts]
            assert placement.problems(placement.placement(groups), groups) == [], groups
            placed += 1
    assert placed == 84


# SITES, RING AND MIRROR

@pytest.mark.parametrize("groups", GROUP_LISTS)
def test_every_site_once_with_the_group_counts_and_a_dummy_ring(groups):
    sites = placement.placement(groups)
    assert len(sites) == 2 * ROWS * COLUMNS
    for side in placement.SIDES:
        places = [(site.row, site.column) for site in sites if site.side == side]
        assert sorted(places) == sorted(itertools.product(range(ROWS), range(COLUMNS)))
        grid = grid_of(sites, side)
        assert all(group == 0 for where, group in grid.items() if on_ring(*where))
        assert all(group in (1, 2, 3, 4) for where, group in grid.items() if not on_ring(*where))
        for number, size in enumerate(groups, 1):
            assert list(grid.values()).count(number) == size


@pytest.mark.parametrize("groups", GROUP_LISTS)
def test_n_array_is_the_mirror_of_p(groups):
    sites = placement.placement(groups)
    p_grid, n_grid = grid_of(sites, "P"), grid_of(sites, "N")
    assert p_grid != n_grid
    for (row, column), group in p_grid.items():
        assert n_grid[(row, COLUMNS - 1 - column)] == group


@pytest.mark.parametrize("groups", GROUP_LISTS)
def test_groups_interleave(groups):
    # the two units of the centre column's middle pair touch, and no others of a group
    grid = grid_of(placement.placement(groups), "P")
    touching = [(where, (where[0] + dr, where[1] + dc)) for where, group in grid.items() if group
                for dr, dc in ((1, 0), (0, 1)) if grid.get((where[0] + dr, where[1] + dc)) == group]
    assert touching == [((2, 3), (3, 3))]


def test_map_is_the_same_every_time():
    assert placement.placement([4, 4, 4, 8]) == placement.placement([4, 4, 4, 8])


# REFUSALS

@pytest.mark.parametrize("groups, message", [
    ([4, 4, 6, 4], "the groups sum to 18 units, but the array holds 4 x 5 = 20"),
    ([4, 4, 6, 8], "sum to 22 units"),
    ([4, -4, 10, 10], "group 2 must hold at least one unit, got -4"),
    ([4, 4, 0, 12], "group 3 must hold at least one unit, got 0"),
    ([4, 4, 5, 7], r"group 3 has an odd number of units \(5\), but a common centroid needs whole point-symmetric"),
    ([4, 4, 12], r"a side has exactly 4 groups, got 3"),
    ([4, 4, 4, 4, 4], r"a side has exactly 4 groups, got 5"),
    ([4, 4, 6.0, 6], r"group 3 must be a whole number of units, got 6.0"),
    ([4, 4, "6", 6], r"group 3 must be a whole number of units, got '6'"),
    ([4, 4, True, 6], r"group 3 must be a whole number of units, got True"),
])
def test_bad_group_list_is_refused(groups, message):
    with pytest.raises(PlacementError, match=message):
        placement.placement(groups)


@pytest.mark.parametrize("rows, columns, message", [
    (0, 5, "rows must be a whole number of at least 2, got 0"),
    (3, 5, "rows must be even, got 3"),
    (4, 1, "columns must be a whole number of at least 2, got 1"),
    (4.0, 5, "rows must be a whole number of at least 2, got 4.0"),
])
def test_bad_array_is_refused(rows, columns, message):
    with pytest.raises(PlacementError, match=message):
        placement.placement([2, 2, 2, 2], rows, columns)


@pytest.mark.parametrize("rows, columns", [(2, 4), (4, 2)])
def test_smallest_arrays_are_placed(rows, columns):
    sites = placement.placement([2, 2, 2, 2], rows, columns)
    assert placement.problems(sites, [2, 2, 2, 2], rows, columns) == []
    assert len(sites) == 2 * (rows + 2) * (columns + 2)


def test_unknown_side_is_refused():
    with pytest.raises(PlacementError, match="side must be one of"):
        placement.centroid(placement.placement(COMMITTED), "Q", 1)


# CHECKER ON BROKEN MAPS

def test_unit_moved_one_pitch_is_off_centre():
    # A group of 8 moved by one unit of one pitch is 1/8 pitch off, just past the tolerance.
    sites = placement.placement([4, 4, 4, 8])
    grid = grid_of(sites, "P")
    first = next(where for where, group in sorted(grid.items()) if group == 4 and not on_ring(*where)
                 and grid[(where[0], where[1] + 1)] not in (0, 4))
    second = (first[0], first[1] + 1)
    moved = swap(sites, first, second)

    found = placement.problems(moved, [4, 4, 4, 8])
    assert any(re.search(r"side P group 4 has its centroid at .*, 0\.125 pitch off", line) for line in found), found
    assert any("side N group 4" in line for line in found), found
    assert not any("mirror" in line for line in found), found
    with pytest.raises(PlacementError, match="pitch off the centre"):
        placement.check(moved, [4, 4, 4, 8])


def test_unit_on_the_ring_is_reported():
    sites = placement.placement(COMMITTED)
    moved = swap(sites, (1, 1), (0, 1))
    found = placement.problems(moved, COMMITTED)
    assert any(re.search(r"side P has a unit of group \d at \(0, 1\) on the dummy ring", line) for line in found), found


def test_n_array_as_a_copy_of_p_is_reported():
    sites = placement.placement(COMMITTED)
    copied = tuple(site for site in sites if site.side == "P")
    copied += tuple(dataclasses.replace(site, side="N") for site in copied)
    found = placement.problems(copied, COMMITTED)
    assert found and all("side N is not the mirror image of side P" in line for line in found), found


def test_missing_and_doubled_sites_are_reported():
    sites = placement.placement(COMMITTED)
    short = sites[1:]
    assert "side P is missing 1 of its 42 sites" in placement.problems(short, COMMITTED)
    doubled = sites + (Site("N", 0, 0, 0),)
    assert "side N has site (0, 0) twice" in placement.problems(doubled, COMMITTED)


# TCL LIST

def parse(text):
    entries = re.findall(r"\{([^{}]*)\}", text)
    assert re.fullmatch(r"(\{[^{}]*\} )*\{[^{}]*\}", text), text
    return tuple(Site(side, int(row), int(column), int(group))
                 for side, row, column, group in (entry.split() for entry in entries))


def test_tcl_list_reads_back_in_python():
    sites = placement.placement(COMMITTED)
    text = placement.tcl_list(sites)
    assert text.startswith("{P 0 0 0} {P 0 1 0} ")
    assert parse(text) == sites


def test_tcl_list_reads_back_in_tclsh(tmp_path):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not on PATH")
    sites = placement.placement([4, 4, 4, 8])
    script = tmp_path / "read.tcl"
    script.write_text(f"set map {{{placement.tcl_list(sites)}}}\n"
                      "foreach site $map {\n"
                      "    lassign $site side row column group\n"
                      "    puts \"$side $row $column $group\"\n"
                      "}\n")
    done = subprocess.run([tclsh, str(script)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    read = tuple(Site(side, int(row), int(column), int(group))
                 for side, row, column, group in (line.split() for line in done.stdout.splitlines()))
    assert read == sites


# PICTURE AND COMMAND LINE

def test_picture_is_the_grid_top_row_first():
    sites = placement.placement(COMMITTED)
    lines = placement.picture(sites, "P").splitlines()
    assert len(lines) == ROWS
    assert lines[0] == lines[-1] == " ".join("." * COLUMNS)
    grid = grid_of(sites, "P")
    for row, line in zip(reversed(range(ROWS)), lines):
        assert line.split() == [str(grid[(row, column)] or ".") for column in range(COLUMNS)]


def test_command_line(capsys):
    assert placement.main(["--groups", "4,4,4,8", "--tcl"]) == 0
    assert parse(capsys.readouterr().out.strip()) == placement.placement([4, 4, 4, 8])
    assert placement.main(["--groups", "4,4,6,6", "--picture"]) == 0
    sites = placement.placement([4, 4, 6, 6])
    assert capsys.readouterr().out == f"P\n{placement.picture(sites, 'P')}\n\nN\n{placement.picture(sites, 'N')}\n"
    assert placement.main(["--groups", "4,4,5,7"]) == 1
    assert "group 3 has an odd number of units (5)" in capsys.readouterr().err
    assert placement.main(["--groups", "4,4,6.5,6"]) == 1
    assert "group 3 must be a whole number of units, got '6.5'" in capsys.readouterr().err
