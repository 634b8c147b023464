import os
import sys

import measure
import trim

# The range row reads the trips at codes 0 and 31 against a 5% margin, so they are bracketed to
# 0.1% duty, and the middle trip to half that.
WIDTH_PCT = 0.1
MIDDLE_STEP_PCT = 0.05


def main():
    env = os.environ
    header = env["SIGNOFF_HEADER"]
    start = trim.cpu_seconds()
    window = trim.window_run(header, env, "window")
    work = trim.Characterisation(header, env, window, search=False, width_pct=WIDTH_PCT,
                                 calibration=trim.COARSE_CALIBRATION)
    work.add(16, fine=True, resolution=MIDDLE_STEP_PCT)
    for code in (0, 15, 31):
        work.add(code, fine=False)
    work.until_done()
    trips = {code: trip.value for code, trip in work.trips.items()}
    gain, equal = work.gain, work.equal
    trim.report("range", [work], start)

    # The untrimmed path sits between codes 15 and 16, the middle of the offset-binary range.
    untrimmed = measure.offset_pct(equal, 0.5 * (trips[15] + trips[16]), gain)
    low = measure.offset_pct(equal, trips[0], gain)
    high = measure.offset_pct(equal, trips[31], gain)

    trim.figure("gain_mv_per_pct", 1000 * gain)
    trim.figure("untrimmed_signed_pct", untrimmed)
    trim.figure("untrimmed_pct", abs(untrimmed))
    trim.figure("range_lo_pct", low)
    trim.figure("range_hi_pct", high)
    trim.figure("step_pct", measure.step_pct(trips[0], trips[31], gain))
    trim.figure("resolution_pct", max(trip.width for trip in work.trips.values()) / gain)
    print(f"in_range = {measure.in_range(untrimmed, low, high)}")


if __name__ == "__main__":
    try:
        main()
    except (trim.BenchError, measure.TrimError, KeyError, ValueError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        sys.exit(1)
