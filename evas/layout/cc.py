"""Common-centroid placement patterns and centroid checks (pure Python).

A pattern is a list of rows, each a string of unit letters: 'A', 'B', ... for
the devices of a matched group and 'D' for a dummy. Examples:

    >>> cc_pattern({'A': 1, 'B': 2})
    ['DBABD']
    >>> cc_pattern({'A': 2, 'B': 2})
    ['DABBAD']
    >>> cc_pattern({'A': 4, 'B': 4}, rows=2)
    ['DABBAD', 'DBAABD']
"""
from __future__ import annotations

DUMMY = "D"


def _interleave(counts: dict[str, int]) -> str:
    """Spread the units of each device as evenly as possible along one row."""
    total = sum(counts.values())
    if total == 0:
        return ""
    # Bresenham-like: at each slot take the device furthest behind its quota.
    placed = {k: 0 for k in counts}
    out = []
    for i in range(1, total + 1):
        k = max(counts, key=lambda d: (counts[d] * i / total - placed[d], counts[d], -ord(d[0])))
        placed[k] += 1
        out.append(k)
    return "".join(out)


def row_pattern(counts: dict[str, int]) -> str:
    """A mirror-symmetric row (so every device's centroid is the row centre).

    At most one device may have an odd count: its odd unit sits in the middle."""
    odd = [k for k, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise ValueError(f"1-D common centroid needs at most one odd count, got {counts}")
    half = _interleave({k: n // 2 for k, n in counts.items() if n // 2})
    return half + "".join(odd) + half[::-1]


def cc_pattern(counts: dict[str, int], rows: int = 1, dummies: int = 1) -> list[str]:
    """Common-centroid pattern for a matched group, with `dummies` dummy units at
    both ends of every row.

    rows=1: a symmetric row (BAB, ABBA, ABBAABBA ...).
    rows=2: the classic ABBA / BAAB cross: row 0 is the symmetric row of half the
    counts, row 1 the same row with the two largest devices swapped (for two
    devices) so both rows are symmetric and each device is spread over both rows.
    """
    if any(len(k) != 1 or k == DUMMY for k in counts):
        raise ValueError("device keys must be single letters other than 'D'")
    if rows == 1:
        body = [row_pattern(counts)]
    elif rows == 2:
        if any(n % 2 for n in counts.values()):
            raise ValueError("rows=2 needs even unit counts")
        r0 = row_pattern({k: n // 2 for k, n in counts.items()})
        keys = sorted(counts, key=lambda k: -counts[k])
        if len(keys) >= 2 and counts[keys[0]] == counts[keys[1]]:
            a, b = keys[0], keys[1]
            r1 = r0.translate(str.maketrans(a + b, b + a))
        else:
            r1 = r0[::-1]
        body = [r0, r1]
    else:
        raise ValueError("rows must be 1 or 2")
    pad = DUMMY * dummies
    return [pad + r + pad for r in body]


def unit_positions(pattern: list[str], pitch_x: float, pitch_y: float,
                   x0: float = 0.0, y0: float = 0.0) -> list[tuple[str, float, float]]:
    """(letter, x, y) of each unit's origin; row 0 at the bottom."""
    return [(ch, x0 + i * pitch_x, y0 + r * pitch_y)
            for r, row in enumerate(pattern) for i, ch in enumerate(row)]


def centroids(units: list[tuple[str, float, float, float]]) -> dict[str, tuple[float, float]]:
    """Weighted centroid per device from (device, x, y, weight) tuples."""
    acc: dict[str, list[float]] = {}
    for k, x, y, w in units:
        a = acc.setdefault(k, [0.0, 0.0, 0.0])
        a[0] += w * x
        a[1] += w * y
        a[2] += w
    return {k: (a[0] / a[2], a[1] / a[2]) for k, a in acc.items() if a[2] > 0}


def centroid_spread(cents: dict[str, tuple[float, float]]) -> float:
    """Largest distance between any two device centroids (0 for a perfect group)."""
    pts = list(cents.values())
    best = 0.0
    for i, (x1, y1) in enumerate(pts):
        for x2, y2 in pts[i + 1:]:
            best = max(best, ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5)
    return best
