import math

import numpy as np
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


def test_bracket_gives_the_width_of_the_deciding_step():
    levels = [0.0, 0.2e-3, 0.5e-3, 0.6e-3]
    found, width = measure.bracket(levels, [0, 0, 1, 1], rising=True)
    assert found == pytest.approx(0.35e-3)
    assert width == pytest.approx(0.3e-3)


# LATE DECISIONS

def test_split_equals_the_single_change_of_a_clean_approach():
    levels = ramp(0.0, 0.2e-3, 6)
    decisions = [0, 0, 0, 1, 1, 1]
    assert measure.split(levels, decisions, rising=True) == pytest.approx((0.5e-3, 0.2e-3))
    assert measure.split(list(reversed(levels)), list(reversed(decisions)), rising=False) == \
        pytest.approx((0.5e-3, 0.2e-3))


def test_split_sees_through_one_stray_decision_on_either_side():
    levels = ramp(0.0, 0.2e-3, 8)
    assert measure.split(levels, [0, 1, 0, 0, 0, 1, 1, 1], rising=True) == pytest.approx((0.9e-3, 0.2e-3))
    down = list(reversed(levels))
    assert measure.split(down, [1, 1, 1, 0, 0, 0, 1, 0], rising=False) == pytest.approx((0.9e-3, 0.2e-3))


def test_split_puts_a_tie_in_the_middle_and_widens_the_resolution():
    levels = ramp(0.0, 0.2e-3, 6)
    found, width = measure.split(levels, [0, 0, 1, 0, 1, 1], rising=True)
    assert found == pytest.approx(0.5e-3)
    assert width == pytest.approx(0.6e-3)


def test_split_refuses_an_approach_that_never_reaches_the_other_side():
    levels = ramp(0.0, 0.2e-3, 5)
    with pytest.raises(TrimError):
        measure.split(levels, [0, 0, 1, 0, 0], rising=True)
    with pytest.raises(TrimError):
        measure.split(levels, [1, 0, 0, 1, 1], rising=True)
    with pytest.raises(TrimError):
        measure.split(list(reversed(levels)), [0, 0, 1, 1, 1], rising=True)


# FINE STAIRCASE

def comparator(trip, lag):
    """Decisions of a comparator that remembers its last answer, as a function of the levels."""
    def decide(levels):
        answers, last = [], 0
        for level in levels:
            last = int(level > trip + (lag if last == 0 else -lag))
            answers.append(last)
        return answers
    return decide


def test_staircase_is_centred_and_spaced_by_the_fine_step():
    assert trim.staircase(1.0e-3, 0.2e-3, 3) == pytest.approx([0.8e-3, 1.0e-3, 1.2e-3])
    assert trim.staircase(1.0e-3, 0.2e-3, 4) == pytest.approx([0.7e-3, 0.9e-3, 1.1e-3, 1.3e-3])


def test_fine_trip_cancels_the_lag_of_a_comparator_that_remembers():
    true_trip, lag, step = 1.03e-3, 0.05e-3, 0.2e-3
    up = trim.staircase(1.0e-3, step, 5)
    down = list(reversed(up[:-1]))
    decisions = comparator(true_trip, lag)(up + down)
    ups = list(zip(up, decisions[:len(up)]))
    downs = list(zip(down, decisions[len(up):]))
    found, found_lag, width = trim.fine_trip(ups, downs)
    assert found == pytest.approx(true_trip, abs=0.5 * step)
    assert found_lag >= 0
    assert width == pytest.approx(step)


def test_fine_trip_refuses_a_staircase_that_never_crosses():
    ups = [(level, 0) for level in (0.0, 0.2e-3, 0.4e-3)]
    downs = [(0.2e-3, 0), (0.0, 0)]
    with pytest.raises(TrimError):
        trim.fine_trip(ups, downs)


def test_fine_trip_refuses_swapped_directions():
    ups = [(0.4e-3, 0), (0.2e-3, 1), (0.0, 1)]
    downs = [(0.2e-3, 1), (0.4e-3, 0)]
    with pytest.raises(TrimError):
        trim.fine_trip(ups, downs)


# SUCCESSIVE APPROXIMATION

def test_trip_bracket_closes_on_the_trip_from_a_one_sided_start():
    true_trip = 3.7e-3
    found = trim.Trip(16, centre=0.0, span=1e-3, fine=True)
    for _ in range(20):
        level = found.target()
        found.observe(level, int(level > true_trip))
        if found.narrow(0.05e-3):
            break
    assert found.low < true_trip < found.high
    assert found.high - found.low <= 0.05e-3


