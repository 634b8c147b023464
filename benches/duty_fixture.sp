* VIORA duty path fixture: supply, bias, buffered oscillator inputs with their loads, the
* sequence, the trim pins and the duty path. Included by benches/duty.sp and benches/duty_gain.sp,
* which set duty1, duty2, period1, period2, code and ibias_ua and run the transients.

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias VDD IBIAS {ibias_ua*1u}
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
