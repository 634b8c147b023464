VIORA duty path gain, linearity, frequency dependence and decisions

.param vdd=1.2
.param duty1=0.5 duty2=0.5 period1=10n period2=10n
.param code=15
.param ibias_ua=10

* The fixture of both duty decks, then the bias, which signoff drops where the configuration
* lists it.
.include benches/duty_fixture.sp
.include spice/viora_bias.spice


.control
* RUNS
* The first six are 0.5% differences at 35, 50 and 65% in both orders, decided at code 15, and
* their twelve points give the straight line. The last compares 50 and 250 MHz.
compose first values 0.3525 0.3475 0.5025 0.4975 0.6525 0.6475 0.50
compose second values 0.3475 0.3525 0.4975 0.5025 0.6475 0.6525 0.50
let runs = 7
let decisions = 6
let duties = vector(2 * runs)
let volts = vector(2 * runs)
let wrong = vector(decisions)

let k = 0
while k < runs
  let d1 = first[k]
  let d2 = second[k]
  alterparam duty1 = $&d1
  alterparam duty2 = $&d2
  if k = runs - 1
    alterparam period1 = 20n
    alterparam period2 = 4n
  end
  reset
  * The save list is given after each reset, because reset drops it and every node is then kept.
  save v(xduty.v1) v(xduty.v2) v(dout) v(vdd)
  * A 0.5 ns step limit keeps Newton from diverging behind the fast input edges, where 1 ns
  * steps stopped two transients at fast in mid-window (design notes).
  tran 1n 1230n 0 0.5n
  meas tran v1_end find v(xduty.v1) at=1190n
  meas tran v2_end find v(xduty.v2) at=1190n
  meas tran dout_level find v(dout) at=1210n
  let duties[2 * k] = 100 * d1
  let duties[2 * k + 1] = 100 * d2
  let volts[2 * k] = v1_end
  let volts[2 * k + 1] = v2_end
  if k < decisions
    let expected = d1 gt d2
    let decided = dout_level gt v(vdd)[0] / 2
    let wrong[k] = expected ne decided
  end
  if k = runs - 1
    let shift_volts = v2_end - v1_end
  end
  let k = k + 1
end

* STRAIGHT LINE
* Each pump integrates 35, 50 and 65% twice, so the pumps' own offset drops out of the slope.
let points = 2 * decisions
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < points
  let sx = sx + duties[k]
  let sy = sy + volts[k]
  let sxx = sxx + duties[k] * duties[k]
  let sxy = sxy + duties[k] * volts[k]
  let k = k + 1
end
let slope = (points * sxy - sx * sy) / (points * sxx - sx * sx)
let offset = (sy - slope * sx) / points
let linearity_pct = 0
let k = 0
while k < points
  let deviation = abs(volts[k] - offset - slope * duties[k]) / slope
  if deviation gt linearity_pct
    let linearity_pct = deviation
  end
  let k = k + 1
end

let wrong_decisions = 0
let k = 0
while k < decisions
  let wrong_decisions = wrong_decisions + wrong[k]
  let k = k + 1
end
let gain_mv_per_pct = 1000 * slope
let freq_shift_pct = shift_volts / slope
print gain_mv_per_pct wrong_decisions linearity_pct freq_shift_pct
.endc
