# ==============================================================================
# hamming.py  Hamming distance of 16-bit responses
# ==============================================================================

from itertools import combinations

BITS = 16


def _word(response):
    if isinstance(response, int):
        if not 0 <= response < 1 << BITS:
            raise ValueError(f"response {response} is not a {BITS}-bit word")
        return response
    bits = list(response)
    if len(bits) != BITS or any(b not in (0, 1) for b in bits):
        raise ValueError(f"a response is {BITS} bits of 0 or 1")
    return sum(b << j for j, b in enumerate(bits))


def distance(first, second):
    return bin(_word(first) ^ _word(second)).count("1")


def fraction(first, second):
    return distance(first, second) / BITS


def mean_between(responses):
    """Mean distance over every pair of instances, as a share of 16 bits."""
    words = [_word(r) for r in responses]
    if len(words) < 2:
        raise ValueError("need at least two instances")
    pairs = list(combinations(words, 2))
    return sum(fraction(a, b) for a, b in pairs) / len(pairs)
