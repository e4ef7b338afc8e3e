from collections import Counter

import pytest

from cavlet import rppd_array
from cavlet.rppd_array import RESISTORS, ROWS, TRACK_SPACE, assign_tracks, balanced_tracks, channel_of, fits, straps


@pytest.mark.parametrize("letter", sorted(RESISTORS))
def test_chain_uses_every_end_of_its_units_once(letter):
    found, first, last = straps(letter)
    ends = Counter([first, last] + [end for pair in found for end in pair])
    units = [(row, position) for row, pattern in enumerate(ROWS) for position, name in enumerate(pattern) if name == letter]
    assert len(found) == 7
    assert set(ends.values()) == {1}
    assert sorted(ends) == sorted((row, position, end) for row, position in units for end in ("top", "bottom"))


@pytest.mark.parametrize("letter", sorted(RESISTORS))
def test_terminals_above_and_straps_inside_one_channel(letter):
    found, first, last = straps(letter)
    assert channel_of(first[0], first[2]) == channel_of(last[0], last[2]) == "upper"
    for one, two in found:
        assert channel_of(one[0], one[2]) == channel_of(two[0], two[2])


@pytest.mark.parametrize("letter", sorted(RESISTORS))
def test_centroid_at_array_centre(letter):
    positions = [position for pattern in ROWS for position, name in enumerate(pattern) if name == letter]
    assert sum(positions) / len(positions) == (len(ROWS[0]) - 1) / 2


def test_chain_with_foreign_unit_fails(monkeypatch):
    upper, lower = rppd_array.CHAINS["A"]
    monkeypatch.setitem(rppd_array.CHAINS, "A", ((1,) + upper[1:], lower))
    with pytest.raises(ValueError):
        straps("A")


def test_track_space_at_the_limit():
    assert fits([(0.0, 1.0), (1.0 + TRACK_SPACE, 2.0)], (0, 0))
    assert not fits([(0.0, 1.0), (1.0 + TRACK_SPACE - 0.001, 2.0)], (0, 0))
    assert not fits([(1.0 + TRACK_SPACE - 0.001, 2.0), (0.0, 1.0)], (0, 0))


def test_left_edge_assignment_in_both_orders():
    for spans in ([(0.0, 2.0), (1.0, 3.0), (2.5, 4.0)], [(2.5, 4.0), (1.0, 3.0), (0.0, 2.0)]):
        tracks, count = assign_tracks(spans)
        assert count == 2
        assert fits(spans, tracks)


def test_balanced_tracks_give_equal_depths():
    upper = [("A", 0.0, 2.0), ("B", 1.0, 3.0), ("C", 5.0, 6.0), ("D", 5.5, 7.0)]
    lower = [("A", 10.0, 11.0), ("B", 10.5, 12.0), ("C", 20.0, 21.0), ("D", 20.5, 22.0)]
    (upper_tracks, _), (lower_tracks, _) = balanced_tracks(upper, lower)
    depth = Counter()
    for entry, track in zip(upper + lower, upper_tracks + lower_tracks):
        depth[entry[0]] += track
    assert len({depth[letter] for letter in RESISTORS}) == 1


def test_unbalanced_channels_fail():
    upper = [("A", 0.0, 2.0), ("A", 1.0, 3.0)]
    with pytest.raises(RuntimeError):
        balanced_tracks(upper, [])