def test_a_trip_inside_its_prior_is_bracketed_in_two_probes_from_either_side():
    for true_trip, second in ((0.3e-3, 0.5e-3), (-0.3e-3, -0.5e-3)):
        found = trim.Trip(16, centre=0.0, span=1e-3, fine=False)
        levels = []
        for _ in range(2):
            levels.append(found.target())
            found.observe(levels[-1], int(levels[-1] > true_trip))
        assert levels == pytest.approx([0.0, second])
        assert found.bracketed() and found.high - found.low == pytest.approx(0.5e-3)


def test_a_trip_far_outside_its_prior_is_reached_by_doubling():
    found = trim.Trip(16, centre=0.0, span=1e-3, fine=False)
    levels = []
    while not found.bracketed():
        levels.append(found.target())
        found.observe(levels[-1], int(levels[-1] > -6e-3))
    assert levels == pytest.approx([0.0, -0.5e-3, -1.5e-3, -3.5e-3, -7.5e-3])


def test_trip_bracket_keeps_the_highest_zero_and_the_lowest_one():
    found = trim.Trip(3, centre=0.0, span=1e-3, fine=False)
    for level, decision in ((2e-3, 1), (-1e-3, 0), (1e-3, 1), (0.5e-3, 0), (3e-3, 1), (-2e-3, 0)):
        found.observe(level, decision)
    assert (found.low, found.high) == (0.5e-3, 1e-3)
    assert found.target() == pytest.approx(0.75e-3)


def test_a_bracket_turned_inside_out_is_not_narrow():
    found = trim.Trip(3, centre=0.0, span=1e-3, fine=True)
    found.observe(1.0e-3, 0)
    found.observe(0.9e-3, 1)
    assert not found.narrow(1.0)


# TRIM BIT MODEL

WEIGHTS = [1.1e-3, 2.3e-3, 4.3e-3, 8.8e-3, 17.2e-3]   # unequal on purpose, MSB short by 0.4 steps


def trips_from(weights, middle=0.4e-3):
    def trip(code):
        return middle - weights[4] + sum(w for bit, w in enumerate(weights) if code >> bit & 1)
    return {code: trip(code) for code in trim.WEIGHT_CODES}, trip


def test_weights_come_back_from_the_trips_of_codes_15_to_24():
    trips, _ = trips_from(WEIGHTS)
    assert trim.weights(trips) == pytest.approx(WEIGHTS)


def test_model_trip_matches_every_code():
    trips, trip = trips_from(WEIGHTS)
    for code in range(32):
        assert trim.model_trip(code, trips) == pytest.approx(trip(code))


def test_steps_cover_all_31_transitions_and_find_the_short_msb():
    trips, trip = trips_from(WEIGHTS)
    single = trim.steps(trips)
    assert len(single) == 31
    assert single[15] == pytest.approx(WEIGHTS[4] - sum(WEIGHTS[:4]))
    assert single[0] == pytest.approx(WEIGHTS[0])
    assert measure.largest(single) == pytest.approx(WEIGHTS[1] - WEIGHTS[0])


def test_the_largest_step_is_found_at_the_start_and_at_the_msb():
    early, _ = trips_from([1.4e-3, 2.6e-3, 4.8e-3, 9.6e-3, 19.4e-3])
    late, _ = trips_from([1.2e-3, 2.4e-3, 4.8e-3, 9.6e-3, 20.6e-3])
    assert measure.largest(trim.steps(early)) == pytest.approx(1.4e-3)
    assert measure.largest(trim.steps(late)) == pytest.approx(2.6e-3)


def test_weight_model_needs_every_weight_code():
    trips, _ = trips_from(WEIGHTS)
    del trips[20]
    with pytest.raises(KeyError):
        trim.weights(trips)


def test_largest_keeps_sign_and_order_does_not_matter():
    assert measure.largest([0.12, 0.19, -0.30]) == 0.19
    assert measure.largest([-0.30, 0.19, 0.12]) == 0.19
    assert measure.largest([0.19, 0.12]) == 0.19
    assert measure.largest([0.12, 0.19]) == 0.19
    with pytest.raises(TrimError):
        measure.largest([])
    with pytest.raises(TrimError):
        measure.largest([0.1, float("nan")])


# OFFSET, STEP AND GAIN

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


