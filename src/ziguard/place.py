"""Common-centroid order of clamp (C) and diode (D) fingers in one row.

The row is a palindrome wherever the counts allow it, so the centroid of
each kind sits on the row's centre. When both counts are odd no palindrome
exists; the two odd fingers then share the middle and each kind's centroid
is off the centre by at most half a pitch."""
from __future__ import annotations


def _spread(n_a: int, n_b: int, a: str, b: str) -> list[str]:
    """n_a of `a` and n_b of `b`, each kind spread evenly (Bresenham)."""
    out: list[str] = []
    total = n_a + n_b
    acc = 0
    for _ in range(total):
        acc += n_a
        if acc * 2 >= total and out.count(a) < n_a or out.count(b) >= n_b:
            out.append(a)
            acc -= total
        else:
            out.append(b)
    return out


def centroid_order(n_clamp: int, n_diode: int) -> list[str]:
    if n_clamp < 0 or n_diode < 0 or n_clamp + n_diode == 0:
        raise ValueError("need at least one finger and no negative count")
    half = _spread(n_clamp // 2, n_diode // 2, "C", "D")
    mid = (["C"] if n_clamp % 2 else []) + (["D"] if n_diode % 2 else [])
    if len(mid) == 2:
        # both odd: keep the diode nearer the pad side of the middle
        mid = ["D", "C"] if len(half) % 2 else ["C", "D"]
    return half + mid + half[::-1]


def centroid(order: list[str], kind: str) -> float:
    """Mean position (in pitches from the first slot) of fingers of `kind`."""
    pos = [i for i, k in enumerate(order) if k == kind]
    if not pos:
        raise ValueError(f"no finger of kind {kind!r}")
    return sum(pos) / len(pos)
