VIORA duty path gain, linearity, frequency dependence and decisions

.param vdd=1.2
.param duty1=0.5 duty2=0.5 period1=10n period2=10n
.param code=15
.param ibias_ua=10

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias VDD IBIAS {ibias_ua*1u}
xw_ibias IBIAS 0 cap_cmim w=8u l=8u
xbias IBIAS VBP VBPC VBN VBNC VREF VDD 0 viora_bias
* signoff drops this include where the configuration lists the bias
.include spice/viora_bias.spice

* OSCILLATOR INPUTS
* Rising edges sit at 0.2 of a period, so the gate edges at whole multiples of 20 ns fall while
* both inputs are low at every duty and period used here.
vin1 IN1_SOURCE 0 PULSE(0 {vdd} {0.2*period1} 100p 100p {duty1*period1-100p} {period1})
rin1 IN1_SOURCE IN1_DRIVE 1k
xbuf_in1 IN1 IN1_DRIVE VDD 0 sg13g2_buf_2
vin2 IN2_SOURCE 0 PULSE(0 {vdd} {0.2*period2} 100p 100p {duty2*period2-100p} {period2})
rin2 IN2_SOURCE IN2_DRIVE 1k
xbuf_in2 IN2 IN2_DRIVE VDD 0 sg13g2_buf_2

* INPUT LOADS
xw_out1 IN1 0 cap_cmim w=3.6u l=3.6u
xcount1 Q1 QN1 IN1 QN1 VDD VDD 0 sg13g2_dfrbp_1
xw_out2 IN2 0 cap_cmim w=3.6u l=3.6u
xcount2 Q2 QN2 IN2 QN2 VDD VDD 0 sg13g2_dfrbp_1

* SEQUENCE
* Reset falls one 20 ns cycle before the 1 us window, the comparator clock rises 80 ns after it.
vrst RST_SOURCE 0 PULSE({vdd} 0 100n 100p 100p 1.5u 3u)
ven EN_SOURCE 0 PULSE(0 {vdd} 120n 100p 100p {1u-100p} 3u)
vcmp CMP_SOURCE 0 PULSE(0 {vdd} 1200n 100p 100p {20n-100p} 3u)
vclr CLR_SOURCE 0 PULSE({vdd} 0 1200n 100p 100p {20n-100p} 3u)
rrst RST_SOURCE RST_DRIVE 1k
ren EN_SOURCE EN_DRIVE 1k
rcmp CMP_SOURCE CMP_DRIVE 1k
rclr CLR_SOURCE CLR_DRIVE 1k
xbuf_rst RST RST_DRIVE VDD 0 sg13g2_buf_1
xbuf_en1 EN1 EN_DRIVE VDD 0 sg13g2_buf_1
xbuf_en2 EN2 EN_DRIVE VDD 0 sg13g2_buf_1
xbuf_cmp CMP CMP_DRIVE VDD 0 sg13g2_buf_1
xbuf_clr CLR CLR_DRIVE VDD 0 sg13g2_buf_1
xw_rst RST 0 cap_cmim w=2.5u l=2.5u
xw_en1 EN1 0 cap_cmim w=2.5u l=2.5u
xw_en2 EN2 0 cap_cmim w=2.5u l=2.5u
xw_cmp CMP 0 cap_cmim w=2.5u l=2.5u
xw_clr CLR 0 cap_cmim w=2.5u l=2.5u

* TRIM
vtrim0 TRIM0_SOURCE 0 {vdd*(code-2*floor(code/2))}
vtrim1 TRIM1_SOURCE 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 TRIM2_SOURCE 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 TRIM3_SOURCE 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 TRIM4_SOURCE 0 {vdd*floor(code/16)}
rtrim0 TRIM0_SOURCE TRIM0 1k
rtrim1 TRIM1_SOURCE TRIM1 1k
rtrim2 TRIM2_SOURCE TRIM2 1k
rtrim3 TRIM3_SOURCE TRIM3 1k
rtrim4 TRIM4_SOURCE TRIM4 1k

* DUTY PATH
xduty IN1 IN2 EN1 EN2 RST CMP CLR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VBPC VBN VBNC VREF DOUT VDD 0 viora_duty
xw_dout DOUT 0 cap_cmim w=2.5u l=2.5u
xlogic_in DOUT_LOGIC DOUT VDD 0 sg13g2_buf_1

.control
* RUNS
* The first six are 0.5% differences at 35, 50 and 65% in both orders, decided at code 15.
* All runs give two points for the straight-line fit, and the last compares 50 and 250 MHz.
compose first values 0.3525 0.3475 0.5025 0.4975 0.6525 0.6475 0.40 0.45 0.50
compose second values 0.3475 0.3525 0.4975 0.5025 0.6475 0.6525 0.60 0.55 0.50
let runs = 9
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
  tran 1n 1230n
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
* Fit over every point except the last run, whose periods differ.
let points = 2 * (runs - 1)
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