NS = 1e-9


def test_gain_is_the_sum_of_source_and_sink_slews_over_a_hundredth_of_the_window():
    # source 0.5 mV/ns, sink 0.6 mV/ns, with 0.1 mV lost at every pulse
    measured = [(("one", True), length * NS, 0.5e-3 * length - 0.1e-3) for length in (4, 16)]
    measured += [(("one", False), length * NS, -(0.6e-3 * length - 0.1e-3)) for length in (4, 16)]
    moves = trim.Moves(measured)
    assert moves.gain() == pytest.approx(0.01 * 1000 * 1.1e-3)


def test_duty_gain_is_the_held_difference_over_the_duty_step():
    # pump 1 at 50.5% and pump 2 at 49.5% hold V1 - V2 9.8 mV above the equal window
    assert measure.duty_gain(-2.4e-3, 7.4e-3, 1.0) == pytest.approx(9.8e-3)
    # the same levels over a 2% step give half the gain
    assert measure.duty_gain(-2.4e-3, 7.4e-3, 2.0) == pytest.approx(4.9e-3)


def test_duty_gain_refuses_a_fall_with_pump_1_duty():
    with pytest.raises(TrimError):
        measure.duty_gain(7.4e-3, -2.4e-3, 1.0)
    with pytest.raises(TrimError):
        measure.duty_gain(1e-3, 1e-3, 1.0)


def test_duty_gain_refuses_garbled_input():
    with pytest.raises(TrimError):
        measure.duty_gain(float("nan"), 7.4e-3, 1.0)
    with pytest.raises(TrimError):
        measure.duty_gain(-2.4e-3, 7.4e-3, 0.0)


def test_duty_gain_refuses_a_missing_level():
    for equal, stepped in ((None, 7.4e-3), (-2.4e-3, "v(xduty.v1)")):
        with pytest.raises(TrimError):
            measure.duty_gain(equal, stepped, 1.0)


class Held:
    def __init__(self, end, difference):
        self.time = np.linspace(0.0, end, len(difference))
        self.difference = np.array(difference)


def test_the_input_gain_is_read_at_the_end_of_both_windows():
    # the stepped window ends 9.8 mV above the equal one for a 1% step, whatever came before
    end = 1.2e-6
    equal, stepped = Held(end, [0.0, 3e-3, -2.4e-3]), Held(end, [0.0, -5e-3, 7.4e-3])
    assert trim.held_gain(equal, stepped) == pytest.approx(9.8e-3 / trim.GAIN_STEP_PCT)
    with pytest.raises(TrimError):
        trim.held_gain(stepped, equal)


def test_the_input_gain_refuses_windows_that_end_apart_or_hold_nothing():
    with pytest.raises(trim.BenchError):
        trim.held_gain(Held(1.2e-6, [0.0, -2.4e-3]), Held(0.6e-6, [0.0, 7.4e-3]))
    with pytest.raises(trim.BenchError):
        trim.held_gain(Held(1.2e-6, [0.0, -2.4e-3]), Held(1.2e-6, []))
    with pytest.raises(TrimError):
        trim.held_gain(Held(1.2e-6, [0.0, -2.4e-3]), Held(1.2e-6, [0.0, math.nan]))


def high_time(sequence, name):
    changes = sequence.changes[name]
    return sum(fall - rise for (rise, level), (fall, _) in zip(changes, changes[1:]) if level == 1)


def test_the_gain_window_steps_pump_1_up_and_pump_2_down():
    sequence = trim.window_sequence(step_pct=trim.GAIN_STEP_PCT)
    one, two = high_time(sequence, "IN1"), high_time(sequence, "IN2")
    assert (one - two) / trim.WINDOW == pytest.approx(0.01 * trim.GAIN_STEP_PCT)
    assert one / trim.WINDOW == pytest.approx(0.5 + 0.005 * trim.GAIN_STEP_PCT)
    assert two / trim.WINDOW == pytest.approx(0.5 - 0.005 * trim.GAIN_STEP_PCT)


def test_the_equal_window_and_the_gain_window_share_their_edges_but_the_falling_ones():
    equal, stepped = trim.window_sequence(), trim.window_sequence(step_pct=trim.GAIN_STEP_PCT)
    for name in ("IN1", "IN2"):
        assert len(equal.changes[name]) == len(stepped.changes[name]) == 1 + 2 * round(trim.WINDOW / trim.PERIOD)
        rises = [time for time, level in equal.changes[name] if level == 1]
        assert rises == [time for time, level in stepped.changes[name] if level == 1]
    assert equal.changes["EN1"] == stepped.changes["EN1"] and equal.now == stepped.now
    assert high_time(equal, "IN1") == pytest.approx(high_time(equal, "IN2"))


