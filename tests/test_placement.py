from itertools import permutations

import pytest

from sutmirrorlib.primitives import placement
from sutmirrorlib.primitives.placement import PlacementError, arrange, least_offset, segments


def counts_in(arr):
    out = {}
    for row in arr.grid:
        for name in row:
            out[name] = out.get(name, 0) + 1
    return out


def best_by_search(units, rows):
    rows, cols = placement.shape(units, rows)
    seg = segments(units)
    slots = [nm for nm, n in seg.items() for _ in range(n)]
    slots += [None] * (rows * cols - len(slots))
    best = None
    for order in set(permutations(slots)):
        grid = [list(order[r * cols:(r + 1) * cols]) for r in range(rows)]
        dx, dy = placement.largest_offset(grid)
        if best is None or max(dx, dy) < best:
            best = max(dx, dy)
    return best


# SEGMENTS
@pytest.mark.parametrize("units, want", [
    ({"A": 1, "B": 1}, {"A": 2, "B": 2}),
    ({"A": 2, "B": 2}, {"A": 2, "B": 2}),
    ({"A": 1, "B": 1, "C": 1}, {"A": 2, "B": 2, "C": 2}),
    ({"A": 12, "B": 17}, {"A": 12, "B": 17}),
    ({"A": 1, "B": 3}, {"A": 2, "B": 6}),
])
def test_segments_at_least_two(units, want):
    assert segments(units) == want


# ARRANGEMENTS OF THE LIBRARY'S RATIOS
@pytest.mark.parametrize("units, rows", [
    ({"A": 1, "B": 1}, 1),
    ({"A": 2, "B": 2}, 1),
    ({"A": 1, "B": 1, "C": 1}, 1),
    ({"A": 12, "B": 17}, 1),
    ({"B": 17, "A": 12, "C": 12, "D": 12, "E": 12}, 1),
    ({"A": 1, "B": 1}, 2),
    ({"B": 17, "A": 12, "C": 12, "D": 12, "E": 12}, 5),
])
def test_exact_where_counts_allow(units, rows):
    arr = arrange(units, rows)
    assert arr.exact and arr.offset == (0.0, 0.0)
    assert least_offset(units, rows) == (0.0, 0.0)
    want = segments(units)
    got = counts_in(arr)
    assert {k: v for k, v in got.items() if k is not None} == want
    assert arr.rows == rows


def test_unit_mirror_and_quad():
    assert placement.pattern(arrange({"A": 1, "B": 1})) == ["ABBA"]
    assert placement.pattern(arrange({"A": 1, "B": 1}, 2)) == ["AB", "BA"]
    assert placement.pattern(arrange({"A": 1, "B": 1, "C": 1})) == ["ABCCBA"]


def test_hand_centroids_abba_aabb():
    # ABBA: A at 0 and 3, B at 1 and 2, both centred on 1.5. AABB: A at 0.5, B at 2.5.
    assert placement.largest_offset([list("ABBA")]) == (0.0, 0.0)
    assert placement.largest_offset([list("AABB")]) == (2.0, 0.0)
    assert placement.largest_offset([list("AB"), list("AB")]) == (1.0, 0.0)
    assert placement.largest_offset([list("AA"), list("BB")]) == (0.0, 1.0)


# ODD COUNTS
# 3:3 in one row: A's sum of positions is an integer S, so the offset is |S/3 - (15 - S)/3|, least
# at S = 7 or 8, which is 1/3 pitch. 5:3: |8 S - 140|/15, least 4/15 at S = 17 or 18.
@pytest.mark.parametrize("units, rows, hand", [
    ({"A": 3, "B": 3}, 1, (1 / 3, 0.0)),
    ({"A": 5, "B": 3}, 1, (4 / 15, 0.0)),
    ({"A": 3, "B": 3}, 2, (0.0, 1 / 3)),
])
def test_odd_counts_hand(units, rows, hand):
    arr = arrange(units, rows)
    assert not arr.exact
    assert arr.offset == pytest.approx(hand, abs=1e-12)
    assert least_offset(units, rows) == pytest.approx(hand, abs=1e-12)


@pytest.mark.parametrize("units, rows", [
    ({"A": 3, "B": 3}, 1),
    ({"A": 5, "B": 3}, 1),
    ({"A": 3, "B": 3}, 2),
    ({"A": 1, "B": 2}, 2),
    ({"A": 3, "B": 1, "C": 1}, 1),
    ({"A": 3, "B": 3, "C": 2}, 1),
    ({"A": 3, "B": 2}, 2),
])
def test_least_matches_search(units, rows):
    arr = arrange(units, rows)
    assert max(arr.offset) == pytest.approx(best_by_search(units, rows), abs=1e-12)
    assert arr.offset == pytest.approx(least_offset(units, rows), abs=1e-12)


def test_group_order_does_not_change_the_offset():
    one = arrange({"A": 5, "B": 3})
    other = arrange({"B": 3, "A": 5})
    assert one.offset == pytest.approx(other.offset)


def test_dummies_fill_a_short_grid():
    arr = arrange({"A": 12, "B": 17}, 3)
    assert arr.cols == 10 and counts_in(arr)[None] == 1
    assert max(arr.offset) < 0.05


# BAD INPUT
@pytest.mark.parametrize("units, rows", [
    ({}, 1),
    ({"A": 0, "B": 1}, 1),
    ({"A": 1.5, "B": 1}, 1),
    ({"A": True, "B": 1}, 1),
    ({"A": 1, "B": 1}, 0),
    ({"A": 1, "B": 1}, 5),
])
def test_bad_counts_fail(units, rows):
    with pytest.raises(PlacementError):
        arrange(units, rows)
    with pytest.raises(PlacementError):
        least_offset(units, rows)
