# ------------------------------------------------------------------------------
# challenges.py  unbiased PUF challenges and their serial form
# ------------------------------------------------------------------------------
"""Challenges of the bitline PUF.

Every row gets a value c = 2 * off + fill. Values 0 and 1 leave the wordline
on at evaluation with the row filled with 0s or 1s, and 2 and 3 keep it off.
A challenge is unbiased when its active rows hold as many 0s as 1s.
"""

import argparse
import itertools
import math
import sys

import numpy as np

ROWS = 16
BITS = 2 * ROWS

ON_ZERO  = 0
ON_ONE   = 1
OFF_ZERO = 2
OFF_ONE  = 3


# ---- Checks ------------------------------------------------------------------

def _check_y(y):
    if not isinstance(y, (int, np.integer)) or y < 2 or y > ROWS or y % 2:
        raise ValueError(f"active row count must be even and within 2..{ROWS}, got {y!r}")


def _check_challenge(challenge):
    values = [int(c) for c in challenge]
    if len(values) != ROWS:
        raise ValueError(f"a challenge has {ROWS} rows, got {len(values)}")
    if any(c < 0 or c > 3 for c in values):
        raise ValueError(f"row values must be within 0..3, got {values}")
    return values


def active_rows(challenge):
    return [row for row, c in enumerate(_check_challenge(challenge)) if c < 2]


def is_unbiased(challenge, y=None):
    active = [c for c in _check_challenge(challenge) if c < 2]
    if y is not None and len(active) != y:
        return False
    return len(active) > 0 and active.count(ON_ZERO) == active.count(ON_ONE)


# ---- Enumeration -------------------------------------------------------------

def count(y):
    _check_y(y)
    return math.comb(ROWS, y) * math.comb(y, y // 2)


def enumerate_unbiased(y):
    """Every unbiased challenge with y active rows, as a list of tuples.

    Active row sets come in lexicographic order and, within a set, so do the
    rows filled with 1s. Inactive rows are filled with 0s.
    """
    _check_y(y)
    result = []
    for active in itertools.combinations(range(ROWS), y):
        for ones in itertools.combinations(active, y // 2):
            challenge = [OFF_ZERO] * ROWS
            for row in active:
                challenge[row] = ON_ONE if row in ones else ON_ZERO
            result.append(tuple(challenge))
    return result


# ---- Seeded draw -------------------------------------------------------------

def draw(y, count, seed):
    """Draw unbiased challenges as a list of tuples, inactive fills random."""
    _check_y(y)
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    rng = np.random.default_rng(seed)
    result = []

    # Keep this order of generator calls, because the benches cite challenges
    # drawn with it.
    for _ in range(count):
        active = rng.permutation(ROWS)[:y]
        challenge = [int(c) for c in OFF_ZERO + rng.integers(0, 2, ROWS)]
        keys = {int(row): rng.random() for row in active}
        for rank, row in enumerate(sorted(keys, key=keys.get)):
            challenge[row] = ON_ONE if rank < y // 2 else ON_ZERO
        result.append(tuple(challenge))
    return result


# ---- Serial order ------------------------------------------------------------

def to_bits(challenge):
    """Bits in shift order: row 0 first, the off bit ahead of the fill bit."""
    bits = []
    for c in _check_challenge(challenge):
        bits.append(c >> 1)
        bits.append(c & 1)
    return bits


def from_bits(bits):
    values = [int(b) for b in bits]
    if len(values) != BITS:
        raise ValueError(f"a challenge has {BITS} bits, got {len(values)}")
    if any(b not in (0, 1) for b in values):
        raise ValueError(f"bits must be 0 or 1, got {values}")
    return tuple(2 * values[2 * row] + values[2 * row + 1] for row in range(ROWS))


def format_challenge(challenge):
    return "".join(str(c) for c in _check_challenge(challenge))


def parse_challenge(text):
    text = text.strip()
    if len(text) != ROWS or any(ch not in "0123" for ch in text):
        raise ValueError(f"expected {ROWS} digits 0..3, got {text!r}")
    return tuple(int(ch) for ch in text)


# ---- Command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bitline.challenges",
        description="Print unbiased challenges, one per line, row 0 first.")
    parser.add_argument("--y", type=int, required=True, help="active rows (even)")
    parser.add_argument("--count", type=int, default=1, help="challenges to draw")
    parser.add_argument("--seed", type=int, required=True, help="seed of the draw")
    args = parser.parse_args(argv)

    try:
        for challenge in draw(args.y, args.count, args.seed):
            print(format_challenge(challenge))
    except ValueError as error:
        print(f"challenges: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