def test_moves_interpolate_between_measured_pulse_lengths():
    measured = [(("one", True), 0.3 * NS, 0.12e-3), (("one", True), 0.6 * NS, 0.30e-3),
                (("one", True), 2.4 * NS, 1.30e-3), (("one", True), 5.4 * NS, 2.80e-3)]
    moves = trim.Moves(measured)
    assert moves.change(("one", True), 0.45 * NS) == pytest.approx(0.21e-3)
    assert moves.length(("one", True), 0.21e-3) == pytest.approx(0.45 * NS, rel=1e-3)
    # beyond the longest pulse the slope of the long pulses (0.5 mV/ns) carries on
    assert moves.change(("one", True), 7.4 * NS) == pytest.approx(3.80e-3)
    # a direction without measurements keeps the nominal slew
    assert trim.Moves(measured).change(("one", False), 2 * NS) == pytest.approx(2 * trim.SLEW * NS)


def test_moves_refuse_a_move_beyond_reach():
    with pytest.raises(trim.BenchError):
        trim.Moves().length(("one", False), 1.0)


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


# A NEAR TIE

# Held-level decisions of a fast sample whose weight model gave code 13, where the probed trip
# left -0.016%: the search asked 16, 8, 12, 14 and 13, and code 13 read 0.
TIE = {16: 0, 8: 1, 12: 1, 14: 0, 13: 0}


def test_a_tie_is_settled_by_the_decisions_at_the_held_level():
    assert trim.settle(TIE) == 12
    assert trim.settle(TIE | {13: 1}) == 13


def test_settling_follows_the_trial_codes_alone():
    # a confirmation off the search's path that reads 1 does not move the code
    assert trim.settle(TIE | {9: 0, 15: 1}) == 12


def test_settling_reaches_both_ends():
    assert trim.settle({16: 0, 8: 0, 4: 0, 2: 0, 1: 0}) == 0
    assert trim.settle({16: 1, 24: 1, 28: 1, 30: 1, 31: 1}) == 31


def test_the_residual_of_a_settled_tie_is_that_of_the_kept_code():
    # trips 1.5 mV apart at 10 mV/%, the held level 0.16 mV under the trip of code 13
    gain, equal = 10e-3, 0.0
    trips = {12: -1.34e-3, 13: 0.16e-3}
    code = trim.settle(TIE)
    assert measure.offset_pct(equal, trips[code], gain) == pytest.approx(0.134)
    assert measure.offset_pct(equal, trips[code + 1], gain) == pytest.approx(-0.016)


def test_settling_refuses_a_missing_or_garbled_decision():
    with pytest.raises(trim.BenchError):
        trim.settle({16: 0, 8: 1, 12: 1, 14: 0})
    with pytest.raises(TrimError):
        trim.settle(TIE | {13: 2})


def test_the_weight_model_can_sit_one_code_above_the_settled_tie():
    # coarse weight trips whose model puts code 13 0.03 mV under the held level, while the
    # comparator at the held level reads 0 at code 13
    gain, equal, step = 10e-3, 0.0, 1.5e-3
    weight_trips = {code: (code - 13) * step - 0.03e-3 for code in trim.WEIGHT_CODES}
    model = measure.tester_code(lambda trial: int(equal > trim.model_trip(trial, weight_trips)))
    assert model == 13
    code = trim.settle(TIE)
    assert code == 12
    assert trim.confirmation(code, TIE) == (1, 0)
    with pytest.raises(trim.BenchError):
        trim.confirmation(model, TIE)


# CONFIRMATION AT THE HELD LEVEL

def test_the_confirmation_needs_one_at_the_code_and_zero_above():
    assert trim.confirmation(12, {12: 1, 13: 0}) == (1, 0)
    for decisions in ({12: 0, 13: 0}, {12: 1, 13: 1}, {12: 0, 13: 1}):
        with pytest.raises(trim.BenchError):
            trim.confirmation(12, decisions)


def test_the_confirmation_refuses_a_missing_decision():
    with pytest.raises(trim.BenchError):
        trim.confirmation(12, {12: 1})
    with pytest.raises(trim.BenchError):
        trim.confirmation(12, {13: 0})
    with pytest.raises(trim.BenchError):
        trim.confirmation(0, {})


