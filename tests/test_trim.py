import pytest

import measure
import trim
from measure import TrimError


def ramp(start, step, count):
    return [start + index * step for index in range(count)]


# TRIPS

def test_rising_crossing_is_midway_between_the_levels_around_the_change():
    levels = ramp(-1.0e-3, 0.2e-3, 10)
    decisions = [int(level > 0.25e-3) for level in levels]
    assert measure.crossing(levels, decisions, rising=True) == pytest.approx(0.3e-3)


def test_falling_crossing_is_midway_between_the_levels_around_the_change():
    levels = ramp(1.0e-3, -0.2e-3, 10)
    decisions = [int(level > -0.45e-3) for level in levels]
    assert measure.crossing(levels, decisions, rising=False) == pytest.approx(-0.5e-3)


def test_trip_averages_the_approaches_and_reports_the_lag():
    # a comparator that answers late sees 0.4 mV more on the way up and 0.4 mV less on the way down
    true_trip, lag = 2.0e-3, 0.4e-3
    up = ramp(0.0, 0.1e-3, 50)
    down = ramp(4.9e-3, -0.1e-3, 50)
    up_decisions = [int(level > true_trip + lag) for level in up]
    down_decisions = [int(level > true_trip - lag) for level in down]
    found, found_lag = measure.trip(up, up_decisions, down, down_decisions)
    assert found == pytest.approx(true_trip, abs=0.06e-3)
    assert found_lag == pytest.approx(lag, abs=0.06e-3)


def test_swapped_approaches_are_refused():
    up = ramp(0.0, 0.1e-3, 20)
    down = list(reversed(up))
    with pytest.raises(TrimError):
        measure.trip(down, [int(level > 1e-3) for level in down], up, [int(level > 1e-3) for level in up])


@pytest.mark.parametrize("decisions", [
    [0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1],
    [0, 1, 0, 1, 1],
    [1, 1, 0, 0, 0],
    [0, 0, 2, 1, 1],
])
def test_sweeps_without_one_clean_change_are_refused(decisions):
    with pytest.raises(TrimError):
        measure.crossing(ramp(0.0, 1e-3, 5), decisions, rising=True)


def test_garbled_levels_are_refused():
    with pytest.raises(TrimError):
        measure.crossing([0.0, 1e-3, float("nan"), 3e-3], [0, 0, 1, 1], rising=True)
    with pytest.raises(TrimError):
        measure.crossing([0.0, 1e-3, 2e-3], [0, 1], rising=True)
    with pytest.raises(TrimError):
        measure.crossing([0.0, 2e-3, 1e-3, 3e-3], [0, 0, 1, 1], rising=True)


# OFFSET AND STEP

def test_offset_is_pump_difference_less_trip_over_gain():
    assert measure.offset_pct(5.0e-3, 2.0e-3, 10e-3) == pytest.approx(0.3)
    assert measure.offset_pct(2.0e-3, 5.0e-3, 10e-3) == pytest.approx(-0.3)


def test_offset_needs_a_positive_gain():
    with pytest.raises(TrimError):
        measure.offset_pct(1e-3, 0.0, 0.0)
    with pytest.raises(TrimError):
        measure.offset_pct(1e-3, 0.0, -10e-3)


def test_step_spreads_the_range_over_31_codes():
    assert measure.step_pct(-31e-3, 31e-3, 10e-3) == pytest.approx(0.2)


# TESTER CODE

def uniform_trips(step, offset):
    return lambda code: (code - 15.5) * step + offset


def decisions_at(difference, trips):
    return lambda code: int(difference > trips(code))


def test_tester_keeps_the_largest_code_that_still_reads_one():
    step = 2e-3
    trips = uniform_trips(step, 0.0)
    # the pump difference lies 0.9 step above the trip of code 20, so code 20 is kept, not the nearer 21
    assert measure.tester_code(decisions_at(trips(20) + 0.9 * step, trips)) == 20
    assert measure.tester_code(decisions_at(trips(21) + 0.1 * step, trips)) == 21


def test_tester_code_ends_at_the_limits():
    trips = uniform_trips(2e-3, 0.0)
    assert measure.tester_code(decisions_at(1.0, trips)) == 31
    assert measure.tester_code(decisions_at(-1.0, trips)) == 0


def test_tester_follows_decisions_when_a_weight_is_short():
    # an MSB short by two steps makes trips fold back; the search keeps what the decisions give
    weights = [2e-3, 4e-3, 8e-3, 16e-3, 28e-3]
    trips = lambda code: -30e-3 + sum(w for bit, w in enumerate(weights) if code >> bit & 1)  # noqa: E731
    difference = trips(16) + 3e-3
    code = measure.tester_code(decisions_at(difference, trips))
    assert code == 17
    assert trips(code) < difference < trips(18)


def test_tester_asks_five_codes_msb_first():
    asked = []

    def decide(code):
        asked.append(code)
        return int(code <= 21)

    assert measure.tester_code(decide) == 21
    assert asked == [16, 24, 20, 22, 21]


def test_tester_refuses_a_garbled_decision():
    with pytest.raises(TrimError):
        measure.tester_code(lambda code: 0.5)
    with pytest.raises(KeyError):
        measure.tester_code({16: 1, 24: 0}.__getitem__)


def test_search_order_holds_every_trial_code_level_by_level():
    order = measure.search_order()
    assert order[:7] == [16, 8, 24, 4, 12, 20, 28]
    assert sorted(order) == list(range(1, 32))


