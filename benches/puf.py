import math
import numbers
from itertools import combinations


FREQ_BITS = slice(0, 120)          # of a whole 240-bit response
DUTY_BITS = slice(120, 240)


class PufError(ValueError):
    pass


def checked_bits(bits, what="response"):
    bits = list(bits)
    if not bits:
        raise PufError(f"{what} is empty")
    for index, bit in enumerate(bits):
        if not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise PufError(f"{what} holds {bit!r} at bit {index}, not 0 or 1")
    return bits


def uniqueness(responses):
    """Mean pairwise Hamming distance between instances, in percent of the response length."""
    responses = [checked_bits(response, f"response {index}") for index, response in enumerate(responses)]
    if len(responses) < 2:
        raise PufError(f"uniqueness needs at least 2 responses, got {len(responses)}")
    length = len(responses[0])
    for index, response in enumerate(responses):
        if len(response) != length:
            raise PufError(f"response {index} has {len(response)} bits, response 0 has {length}")

    distances = [sum(a != b for a, b in zip(first, second)) for first, second in combinations(responses, 2)]
    return 100 * sum(distances) / (len(distances) * length)


def phi(first, second):
    """Phi coefficient of two bit vectors, from their 2x2 table of counts."""
    first = checked_bits(first, "first vector")
    second = checked_bits(second, "second vector")
    if len(first) != len(second):
        raise PufError(f"vectors of {len(first)} and {len(second)} bits")

    both = sum(a and b for a, b in zip(first, second))
    first_only = sum(a and not b for a, b in zip(first, second))
    second_only = sum(b and not a for a, b in zip(first, second))
    neither = len(first) - both - first_only - second_only

    # A constant vector leaves a margin of the table at zero, where phi is 0/0.
    margins = [both + first_only, second_only + neither, both + second_only, first_only + neither]
    if 0 in margins:
        raise PufError("phi is undefined when either vector is constant")
    return (both * neither - first_only * second_only) / math.sqrt(math.prod(margins))


def phi_magnitude(first, second):
    return abs(phi(first, second))


def flip_percent(first, second, bits=slice(None)):
    """Bits that differ between each instance's two responses, in percent of all the bits compared.

    first and second hold one response an instance, in the same order; bits picks the part of
    each response that is compared.
    """
    if len(first) != len(second) or not first:
        raise PufError(f"{len(first)} and {len(second)} responses, the same number of one or more expected")
    differ = compared = 0
    for index, (one, other) in enumerate(zip(first, second)):
        one = checked_bits(one, f"first response {index}")
        other = checked_bits(other, f"second response {index}")
        if len(one) != len(other):
            raise PufError(f"instance {index} has responses of {len(one)} and {len(other)} bits")
        one, other = one[bits], other[bits]
        if not one:
            raise PufError(f"instance {index} has no bits in the part compared")
        differ += sum(a != b for a, b in zip(one, other))
        compared += len(one)
    return 100 * differ / compared
