from dataclasses import dataclass
from itertools import permutations
import math

LEAST_SEGMENTS = 2      # segments a device, at least (architecture, section 2.2)
EXHAUSTIVE_SINGLES = 8  # above this many odd groups the singles are placed greedily


class PlacementError(ValueError):
    pass


@dataclass
class Arrangement:
    grid: list          # rows from the bottom, each a list of group names; None is a dummy slot
    offset: tuple       # (dx, dy): largest centroid offset between two groups, in unit pitches
    exact: bool

    @property
    def rows(self):
        return len(self.grid)

    @property
    def cols(self):
        return len(self.grid[0])


def _check(units, rows):
    if not units:
        raise PlacementError("no device groups to place")
    for name, n in units.items():
        if not isinstance(n, int) or isinstance(n, bool) or n < 1:
            raise PlacementError(f"group {name!r}: {n!r} units; a count must be a whole number of 1 or more")
    if not isinstance(rows, int) or rows < 1:
        raise PlacementError(f"rows={rows!r}; at least one row")


def segments(units):
    _check(units, 1)
    k = math.ceil(LEAST_SEGMENTS / min(units.values()))
    return {name: n * k for name, n in units.items()}


def shape(units, rows):
    _check(units, rows)
    total = sum(segments(units).values())
    if rows > total:
        raise PlacementError(f"{rows} rows for {total} segments")
    return rows, math.ceil(total / rows)


def centroids(grid):
    sums = {}
    for r, row in enumerate(grid):
        for c, name in enumerate(row):
            if name is None:
                continue
            s = sums.setdefault(name, [0, 0, 0])
            s[0] += c
            s[1] += r
            s[2] += 1
    return {name: (s[0] / s[2], s[1] / s[2]) for name, s in sums.items()}


def spread(points):
    dx = dy = 0.0
    for i, (xi, yi) in enumerate(points):
        for xj, yj in points[i + 1:]:
            dx = max(dx, abs(xi - xj))
            dy = max(dy, abs(yi - yj))
    return dx, dy


def largest_offset(grid):
    return spread(list(centroids(grid).values()))


# CENTRAL SLOTS
# Slot i of the row-major order and slot N-1-i are images under a half turn about the array's
# centre, so every group placed in such pairs has its centroid exactly there. A group with an odd
# count leaves one single; singles go to the pairs of slots nearest the centre (and the centre slot
# itself when N is odd), where they move the centroids least.
def _central_slots(rows, cols, count):
    n = rows * cols
    cy, cx = (rows - 1) / 2, (cols - 1) / 2

    def reach(i):
        r, c = divmod(i, cols)
        return (max(abs(c - cx), abs(r - cy)), abs(c - cx) + abs(r - cy), i)

    slots = [n // 2] if n % 2 else []
    for i in sorted(range(n // 2), key=reach):
        if len(slots) >= count:
            break
        slots += [i, n - 1 - i]
    return slots[:count]


def _singles_offset(rows, cols, seg, assignment):
    cy, cx = (rows - 1) / 2, (cols - 1) / 2
    shift = {}
    for name, slot in assignment.items():
        r, c = divmod(slot, cols)
        shift[name] = ((c - cx) / seg[name], (r - cy) / seg[name])
    return spread([shift.get(nm, (0.0, 0.0)) for nm in seg if nm is not None])


def _place_singles(rows, cols, seg):
    singles = [name for name, n in seg.items() if n % 2]
    slots = _central_slots(rows, cols, len(singles))
    best = None
    if len(singles) <= EXHAUSTIVE_SINGLES:
        for order in permutations(slots):
            assignment = dict(zip(singles, order))
            dx, dy = _singles_offset(rows, cols, seg, assignment)
            score = (max(dx, dy), dx + dy)
            if best is None or score < best[0]:
                best = (score, assignment, (dx, dy))
    else:
        # the largest groups take the outer of the central slots, where a single moves them least
        ranked = sorted((nm for nm in singles if nm is not None), key=lambda nm: seg[nm])
        if None in singles:
            ranked.append(None)
        assignment = dict(zip(ranked, slots))
        dx, dy = _singles_offset(rows, cols, seg, assignment)
        best = (None, assignment, (dx, dy))
    return best[1], best[2]


def _counts(units, rows):
    rows, cols = shape(units, rows)
    seg = dict(segments(units))
    empty = rows * cols - sum(seg.values())
    if empty:
        seg[None] = empty
    return rows, cols, seg


def least_offset(units, rows=1):
    rows, cols, seg = _counts(units, rows)
    return _place_singles(rows, cols, seg)[1]


# PAIRS
# Dummy pairs first, so that unused slots sit at the array's corners. The groups' pairs are then
# dealt out in proportion, each slot going to the group furthest behind its share.
def arrange(units, rows=1):
    rows, cols, seg = _counts(units, rows)
    n = rows * cols
    assignment, _ = _place_singles(rows, cols, seg)
    taken = set(assignment.values())
    order = [i for i in range(n // 2) if i not in taken]
    flat = [None] * n
    for name, slot in assignment.items():
        flat[slot] = name
    pairs = {name: count // 2 for name, count in seg.items()}
    dummy_pairs = pairs.pop(None, 0)
    placed = dict.fromkeys(pairs, 0)
    for k, i in enumerate(order):
        if k < dummy_pairs:
            name = None
        else:
            name = min((nm for nm in pairs if placed[nm] < pairs[nm]),
                       key=lambda nm: ((placed[nm] + 0.5) / pairs[nm], list(pairs).index(nm)))
            placed[name] += 1
        flat[i] = flat[n - 1 - i] = name
    grid = [flat[r * cols:(r + 1) * cols] for r in range(rows)]
    offset = largest_offset(grid)
    return Arrangement(grid=grid, offset=offset, exact=offset == (0.0, 0.0))


def pattern(arrangement):
    return ["".join("." if s is None else s for s in row) for row in arrangement.grid]
