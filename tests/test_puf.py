import pytest

from puf import PufError, phi, phi_magnitude, uniqueness


# UNIQUENESS
def test_uniqueness_of_three_responses_worked_by_hand():
    # Distances 2, 4 and 2 over 4 bits: 8 / (3 pairs * 4 bits). Normalising by the number of
    # responses would give 88.9%, counting each pair twice 133.3%.
    responses = [[0, 0, 0, 0], [1, 1, 0, 0], [1, 1, 1, 1]]
    assert uniqueness(responses) == pytest.approx(200 / 3)


def test_identical_and_complementary_responses():
    assert uniqueness([[0, 1, 1, 0, 1]] * 4) == 0
    assert uniqueness([[0, 1, 1, 0, 1], [1, 0, 0, 1, 0]]) == 100


def test_uniqueness_does_not_depend_on_the_order_of_responses():
    responses = [[0, 0, 1], [1, 0, 1], [1, 1, 1], [0, 1, 0]]
    assert uniqueness(responses) == pytest.approx(uniqueness(list(reversed(responses))))
    # Distances 1, 2, 2, 1, 3, 2 over 3 bits
    assert uniqueness(responses) == pytest.approx(100 * 11 / 18)


@pytest.mark.parametrize("responses", [
    [[0, 1, 1]],
    [],
    [[0, 1, 1], [0, 1]],
    [[0, 1, 1], [0, 2, 1]],
    [[0, 1, 1], [0, 0.5, 1]],
    [[0, 1, 1], [0, "1", 1]],
    [[0, 1, 1], [0, None, 1]],
    [[], []],
])
def test_garbled_responses_fail(responses):
    with pytest.raises(PufError):
        uniqueness(responses)


# PHI
def test_phi_of_a_positive_table_worked_by_hand():
    # Both 2, first only 1, second only 1, neither 4: (2*4 - 1*1) / sqrt(3*5*3*5)
    first = [1, 1, 1, 0, 0, 0, 0, 0]
    second = [1, 1, 0, 1, 0, 0, 0, 0]
    assert phi(first, second) == pytest.approx(7 / 15)
    assert phi(second, first) == pytest.approx(7 / 15)


def test_phi_of_a_negative_table_keeps_its_sign():
    # Both 1, first only 2, second only 3, neither 2: (1*2 - 2*3) / sqrt(3*5*4*4)
    first = [1, 1, 1, 0, 0, 0, 0, 0]
    second = [0, 0, 1, 1, 1, 1, 0, 0]
    assert phi(first, second) == pytest.approx(-4 / 240 ** 0.5)
    assert phi_magnitude(first, second) == pytest.approx(4 / 240 ** 0.5)


def test_phi_of_equal_and_opposite_vectors():
    bits = [1, 0, 0, 1, 1, 0]
    assert phi(bits, bits) == pytest.approx(1)
    assert phi(bits, [1 - bit for bit in bits]) == pytest.approx(-1)


def test_phi_of_independent_vectors_is_zero():
    assert phi([1, 1, 0, 0], [1, 0, 1, 0]) == 0


@pytest.mark.parametrize("first, second", [
    ([1, 1, 1, 1], [1, 0, 1, 0]),
    ([1, 0, 1, 0], [0, 0, 0, 0]),
    ([1, 0, 1], [1, 0, 1, 0]),
    ([], []),
    ([1, 0, 2, 0], [1, 0, 1, 0]),
    ([1, 0, 1, 0], [1, 0, -1, 0]),
])
def test_constant_unequal_empty_or_garbled_vectors_fail(first, second):
    with pytest.raises(PufError):
        phi(first, second)
