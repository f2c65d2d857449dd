# ==============================================================================
# challenges.py  unbiased PUF challenges and their serial order
# ==============================================================================
"""A challenge gives each of the 16 rows a value c = 2 * off + fill.

c = 0 or 1: wordline on at evaluation, row filled with c.
c = 2 or 3: wordline off, row filled with c - 2.
Serially, row 0 comes first and the high bit of c (off) is shifted before the fill value.
"""

import argparse
from itertools import combinations
from math import comb

import numpy as np

ROWS = 16


def count(y):
    return comb(ROWS, y) * comb(y, y // 2)


def is_unbiased(challenge):
    active = [c for c in challenge if c < 2]
    return len(active) > 0 and 2 * sum(active) == len(active)


def enumerate_unbiased(y):
    """Every unbiased challenge with y active rows, inactive rows filled with 0."""
    if y <= 0 or y % 2 or y > ROWS:
        raise ValueError(f"y must be even and between 2 and {ROWS}, got {y}")
    result = []
    for active in combinations(range(ROWS), y):
        for ones in combinations(active, y // 2):
            challenge = [2] * ROWS
            for row in active:
                challenge[row] = 1 if row in ones else 0
            result.append(tuple(challenge))
    return result


def draw(y, number, seed):
    """number seeded unbiased challenges, inactive fill values drawn too."""
    if y <= 0 or y % 2 or y > ROWS:
        raise ValueError(f"y must be even and between 2 and {ROWS}, got {y}")
    rng = np.random.default_rng(seed)
    result = []
    for _ in range(number):
        rows = rng.permutation(ROWS)[:y]
        challenge = list(2 + rng.integers(0, 2, ROWS))
        for k, row in enumerate(sorted(rows, key=lambda r: rng.random())):
            challenge[row] = 1 if k < y // 2 else 0
        result.append(tuple(int(c) for c in challenge))
    return result


def to_bits(challenge):
    bits = []
    for c in challenge:
        if c not in (0, 1, 2, 3):
            raise ValueError(f"challenge value {c} is not 0 to 3")
        bits += [c >> 1, c & 1]
    return bits


def from_bits(bits):
    if len(bits) != 2 * ROWS or any(b not in (0, 1) for b in bits):
        raise ValueError("a challenge is 32 bits of 0 or 1")
    return tuple(2 * bits[2 * r] + bits[2 * r + 1] for r in range(ROWS))


def main(argv=None):
    parser = argparse.ArgumentParser(description="print seeded unbiased challenges")
    parser.add_argument("--y", type=int, default=4)
    parser.add_argument("--count", type=int, default=1)
    parser.add_argument("--seed", type=int, required=True)
    args = parser.parse_args(argv)
    for challenge in draw(args.y, args.count, args.seed):
        print("".join(str(c) for c in challenge))


if __name__ == "__main__":
    main()