def test_interpolated_trip_lies_on_the_line_between_known_codes():
    trips = {0: -32e-3, 15: -1e-3, 16: 1e-3, 31: 30e-3}
    assert measure.interpolate_trip(5, trips) == pytest.approx(-32e-3 + 5 / 15 * 31e-3)
    assert measure.interpolate_trip(20, trips) == pytest.approx(1e-3 + 4 / 15 * 29e-3)
    assert measure.interpolate_trip(16, trips) == pytest.approx(1e-3)
    with pytest.raises(TrimError):
        measure.interpolate_trip(20, {0: -32e-3, 15: -1e-3})
    with pytest.raises(TrimError):
        measure.interpolate_trip(40, trips)


def test_bracket_gives_the_width_of_the_deciding_step():
    levels = [0.0, 0.2e-3, 0.5e-3, 0.6e-3]
    found, width = measure.bracket(levels, [0, 0, 1, 1], rising=True)
    assert found == pytest.approx(0.35e-3)
    assert width == pytest.approx(0.3e-3)


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_codes_outside_five_bits_are_refused(code):
    with pytest.raises(TrimError):
        measure.code_bits(code)


# RANGE

def test_in_range_asks_whether_the_codes_can_cancel_the_untrimmed_offset():
    # untrimmed 0.1% with the ends at +/-3.5% about it: cancellable in either order of the ends
    assert measure.in_range(0.1, 3.6, -3.4) == 1
    assert measure.in_range(0.1, -3.4, 3.6) == 1
    # untrimmed 3.0% with codes 0 and 31 at 6.2% and -0.2%: only 0.2% of margin is left
    assert measure.in_range(3.0, 6.2, -0.2) == 0
    assert measure.in_range(-3.0, 0.2, -6.2) == 0
    # the middle 90% ends 0.32% inside the 6.4% span
    assert measure.in_range(2.8, 6.0, -0.4) == 1
    assert measure.in_range(2.9, 6.1, -0.3) == 0


def test_in_range_refuses_an_empty_span():
    with pytest.raises(TrimError):
        measure.in_range(0.0, 1.0, 1.0)
    with pytest.raises(TrimError):
        measure.in_range(float("nan"), -1.0, 1.0)


# SWEEP PLANNING AND READ-BACK

NS = 1e-9


def test_moves_interpolate_between_measured_pulse_lengths():
    measured = [(("one", True), 0.3 * NS, 0.12e-3), (("one", True), 0.6 * NS, 0.30e-3),
                (("one", True), 2.4 * NS, 1.30e-3), (("one", True), 5.4 * NS, 2.80e-3)]
    moves = trim.Moves(measured)
    assert moves.change(("one", True), 0.45 * NS) == pytest.approx(0.21e-3)
    assert moves.length(("one", True), 0.21e-3) == pytest.approx(0.45 * NS, rel=1e-3)
    # beyond the longest pulse the slope of the long pulses (0.5 mV/ns) carries on
    assert moves.change(("one", True), 7.4 * NS) == pytest.approx(3.80e-3)
    # kinds without measurements keep the nominal slew, twice as fast with both pumps
    assert moves.change(("both", False), 1 * NS) == pytest.approx(2 * moves.change(("one", False), 1 * NS))


def test_moves_refuse_a_move_beyond_reach():
    with pytest.raises(trim.BenchError):
        trim.Moves().length(("one", False), 1.0)


class Readings:
    def __init__(self, readings):
        self.readings = readings

    sweep = trim.Run.sweep


def test_two_way_trip_joins_the_up_sweep_end_to_the_down_sweep():
    up = [(("up", 7), level * 1e-3, int(level > 1.05)) for level in (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4)]
    down = [(("down", 7), level * 1e-3, int(level > 0.85)) for level in (1.2, 1.0, 0.8, 0.6, 0.4, 0.2)]
    found, lag, width = trim.two_way_trip(Readings(up + down), 7)
    assert found == pytest.approx(1.0e-3)
    assert lag == pytest.approx(0.1e-3)
    assert width == pytest.approx(0.2e-3)
    with pytest.raises(trim.BenchError):
        trim.two_way_trip(Readings(up), 7)


def test_worst_keeps_the_sign_of_the_largest_magnitude_in_either_order():
    assert measure.worst([0.1, -0.3]) == -0.3
    assert measure.worst([-0.3, 0.1]) == -0.3
    assert measure.worst([0.3, -0.1]) == 0.3
    assert measure.worst([-0.1, 0.3]) == 0.3
    with pytest.raises(TrimError):
        measure.worst([])
    with pytest.raises(TrimError):
        measure.worst([0.1, float("nan")])


def test_coarse_trip_outside_the_sweep_is_placed_past_the_right_end():
    rising = [-6e-3, -3e-3, 0.0, 3e-3, 6e-3]
    falling = list(reversed(rising))
    assert trim.coarse_trip(rising, [0, 0, 1, 1, 1], 3e-3) == (pytest.approx(-1.5e-3), False)
    assert trim.coarse_trip(falling, [1, 1, 0, 0, 0], 3e-3) == (pytest.approx(1.5e-3), False)
    assert trim.coarse_trip(rising, [0] * 5, 3e-3) == (pytest.approx(12e-3), True)
    assert trim.coarse_trip(rising, [1] * 5, 3e-3) == (pytest.approx(-12e-3), True)
    assert trim.coarse_trip(falling, [1] * 5, 3e-3) == (pytest.approx(-12e-3), True)
    assert trim.coarse_trip(falling, [0] * 5, 3e-3) == (pytest.approx(12e-3), True)
    with pytest.raises(TrimError):
        trim.coarse_trip(rising, [0, 1, 0, 1, 1], 3e-3)