def test_the_confirmation_at_the_ends():
    # below every trip code 0 reads 0 and stands, and code 31 has no code above
    assert trim.confirmation(0, {0: 0, 1: 0}) == (0, 0)
    assert trim.confirmation(0, {0: 1, 1: 0}) == (1, 0)
    assert trim.confirmation(0, {1: 0}) == (1, 0)
    with pytest.raises(trim.BenchError):
        trim.confirmation(0, {0: 1, 1: 1})
    assert trim.confirmation(31, {31: 1}) == (1, 0)
    with pytest.raises(trim.BenchError):
        trim.confirmation(31, {31: 0})


def test_every_settled_code_is_confirmed_by_the_search_alone():
    # the five trials of the search always hold the code (read 1) and the code above (read 0)
    trips = [(code - 15.5) * 1.5e-3 for code in range(measure.TOP_CODE + 1)]
    for level in [(code - 15.5) * 1.5e-3 + 0.1e-3 for code in range(-1, measure.TOP_CODE + 1)]:
        decisions = {}

        def decide(trial):
            decisions[trial] = int(level > trips[trial])
            return decisions[trial]

        code = measure.tester_code(decide)
        assert trim.settle(decisions) == code
        assert trim.confirmation(code, decisions) == (1, 0)


def planner(codes):
    work = trim.Characterisation.__new__(trim.Characterisation)
    work.trips, work.gain, work.equal, work.origin, work.errors = {}, 10e-3, 0.0, 0.0, []
    work.search, work.tester = False, []
    work.width_pct = trim.MEDIUM_WIDTH_PCT
    for code in codes:
        work.add(code, fine=False)
    return work


def test_the_middle_trip_then_its_neighbour_are_probed_before_the_far_codes():
    work = planner((24, 15, 16, 20))
    spans = {code: trip.span for code, trip in work.trips.items()}
    assert [trip.code for _, trip in work.plan()] == [16]
    assert {code: trip.span for code, trip in work.trips.items() if code != 16} == {
        code: span for code, span in spans.items() if code != 16}
    work.trips[16].observe(-0.1e-3, 0)
    work.trips[16].observe(0.15e-3, 1)
    assert sorted(trip.code for _, trip in work.plan()) == [15]
    work.trips[15].observe(-1.6e-3, 0)
    work.trips[15].observe(-1.45e-3, 1)
    assert sorted(trip.code for _, trip in work.plan()) == [20, 24]
    # the far codes take the MSB step as the average one
    assert work.trips[24].centre == pytest.approx(0.025e-3 + 8 * 1.55e-3)


def test_a_coarse_trip_closes_on_a_narrow_bracket_and_the_next_is_planned():
    work = planner((16, 17))
    work.trips[16].observe(0.10e-3, 0)
    work.trips[16].observe(0.35e-3, 1)
    assert [trip.code for _, trip in work.plan()] == [17]
    assert work.trips[16].value == pytest.approx(0.225e-3)
    assert work.trips[16].width == pytest.approx(0.25e-3)
    # the prior of code 17 sits one nominal step above the found trip
    assert work.trips[17].centre == pytest.approx(0.225e-3 + trim.NOMINAL_STEP_PCT * 10e-3)


def test_the_staircase_widens_with_the_planning_error():
    work = planner((14,))
    work.trips[14] = trim.Trip(14, 0.0, 1e-3, fine=True)
    work.trips[16] = trim.Trip(16, 0.0, 1e-3, fine=False)
    work.trips[16].value, work.trips[16].width = 0.5e-3, 0.1e-3
    work.trips[14].observe(0.1e-3, 0)
    work.trips[14].observe(-0.1e-3, 1)
    step = trim.FINE_STEP_PCT * 10e-3
    # too few errors yet: one step past each side of the 0.2 mV bracket turned inside out, and
    # one more level each way for the turn
    assert len(work.plan()[0][0]) == math.ceil((0.2e-3 + 2 * step) / step) + 1 + 2
    # an RMS error of 50 uV reaches 100 uV past each side
    work.errors = [50e-6, -50e-6] * 6
    assert work.margin(step) == pytest.approx(100e-6)
    assert len(work.plan()[0][0]) == math.ceil((0.2e-3 + 200e-6) / step) + 1 + 2
    # small errors keep the three levels
    work.errors = [1e-6] * 12
    assert len(work.plan()[0][0]) == trim.FINE_COUNT + 2


