# ------------------------------------------------------------------------------
# hamming.py  Hamming distances of 16-bit responses
# ------------------------------------------------------------------------------

import itertools

WIDTH = 16


def _as_int(response):
    if isinstance(response, int):
        if response < 0 or response >= 1 << WIDTH:
            raise ValueError(f"response {response} does not fit in {WIDTH} bits")
        return response
    bits = [int(b) for b in response]
    if len(bits) != WIDTH or any(b not in (0, 1) for b in bits):
        raise ValueError(f"a response is {WIDTH} bits of 0 or 1, got {bits}")
    return sum(b << index for index, b in enumerate(bits))


def distance(a, b):
    return bin(_as_int(a) ^ _as_int(b)).count("1")


def fraction(a, b):
    return distance(a, b) / WIDTH


def mean_between(responses):
    """Mean fractional distance over every pair of instances."""
    values = [_as_int(r) for r in responses]
    if len(values) < 2:
        raise ValueError("at least two responses are needed")
    pairs = list(itertools.combinations(values, 2))
    return sum(fraction(a, b) for a, b in pairs) / len(pairs)
