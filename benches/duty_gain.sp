VIORA duty path gain from two crossed transients, for the drawn duty path's own run

* The whole duty bench (benches/duty.sp) runs seven transients. The drawn path's own row is the
* gain alone, and its extracted netlist runs about 1.5 times slower than the schematic, so this
* deck takes the two transients whose four points span the same 35 to 65% range: each pump
* integrates 35% once and 65% once, so the pumps' own offset drops out of the slope.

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
compose first values 0.35 0.65
compose second values 0.65 0.35
let runs = 2
let v1 = vector(runs)
let v2 = vector(runs)

let k = 0
while k < runs
  let d1 = first[k]
  let d2 = second[k]
  alterparam duty1 = $&d1
  alterparam duty2 = $&d2
  reset
  * The save list is given after each reset, because reset drops it and every node is then kept.
  save v(xduty.v1) v(xduty.v2)
  tran 1n 1230n
  meas tran v1_end find v(xduty.v1) at=1190n
  meas tran v2_end find v(xduty.v2) at=1190n
  let v1[k] = v1_end
  let v2[k] = v2_end
  let k = k + 1
end

* GAIN
* Run 0 puts 35% on pump 1 and 65% on pump 2, run 1 the reverse. The mean of the two 65% levels
* less the mean of the two 35% levels, over 30% duty, is the least-squares slope of the four
* points. The mean of pump 1 less pump 2 at the same duty is the pumps' offset.
let high = (v2[0] + v1[1]) / 2
let low = (v1[0] + v2[1]) / 2
let gain_mv_per_pct = 1000 * (high - low) / 30
let pump_offset_mv = 1000 * ((v1[1] - v2[0]) + (v1[0] - v2[1])) / 2
print gain_mv_per_pct pump_offset_mv
.endc