def test_a_fine_trip_closes_on_a_bracket_within_the_fine_step_and_bisects_a_wider_one():
    work = planner((14,))
    work.trips[14] = trim.Trip(14, 0.0, 1e-3, fine=True)
    step = trim.FINE_STEP_PCT * 10e-3
    work.trips[14].observe(-0.5e-3, 0)
    work.trips[14].observe(0.3e-3, 1)
    plan = work.plan()
    assert [levels for levels, _ in plan] == [[pytest.approx(-0.1e-3)]]
    assert work.trips[14].value is None
    work.trips[14].observe(0.9 * step - 0.5e-3, 1)
    assert work.plan() == []
    assert work.trips[14].value == pytest.approx(0.45 * step - 0.5e-3)
    assert work.trips[14].width == pytest.approx(0.9 * step)


def test_far_trips_wait_while_nearer_ones_are_narrowed():
    work = planner((16, 17, 18, 20, 24))
    work.trips[16].observe(-0.1e-3, 0)
    work.trips[16].observe(0.15e-3, 1)
    assert sorted(trip.code for _, trip in work.plan()) == [17, 18]
    work.trips[17].observe(1.4e-3, 0)
    work.trips[17].observe(1.6e-3, 1)
    work.trips[18].observe(2.9e-3, 0)
    work.trips[18].observe(3.1e-3, 1)
    # a fit over codes 16 to 18 places the far codes within a tenth of their distance
    assert sorted(trip.code for _, trip in work.plan()) == [20, 24]
    assert work.trips[24].centre == pytest.approx(3.0e-3 + 6 * (3.0e-3 - 0.025e-3) / 2)


def test_the_tester_decisions_place_the_first_prior():
    work = planner((16,))
    work.search, work.equal = True, 1e-3
    step = trim.NOMINAL_STEP_PCT * 10e-3
    assert work.interval() == (0, 32)
    assert work.estimate(16) == pytest.approx((1e-3 + 0.5 * step, trim.MIDDLE_SPAN_PCT * 10e-3 + 0.5 * trim.STEP_SPREAD * step))
    # DOUT = 1 at code 16 leaves codes 16 to 31, and the level stays near their lowest trips
    work.tester = [1]
    assert work.interval() == (16, 32)
    assert work.estimate(16)[0] == pytest.approx(1e-3 - 0.5 * step)
    work.tester = [0, 1, 1]
    assert work.interval() == (12, 16)
    centre, span = work.estimate(16)
    assert centre == pytest.approx(1e-3 + 0.5 * step)
    assert span == pytest.approx(trim.MIDDLE_SPAN_PCT * 10e-3 + trim.STEP_SPREAD * step * 0.5)
    work.tester = [0, 1, 0, 1, 1]
    assert work.interval() == (11, 12)
    centre, span = work.estimate(16)
    assert centre == pytest.approx(1e-3 + 4.5 * step)
    assert span == pytest.approx(0.5 * step * (1 + trim.STEP_SPREAD) + trim.STEP_SPREAD * step * 4.5)


def test_held_level_search_asks_the_same_codes_as_the_tester():
    work = trim.Characterisation.__new__(trim.Characterisation)
    work.search, work.tester = True, []
    asked = []
    while work.searching():
        code = work.trial()
        asked.append(code)
        work.tester.append(int(code <= 21))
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


def test_range_verdict_on_exact_trips_agrees_with_in_range():
    # trips in volts with the level at 0: offset(c) = -trip(c) / gain
    gain = 10e-3
    for zero, top in ((-30e-3, 34e-3), (-60e-3, 2e-3), (-62e-3, 2.5e-3), (-4e-3, 60e-3), (-3e-3, 61e-3)):
        expected = measure.in_range(0.0, -zero / gain, -top / gain)
        assert measure.range_verdict(0.0, (zero, zero), (top, top)) == expected
        assert (measure.range_margin(0.0, zero, top) >= 0) == bool(expected)


def test_range_verdict_waits_while_a_bracket_straddles_the_bound():
    # with code 31 at 31 mV the level at 0 is inside when the trip at code 0 lies below -1.63 mV
    top = (31e-3, 31e-3)
    assert measure.range_verdict(0.0, (-33e-3, -32e-3), top) == 1
    assert measure.range_verdict(0.0, (-33e-3, 0.0), top) is None
    assert measure.range_verdict(0.0, (-2e-3, 0.0), top) is None
    assert measure.range_verdict(0.0, (-1e-3, 0.0), top) == 0
    # and with code 0 at -31 mV, when the trip at code 31 lies above +1.63 mV
    assert measure.range_verdict(0.0, (-31e-3, -31e-3), (0.0, 1e-3)) == 0
    assert measure.range_verdict(0.0, (-31e-3, -31e-3), (2e-3, 40e-3)) == 1


