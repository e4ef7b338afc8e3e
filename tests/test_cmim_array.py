import pytest

from cavlet.cmim_array import CAPACITORS, DUMMY, HALVES, UNIT_ROWS, columns, runs

OTHER_HALF = {"P": "N", "N": "P"}
OTHER_HALF_LETTER = {"a": "c", "b": "d", "c": "a", "d": "b", DUMMY: DUMMY}


def units(grid):
    return [(column, row, letter) for column, letters in enumerate(grid) for row, letter in enumerate(letters)]


def centroid(grid, letter):
    found = [(column, row) for column, row, name in units(grid) if name == letter]
    return sum(column for column, _ in found) / len(found), sum(row for _, row in found) / len(found)


@pytest.mark.parametrize("unit_rows, count", [(UNIT_ROWS, 16), ({"P": "baab", "N": "dccd"}, 8)])
def test_every_capacitor_has_its_units_and_its_centroid_at_the_centre(unit_rows, count):
    grid = columns(HALVES, unit_rows)
    middle = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    for letter in CAPACITORS:
        assert sum(name == letter for _, _, name in units(grid)) == count
        assert centroid(grid, letter) == middle


def test_mirror_image_exchanges_the_halves():
    grid = columns()
    mirrored = ["".join(OTHER_HALF_LETTER[letter] for letter in column) for column in reversed(grid)]
    assert mirrored == grid
    assert HALVES == "".join(OTHER_HALF[half] for half in reversed(HALVES))


def test_ring_of_dummies_around_the_active_units():
    grid = columns()
    width, height = len(grid), len(grid[0])
    for column, row, letter in units(grid):
        on_ring = column in (0, width - 1) or row in (0, height - 1)
        assert (letter == DUMMY) == on_ring
    assert sum(letter == DUMMY for _, _, letter in units(grid)) == 36


def test_each_column_holds_one_half():
    for column in columns()[1:-1]:
        halves = {"P" if letter in "ab" else "N" for letter in column if letter != DUMMY}
        assert len(halves) == 1


def test_swapped_units_move_a_centroid():
    grid = columns()
    first, second = list(grid[1]), list(grid[2])
    first[4], second[4] = second[4], first[4]
    swapped = [grid[0], "".join(first), "".join(second)] + grid[3:]
    middle = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    assert centroid(swapped, first[4]) != middle
    assert centroid(swapped, second[4]) != middle


@pytest.mark.parametrize("column, expected", [
    ("xbbaaaabbx", [(0, 2, "VSS"), (3, 6, "CSP_B"), (7, 9, "VSS")]),
    ("xddccccddx", [(0, 2, "VSS"), (3, 6, "CSN_B"), (7, 9, "VSS")]),
    ("xxxx", [(0, 3, "VSS")]),
    ("xacx", [(0, 0, "VSS"), (1, 1, "CSP_B"), (2, 2, "CSN_B"), (3, 3, "VSS")]),
])
def test_runs_share_a_plate_only_on_one_net(column, expected):
    assert runs(column) == expected


def test_unknown_letter_fails():
    with pytest.raises(KeyError):
        runs("xqx")
