* VIORA duty path fixture: supply, bias, buffered oscillator inputs with their loads, the
* sequence, the trim pins and the duty path. Included by benches/duty.sp and benches/duty_gain.sp,
* which set duty1, duty2, period1, period2, code and ibias_ua and run the transients.

* SUPPLY AND BIAS
* IBIAS comes from its own bench rail through 10 MOhm of output resistance, with the pin's wiring.
vdd VDD 0 {vdd}
vbias_rail BIAS_RAIL 0 {vdd}
ibias BIAS_RAIL IBIAS {ibias_ua*1u}
rbias BIAS_RAIL IBIAS 10meg
xw_ibias IBIAS 0 cap_cmim w=8u l=8u
xbias IBIAS VBP VBPC VBN VBNC VREF VDD 0 viora_bias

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

* PACING
* PSP103 has no voltage limiting, so a long step while the comparator and its latch regenerate
* throws them past the rails and ends in NaN. The corners of this source keep the step short
* from 0.2 to 10 ns after the comparator clock, which its buffer delays by up to a nanosecond.
vpace PACE 0 PWL(0.200n 0 0.325n 0.1 0.450n 0 0.575n 0.1 0.700n 0 0.825n 0.1 0.950n 0 1.075n 0.1
+ 1.200n 0 1.325n 0.1 1.450n 0 1.575n 0.1 1.700n 0 1.825n 0.1 1.950n 0 2.075n 0.1
+ 2.200n 0 2.325n 0.1 2.450n 0 2.575n 0.1 2.700n 0 2.825n 0.1 2.950n 0 3.075n 0.1
+ 3.200n 0 3.325n 0.1 3.450n 0 3.575n 0.1 3.700n 0 3.825n 0.1 3.950n 0 4.075n 0.1
+ 4.200n 0 4.325n 0.1 4.450n 0 4.575n 0.1 4.700n 0 4.825n 0.1 4.950n 0 5.075n 0.1
+ 5.200n 0 5.325n 0.1 5.450n 0 5.575n 0.1 5.700n 0 5.825n 0.1 5.950n 0 6.075n 0.1
+ 6.200n 0 6.325n 0.1 6.450n 0 6.575n 0.1 6.700n 0 6.825n 0.1 6.950n 0 7.075n 0.1
+ 7.200n 0 7.325n 0.1 7.450n 0 7.575n 0.1 7.700n 0 7.825n 0.1 7.950n 0 8.075n 0.1
+ 8.200n 0 8.325n 0.1 8.450n 0 8.575n 0.1 8.700n 0 8.825n 0.1 8.950n 0 9.075n 0.1
+ 9.200n 0 9.325n 0.1 9.450n 0 9.575n 0.1 9.700n 0 9.825n 0.1 9.950n 0 10.075n 0.1
+ 10.200n 0 10.325n 0.1 10.450n 0 10.575n 0.1 10.700n 0 10.825n 0.1 10.950n 0 11.075n 0.1
+ ) td=1200n
rpace PACE 0 1k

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

* INTEGRATION
* The trapezoidal rule runs a transient in about a sixth less time than the header's gear, with
* the gain alike to 0.02%.
.option method=trap
