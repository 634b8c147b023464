import os
import sys
from pathlib import Path

import measure
import trim


def main():
    env = os.environ
    header = env["SIGNOFF_HEADER"]
    first = trim.first_run(header, env, tester=False)
    gain, equal = first["gain"], first["equal"]
    trips, lags, widths, _, points = trim.characterise(header, env, first, [0, 15, 16, 31])
    print(f"range bench: {points} time points", file=sys.stderr)

    # The untrimmed path sits between codes 15 and 16, the middle of the offset-binary range.
    untrimmed = measure.offset_pct(equal, 0.5 * (trips[15] + trips[16]), gain)
    low = measure.offset_pct(equal, trips[0], gain)
    high = measure.offset_pct(equal, trips[31], gain)

    trim.figure("gain_mv_per_pct", 1000 * gain)
    trim.figure("untrimmed_signed_pct", untrimmed)
    trim.figure("untrimmed_pct", abs(untrimmed))
    trim.figure("range_lo_pct", low)
    trim.figure("range_hi_pct", high)
    trim.figure("lag_pct", measure.worst(lags.values()) / gain)
    trim.figure("resolution_pct", max(widths.values()) / gain)
    print(f"in_range = {measure.in_range(untrimmed, low, high)}")


if __name__ == "__main__":
    try:
        main()
    except (trim.BenchError, measure.TrimError, KeyError, ValueError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        sys.exit(1)
