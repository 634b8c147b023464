VIORA supply power during one response, logic as synthesised kit cells

* DESIGN
.include ../spice/viora.spice
* The synthesised netlist defines viora_logic in place of the d_cosim wrapper.
.include ../build/synth/viora_logic.spice

.param tclk=20n
.param taccept='10*tclk'
.param tcompare='taccept+62*tclk'
.param tdone='taccept+63*tclk'

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0
* IBIAS comes from its own bench rail through 10 MOhm of output resistance, with the pin's wiring.
vbias_rail BIAS_RAIL 0 {vdd}
ibias BIAS_RAIL IBIAS 10u
rbias BIAS_RAIL IBIAS 10meg
xw_ibias IBIAS 0 cap_cmim w=8u l=8u

* MACRO
xviora VDD VSS IBIAS CLK RST_N START CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST
+ FREQ_BIT DUTY_BIT DONE COUNT1_0 COUNT1_1 COUNT1_2 COUNT1_3 COUNT1_4 COUNT1_5 COUNT1_6 COUNT1_7 COUNT1_8 COUNT1_9 COUNT2_0 COUNT2_1 COUNT2_2 COUNT2_3 COUNT2_4 COUNT2_5 COUNT2_6 COUNT2_7 COUNT2_8 COUNT2_9 viora

* TESTER CHANNELS
* Every input is changed at a falling CLK edge and reaches its pin through 1 kOhm with 100 ps edges.
vclk clk_source 0 pulse(0 {vdd} {tclk} 100p 100p 'tclk/2-100p' {tclk})
rclk clk_source CLK 1k
vrst rst_source 0 pwl(0 0 '3.5*tclk' 0 '3.5*tclk+100p' {vdd})
rrst rst_source RST_N 1k
vstart start_source 0 pwl(0 0 'taccept-tclk/2' 0 'taccept-tclk/2+100p' {vdd} 'taccept+tclk/2' {vdd} 'taccept+tclk/2+100p' 0)
rstart start_source START 1k
vlow low_source 0 0
vhigh high_source 0 {vdd}
* challenge 0x12 (path 1 oscillator 1, path 2 oscillator 2), TRIM 16, TEST 0
rch0 low_source CH0 1k
rch1 high_source CH1 1k
rch2 low_source CH2 1k
rch3 low_source CH3 1k
rch4 high_source CH4 1k
rch5 low_source CH5 1k
rch6 low_source CH6 1k
rch7 low_source CH7 1k
rtrim0 low_source TRIM0 1k
rtrim1 low_source TRIM1 1k
rtrim2 low_source TRIM2 1k
rtrim3 low_source TRIM3 1k
rtrim4 high_source TRIM4 1k
rtest low_source TEST 1k

* TESTER LOADS
xload_freq_bit FREQ_BIT VSS cap_cmim w=2.5u l=2.5u
xload_duty_bit DUTY_BIT VSS cap_cmim w=2.5u l=2.5u
xload_done DONE VSS cap_cmim w=2.5u l=2.5u
xload_count1_0 COUNT1_0 VSS cap_cmim w=2.5u l=2.5u
xload_count1_1 COUNT1_1 VSS cap_cmim w=2.5u l=2.5u
xload_count1_2 COUNT1_2 VSS cap_cmim w=2.5u l=2.5u
xload_count1_3 COUNT1_3 VSS cap_cmim w=2.5u l=2.5u
xload_count1_4 COUNT1_4 VSS cap_cmim w=2.5u l=2.5u
xload_count1_5 COUNT1_5 VSS cap_cmim w=2.5u l=2.5u
xload_count1_6 COUNT1_6 VSS cap_cmim w=2.5u l=2.5u
xload_count1_7 COUNT1_7 VSS cap_cmim w=2.5u l=2.5u
xload_count1_8 COUNT1_8 VSS cap_cmim w=2.5u l=2.5u
xload_count1_9 COUNT1_9 VSS cap_cmim w=2.5u l=2.5u
xload_count2_0 COUNT2_0 VSS cap_cmim w=2.5u l=2.5u
xload_count2_1 COUNT2_1 VSS cap_cmim w=2.5u l=2.5u
xload_count2_2 COUNT2_2 VSS cap_cmim w=2.5u l=2.5u
xload_count2_3 COUNT2_3 VSS cap_cmim w=2.5u l=2.5u
xload_count2_4 COUNT2_4 VSS cap_cmim w=2.5u l=2.5u
xload_count2_5 COUNT2_5 VSS cap_cmim w=2.5u l=2.5u
xload_count2_6 COUNT2_6 VSS cap_cmim w=2.5u l=2.5u
xload_count2_7 COUNT2_7 VSS cap_cmim w=2.5u l=2.5u
xload_count2_8 COUNT2_8 VSS cap_cmim w=2.5u l=2.5u
xload_count2_9 COUNT2_9 VSS cap_cmim w=2.5u l=2.5u

* PACING
* PSP103 has no voltage limiting, so a long step while the comparator and its latch regenerate
* throws them past the rails and ends in NaN. The corners of this source keep the step short
* from 0.2 to 10 ns after CMP_CLK, which comes up to a nanosecond after its CLK edge
* (compare_delay_ns).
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
+ ) td={tcompare}
rpace PACE 0 1k

* POWER
bpower power 0 v='-(i(vdd)+i(vbias_rail))*{vdd}'

* KLU runs this deck about 1.6 times faster than the default sparse solver. An average supply
* current needs no more than reltol 1e-3, which halves the run time again, and the trapezoidal
* rule needs about 40% fewer Newton iterations than gear in the whole-macro decks.
.option klu reltol=1e-3 method=trap
.save v(power) v(DONE) v(xviora.cmp_clk)
* The print step also caps the time step. At 100 ps the run takes about two thirds of the time
* at 50 ps and gives the same average within 0.3%. Longer steps stopped with timestep too small
* in mid-window (design notes).
.tran 100p 'tdone+100n'
.meas tran done_time when v(DONE)='vdd/2' rise=1
.meas tran done_ns param='done_time*1e9'
.meas tran compare_time when v(xviora.cmp_clk)='vdd/2' rise=1
.meas tran compare_delay_ns param='(compare_time-tcompare)*1e9'
.meas tran power_w avg v(power) from='taccept' to='tdone'
.meas tran response_mw param='power_w*1e3'
.end