def test_range_margin_is_the_distance_inside_the_middle_share():
    # ends at -10 and +10 mV: the middle 90% reaches +/-9 mV, so 3 mV up leaves 6 mV
    assert measure.range_margin(3e-3, -10e-3, 10e-3) == pytest.approx(6e-3)
    assert measure.range_margin(-3e-3, -10e-3, 10e-3) == pytest.approx(6e-3)
    assert measure.range_margin(9.5e-3, -10e-3, 10e-3) == pytest.approx(-0.5e-3)


def test_range_verdict_refuses_garbled_brackets():
    with pytest.raises(TrimError):
        measure.range_verdict(0.0, (1e-3, -1e-3), (5e-3, 6e-3))
    with pytest.raises(TrimError):
        measure.range_verdict(float("nan"), (-1e-3, 0.0), (5e-3, 6e-3))
    with pytest.raises(TrimError):
        measure.range_verdict(0.0, (-1e-3, 0.0), (5e-3, 6e-3), share=1.5)


def test_worst_keeps_the_sign_of_the_largest_magnitude_in_either_order():
    assert measure.worst([0.1, -0.3]) == -0.3
    assert measure.worst([-0.3, 0.1]) == -0.3
    assert measure.worst([0.3, -0.1]) == 0.3
    assert measure.worst([-0.1, 0.3]) == 0.3
    with pytest.raises(TrimError):
        measure.worst([])
    with pytest.raises(TrimError):
        measure.worst([0.1, float("nan")])


# SEQUENCE AND DECK

def test_a_run_from_a_window_state_holds_every_node_without_uic():
    sequence = trim.Sequence(levels={name: 0 for name in trim.SIGNALS} | {"CLR": 1, "TRIM4": 1})
    sequence.compare(("held", 16), 16)
    text = trim.deck(sequence, "h.spice", "n.spice", "cells.spice", 1.2, "out.raw",
                     state={"xduty.v1": 0.6012345678901, "vref": 0.6})
    assert ".ic v(xduty.v1)=0.60123456789" in text
    assert ".ic v(vref)=0.6" in text
    assert "uic" not in text


def test_a_code_change_lands_on_the_falling_clock_before_the_decision():
    sequence = trim.Sequence(code=16)
    sequence.compare("a", 16)
    fall = sequence.clock[1]
    sequence.compare("b", 17)
    assert sequence.changes["TRIM0"][-1] == (fall, 1)
    assert sequence.decisions[-1][1] == 17
    assert sequence.decisions[-1][2] < sequence.decisions[-1][3]
    assert not math.isclose(sequence.decisions[-1][2], sequence.decisions[0][2])


def test_pacing_corners_follow_every_rising_comparator_clock():
    sequence = trim.Sequence(code=16)
    sequence.compare("a", 16)
    sequence.compare("b", 17)
    times = [float(item) for item in sequence.pace().split()[0::2]]
    first, second = sequence.rises
    spacing, span = trim.PACE_SPACING, trim.PACE_SPAN
    count = round((span - trim.PACE_FIRST) / spacing) + 1
    assert times[0] == 0.0
    assert len(times) == 1 + 2 * count
    assert times[1] == pytest.approx(first + trim.PACE_FIRST, abs=1e-14)
    assert times[count] == pytest.approx(first + span, abs=1e-14)
    assert times[count + 1] == pytest.approx(second + trim.PACE_FIRST, abs=1e-14)
    assert times[2] - times[1] == pytest.approx(spacing, abs=1e-14)
    levels = sequence.pace().split()[1::2]
    assert levels[:3] == ["0", "1", "0"]


def test_a_run_without_decisions_is_not_paced():
    assert trim.Sequence(code=16).pace() == "0.00000e+00 0"


