import pytest

from measure import JudgeError, Reference, Response, judge, parse_tester, response_faults, trim_search

LOG = """\
tester: response kind=trim ch=33 trim=16 done_ns=1400 cycles=64 freq_bit=0 duty_bit=1 count1=110 count2=110
tester: trim code=16
tester: response kind=challenge ch=35 trim=16 done_ns=2700 cycles=64 freq_bit=1 duty_bit=0 count1=112 count2=108
tester: finished
"""


def challenge(freq_bit, duty_bit):
    return parse_tester(LOG.replace("freq_bit=1 duty_bit=0", f"freq_bit={freq_bit} duty_bit={duty_bit}"))[0][1]


def test_parse_known_log():
    responses, code = parse_tester(LOG)
    assert code == 16
    assert [(r.kind, r.path1, r.path2) for r in responses] == [("trim", 3, 3), ("challenge", 3, 5)]
    assert responses[1].count1 == 112 and responses[1].count2 == 108


def test_tester_line_after_progress_report():
    log = LOG.replace("tester: trim code", " Reference value :  1.47e-06tester: trim code")
    assert parse_tester(log)[1] == 16


@pytest.mark.parametrize("log", [
    LOG.replace("tester: finished\n", ""),
    LOG.replace("tester: trim code=16\n", ""),
    LOG.replace("duty_bit=0", "duty_bit=x"),
    LOG.replace(" count2=108", ""),
    LOG.replace(" cycles=64", "", 1),
    LOG.replace("cycles=64", "cycles=6x", 1),
    LOG.replace("trim code=16", "trim code=40"),
    LOG + "tester: something else\n",
])
def test_garbled_or_missing_log_fails(log):
    with pytest.raises(JudgeError):
        parse_tester(log)


def test_right_bits_in_both_orders():
    fast, slow = Reference(3, 113, 50.2), Reference(5, 110, 49.1)
    verdicts = judge(challenge(1, 1), fast, slow)
    assert [(v.checked, v.wrong) for v in verdicts] == [(True, False), (True, False)]
    swapped = parse_tester(LOG.replace("ch=35", "ch=53").replace("freq_bit=1 duty_bit=0", "freq_bit=0 duty_bit=0"))[0][1]
    verdicts = judge(swapped, slow, fast)
    assert [(v.expected, v.wrong) for v in verdicts] == [(0, False), (0, False)]


def test_swapped_sign_is_wrong():
    verdicts = judge(challenge(0, 0), Reference(3, 113, 50.2), Reference(5, 110, 49.1))
    assert [v.wrong for v in verdicts] == [True, True]


def test_thresholds_are_exclusive():
    verdicts = judge(challenge(0, 0), Reference(3, 112, 50.0), Reference(5, 110, 49.5))
    assert [v.checked for v in verdicts] == [False, False]
    verdicts = judge(challenge(0, 0), Reference(3, 113, 50.0), Reference(5, 110, 49.4))
    assert [v.checked for v in verdicts] == [True, True]


def test_references_of_another_pair_fail():
    with pytest.raises(JudgeError):
        judge(challenge(1, 0), Reference(5, 110, 49.1), Reference(3, 113, 50.2))


def test_trim_search_keeps_largest_code_with_bit_one():
    trip = 21.3  # codes below give DUTY_BIT = 1
    decisions = {code: int(code < trip) for code in range(32)}
    assert trim_search(decisions) == 21
    assert trim_search({code: 0 for code in range(32)}) == 0
    assert trim_search({code: 1 for code in range(32)}) == 31


def test_trim_search_needs_every_trial():
    with pytest.raises(JudgeError):
        trim_search({16: 1})


def response(path1, path2, cycles, count1, count2):
    return Response("challenge", path1, path2, 16, 1400.0, cycles, 0, 0, count1, count2)


def test_response_of_64_cycles_and_one_count_apart_passes():
    assert response_faults([response(3, 3, 64, 110, 111), response(3, 3, 64, 111, 110),
                            response(3, 5, 64, 120, 100)]) == []


@pytest.mark.parametrize("cycles", [63, 65, 128, 32])
def test_response_of_other_length_fails(cycles):
    faults = response_faults([response(3, 5, 64, 110, 108), response(3, 5, cycles, 110, 108)])
    assert len(faults) == 1 and "response 2" in faults[0] and f"{cycles} CLK cycles" in faults[0]


@pytest.mark.parametrize("counts", [(110, 112), (112, 110), (197, 205), (204, 186)])
def test_one_ring_two_counts_apart_fails_in_both_orders(counts):
    faults = response_faults([response(7, 7, 64, *counts)])
    assert len(faults) == 1 and f"counted {counts[0]} and {counts[1]}" in faults[0]
