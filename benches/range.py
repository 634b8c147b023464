import os
import sys

import measure
import trim

# The row asks only whether the level at equal duty lies in the middle 90% of the trips at codes 0
# and 31. Both are bracketed coarsely first and narrowed only while the brackets leave the answer
# open. A sample still open at FLOOR_PCT sits on the bound, and the middles of its brackets
# decide it.
START_PCT = 0.4
FLOOR_PCT = 0.02
ENDS = (0, measure.TOP_CODE)


def brackets(work):
    """Brackets of the end trips, low to high. Late decisions near a trip can turn one inside out,
    and its two ends, both within that band of the trip, are then taken as its bracket."""
    return [tuple(sorted((work.trips[code].low, work.trips[code].high))) for code in ENDS]


def main():
    env = os.environ
    header = env["SIGNOFF_HEADER"]
    start = trim.cpu_seconds()
    window = trim.window_run(header, env, "window")
    work = trim.Characterisation(header, env, window, search=False, width_pct=START_PCT,
                                 calibration=trim.COARSE_CALIBRATION)
    for code in ENDS:
        work.add(code, fine=False)

    # NARROWING
    while True:
        work.until_done()
        verdict = measure.range_verdict(work.equal, *brackets(work))
        open_trips = [trip for trip in (work.trips[code] for code in ENDS) if trip.resolution > FLOOR_PCT]
        if verdict is not None or not open_trips:
            break
        for trip in open_trips:
            trip.resolution, trip.value = max(0.5 * trip.resolution, FLOOR_PCT), None
    trim.report("range", [work], start)

    # The row counts samples in range, which no gain changes, so the pulse gain stands here. The
    # trim bench's second window for the gain at the input would add about 45% to a sample.
    gain, equal = work.gain, work.equal
    zero, top = (work.trips[code].value for code in ENDS)
    margin = measure.range_margin(equal, zero, top) / gain
    if verdict is None:
        verdict = int(margin >= 0)
    trim.figure("gain_mv_per_pct", 1000 * gain)
    trim.figure("range_lo_pct", measure.offset_pct(equal, zero, gain))
    trim.figure("range_hi_pct", measure.offset_pct(equal, top, gain))
    trim.figure("step_pct", measure.step_pct(zero, top, gain))
    trim.figure("margin_pct", margin)
    trim.figure("resolution_pct", max(work.trips[code].width for code in ENDS) / gain)
    print(f"in_range = {verdict}")


if __name__ == "__main__":
    try:
        main()
    except (trim.BenchError, measure.TrimError, KeyError, ValueError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        sys.exit(1)