def test_the_deck_biases_from_a_resistive_source_and_keeps_the_pin_load():
    sequence = trim.Sequence(code=16)
    sequence.compare("a", 16)
    text = trim.deck(sequence, "h.spice", "n.spice", "cells.spice", 1.2, "out.raw")
    assert "vrail RAIL 0 {vdd}" in text
    assert "ibias RAIL IBIAS 10u" in text
    assert "rbias RAIL IBIAS 10meg" in text
    assert "xw_ibias IBIAS 0 cap_cmim" in text
    assert "ibias VDD" not in text
    assert "vpace PACE 0 PWL(" in text and "rpace PACE 0 1k" in text


def test_the_deck_takes_trapezoidal_integration_after_the_header():
    text = trim.deck(trim.Sequence(code=16), "h.spice", "n.spice", "cells.spice", 1.2, "out.raw")
    assert text.index(".option method=trap") > text.index(".include h.spice")


# TRANSITION MODEL

def test_transitions_come_back_from_measured_kicks_and_bit_couplings():
    kick, coupling, edge = (20e-6, -35e-6), [10e-6, 300e-6, -40e-6, 0.0, 5e-6], 15e-6

    def change(decision, old, new, step):
        total = 0.0 if decision is None else kick[decision]
        total += sum(c * (((new >> bit) & 1) - ((old >> bit) & 1)) for bit, c in enumerate(coupling))
        return total + edge * step

    cases = [(None, 16, 17, 0), (None, 17, 19, 0), (None, 19, 23, 0), (None, 23, 31, 0), (None, 31, 15, 0),
             (None, 15, 16, 1), (1, 16, 16, 0), (0, 16, 16, -1), (0, 16, 18, 0), (1, 18, 16, 1)]
    model = trim.Transitions([(*case, change(*case)) for case in cases])
    assert model.change(None, 16, 18, 0) == pytest.approx(300e-6, abs=1e-7)
    assert model.change(None, 18, 16, 0) == pytest.approx(-300e-6, abs=1e-7)
    assert model.change(1, 15, 16, 0) == pytest.approx(change(1, 15, 16, 0), abs=1e-7)
    assert model.change(0, 16, 16, 1) == pytest.approx(20e-6 + 15e-6, abs=1e-7)
    # an unknown outcome takes the mean kick
    assert model.change(0.5, 16, 16, 0) == pytest.approx(-7.5e-6, abs=1e-7)
    assert model.coupling(1) == pytest.approx(300e-6, abs=1e-7)


def test_transitions_refuse_a_code_outside_five_bits():
    with pytest.raises(TrimError):
        trim.Transitions([(None, 16, 32, 0, 1e-4)])
    with pytest.raises(TrimError):
        trim.Transitions().change(None, -1, 16, 0)


def test_transitions_without_data_predict_no_change():
    assert trim.Transitions().change(0.5, 16, 15, 1) == 0.0


def test_a_probe_is_planned_from_the_level_after_its_code_change():
    transitions = trim.Transitions([(None, 16, 18, 0, 400e-6), (None, 18, 16, 0, -400e-6)])
    sequence = trim.Sequence(code=16, transitions=transitions, expected=1e-3)
    sequence.move_to(3e-3, 18)
    assert sequence.current() == 18
    assert sequence.expected == pytest.approx(3e-3, abs=5e-6)
    kind, length, _, _ = sequence.steps[-1]
    assert kind == ("one", True)
    assert sequence.moves.change(kind, length) == pytest.approx(1.6e-3, abs=5e-6)


def test_the_change_across_a_decision_is_measured_after_the_reset_settles():
    sequence = trim.Sequence(code=16)
    sequence.compare("a", 16)
    rise, fall = sequence.clock
    sequence.move_to(1e-3, 17)
    decision, old, new, edge, before, after = sequence.between[-1]
    assert (decision, old, new, edge) == (0, 16, 17, 1)
    assert before == pytest.approx(rise - 0.5 * trim.NS)
    assert sequence.changes["TRIM0"][-1] == (fall, 1)
    assert after >= fall + trim.RESET_SETTLE - 0.5 * trim.NS
    assert sequence.changes["EN1"][-2][0] >= fall + trim.RESET_SETTLE


def test_a_move_below_the_shortest_pulse_goes_away_and_comes_back():
    sequence = trim.Sequence()
    shortest = sequence.moves.change(("one", True), trim.SHORTEST)
    planned = sequence.move_by(0.3 * shortest)
    assert [step[0] for step in sequence.steps] == [("one", False), ("one", True)]
    assert planned == pytest.approx(0.3 * shortest, rel=1e-3)
    assert sequence.move_by(0.0) == 0.0
    assert len(sequence.steps) == 2
