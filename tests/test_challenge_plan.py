import pytest

from challenge_plan import (Oscillator, best_pair, expected_bits, margin, plan_corner, read_plan,
                            read_survey, spread, write_plans)
from measure import JudgeError


def seed_table(counts, duties):
    return [Oscillator(index, count, duty) for index, (count, duty) in enumerate(zip(counts, duties))]


# Oscillators 3, 7 and 11 stand out in both figures, the rest sit within a count and 0.1% of each other.
COUNTS = [110, 111, 110, 118, 111, 110, 111, 104, 110, 111, 110, 98, 111, 110, 111, 110]
DUTIES = [50.0, 50.1, 50.0, 51.6, 50.1, 50.0, 50.1, 49.0, 50.0, 50.1, 50.0, 52.9, 50.1, 50.0, 50.1, 50.0]


def test_margin_is_symmetric_and_in_thresholds():
    a, b = Oscillator(0, 110, 50.0), Oscillator(1, 116, 51.0)
    assert margin(a, b) == margin(b, a) == pytest.approx(1.0)    # 6 counts is 3x, 1% is 2x
    assert expected_bits(a, b) == (0, 0) and expected_bits(b, a) == (1, 1)


def test_three_challenges_take_the_outlying_cycle():
    # Only oscillators 3 and 7 differ from the rest, so every good cycle holds both and one other,
    # and its weakest pair is 10 counts and 2% apart (margin 3).
    counts, duties = [110] * 16, [50.0] * 16
    counts[3], duties[3], counts[7], duties[7] = 120, 52.0, 100, 48.0
    oscillators = seed_table(counts, duties)
    plans = plan_corner("typ", [(1, oscillators), (2, oscillators)], 3)
    plan = plans[0]
    assert {3, 7} <= {a for a, _ in plan.challenges} and plan.margin == pytest.approx(3.0)
    assert [b for _, b in plan.challenges] == [a for a, _ in plan.challenges][1:] + [plan.challenges[0][0]]
    assert plan.trim_oscillator == plan.challenges[0][0]
    assert set(plan.freq_bits) == {0, 1} and set(plan.duty_bits) == {0, 1}


def test_one_challenge_seeds_expect_opposite_bits():
    first = seed_table(COUNTS, DUTIES)
    second = seed_table(COUNTS[::-1], DUTIES[::-1])
    for order in ((first, second), (second, first)):
        plans = plan_corner("slow", [(1, order[0]), (2, order[1])], 1)
        assert plans[0].freq_bits[0] != plans[1].freq_bits[0]
        assert plans[0].duty_bits[0] != plans[1].duty_bits[0]
        assert min(p.margin for p in plans) > 0


def test_discordant_pair_is_kept_apart():
    oscillators = seed_table([110, 120] + [110] * 14, [52.0, 50.0] + [50.0] * 14)
    assert best_pair(oscillators, concordant=True)[0] < 0
    value, (a, b) = best_pair(oscillators, concordant=False)
    assert {a.index, b.index} == {0, 1} and value == pytest.approx(3.0)


def test_spread_of_known_table():
    oscillators = seed_table([100, 104] * 8, [50.0, 51.0] * 8)
    freq_sigma, duty_sigma = spread(oscillators)
    assert freq_sigma == pytest.approx(2.0 / 102 * 100 * (16 / 15) ** 0.5, rel=1e-6)
    assert duty_sigma == pytest.approx(0.5 * (16 / 15) ** 0.5, rel=1e-6)


def test_plan_round_trip(tmp_path):
    oscillators = seed_table(COUNTS, DUTIES)
    plans = plan_corner("typ", [(5, oscillators), (6, oscillators)], 3)
    path = tmp_path / "plan.csv"
    write_plans(path, plans, "a test")
    plan = read_plan(path, "typ", 6, 3)
    assert plan.challenges == plans[1].challenges and plan.freq_bits == plans[1].freq_bits
    assert read_plan(path, "typ", 6, 1).challenges == plans[1].challenges[:1]


def test_missing_or_garbled_plan_fails(tmp_path):
    path = tmp_path / "plan.csv"
    oscillators = seed_table(COUNTS, DUTIES)
    write_plans(path, plan_corner("typ", [(5, oscillators), (6, oscillators)], 3), "a test")
    with pytest.raises(JudgeError):
        read_plan(path, "typ", 7, 3)
    with pytest.raises(JudgeError):
        read_plan(path, "typ", 5, 4)
    text = path.read_text()
    path.write_text(text.replace(",010,", ",01x,", 1))
    with pytest.raises(JudgeError):
        read_plan(path, "typ", 5, 3)
    with pytest.raises(FileNotFoundError):
        read_plan(tmp_path / "none.csv", "typ", 5, 3)


def test_survey_needs_every_oscillator(tmp_path):
    path = tmp_path / "survey.csv"
    rows = "".join(f"typ,1,{index},110,50.0\n" for index in range(15))
    path.write_text("corner,seed,oscillator,count,duty_pct\n" + rows)
    with pytest.raises(JudgeError):
        read_survey(path)
    path.write_text("corner,seed,oscillator,count,duty_pct\n" + rows + "typ,1,15,110,50.0\n")
    assert len(read_survey(path)[("typ", 1)]) == 16
