.subckt viora_logic CLK RST_N START TEST CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7
+ OSC1 OSC2 CMP_OUT EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8
+ EN9 EN10 EN11 EN12 EN13 EN14 EN15 SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4
+ SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12 SEL1_13 SEL1_14 SEL1_15 SEL2_0
+ SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12
+ SEL2_13 SEL2_14 SEL2_15 GATE1 GATE2 PUMP_RST CMP_CLK CMP_CLR FREQ_BIT DUTY_BIT DONE COUNT1_0
+ COUNT1_1 COUNT1_2 COUNT1_3 COUNT1_4 COUNT1_5 COUNT1_6 COUNT1_7 COUNT1_8 COUNT1_9 COUNT2_0 COUNT2_1 COUNT2_2
+ COUNT2_3 COUNT2_4 COUNT2_5 COUNT2_6 COUNT2_7 COUNT2_8 COUNT2_9 VDD VSS

* BRIDGE MODELS
* d_cosim and the bridges default to 1 ns of delay, so every delay is given here.
.model logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/viora_logic.vvp"] delay=10p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* OSC2 enters 90 ps after OSC1. With one ring on both paths the two inputs otherwise change a few
* picoseconds apart, and d_cosim then dropped a GATE output whole while the counters inside the
* co-simulation counted right (design notes). Both edges of GATE2 move alike, so pump 2 still
* integrates whole cycles.
.model logic_in_osc2 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* INPUTS
ain [CLK RST_N START TEST CH7 CH6 CH5 CH4 CH3 CH2 CH1 CH0
+ OSC1 CMP_OUT]
+ [d_clk d_rst_n d_start d_test d_ch7 d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0
+ d_osc1 d_cmp_out] logic_in
aosc2 [OSC2] [d_osc2] logic_in_osc2

* COUNTER LOAD
* Each path clocks four flops in the synthesised logic (about 11 fF), which the bridges lack.
xload_osc1 osc1_load OSC1 VDD VSS sg13g2_inv_4
xload_osc2 osc2_load OSC2 VDD VSS sg13g2_inv_4

* SEQUENCER
alogic [d_clk d_rst_n d_start d_test d_ch7 d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0
+ d_osc1 d_osc2 d_cmp_out]
+ [d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4
+ d_en3 d_en2 d_en1 d_en0 d_sel1_15 d_sel1_14 d_sel1_13 d_sel1_12 d_sel1_11 d_sel1_10 d_sel1_9 d_sel1_8
+ d_sel1_7 d_sel1_6 d_sel1_5 d_sel1_4 d_sel1_3 d_sel1_2 d_sel1_1 d_sel1_0 d_sel2_15 d_sel2_14 d_sel2_13 d_sel2_12
+ d_sel2_11 d_sel2_10 d_sel2_9 d_sel2_8 d_sel2_7 d_sel2_6 d_sel2_5 d_sel2_4 d_sel2_3 d_sel2_2 d_sel2_1 d_sel2_0
+ d_gate1 d_gate2 d_pump_rst d_cmp_clk d_cmp_clr d_freq_bit d_duty_bit d_done d_count1_9 d_count1_8 d_count1_7 d_count1_6
+ d_count1_5 d_count1_4 d_count1_3 d_count1_2 d_count1_1 d_count1_0 d_count2_9 d_count2_8 d_count2_7 d_count2_6 d_count2_5 d_count2_4
+ d_count2_3 d_count2_2 d_count2_1 d_count2_0] logic_vvp

* OUTPUTS
aout [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11
+ d_en12 d_en13 d_en14 d_en15 d_sel1_0 d_sel1_1 d_sel1_2 d_sel1_3 d_sel1_4 d_sel1_5 d_sel1_6 d_sel1_7
+ d_sel1_8 d_sel1_9 d_sel1_10 d_sel1_11 d_sel1_12 d_sel1_13 d_sel1_14 d_sel1_15 d_sel2_0 d_sel2_1 d_sel2_2 d_sel2_3
+ d_sel2_4 d_sel2_5 d_sel2_6 d_sel2_7 d_sel2_8 d_sel2_9 d_sel2_10 d_sel2_11 d_sel2_12 d_sel2_13 d_sel2_14 d_sel2_15
+ d_gate1 d_gate2 d_pump_rst d_cmp_clk d_cmp_clr]
+ [a_en0 a_en1 a_en2 a_en3 a_en4 a_en5 a_en6 a_en7 a_en8 a_en9 a_en10 a_en11
+ a_en12 a_en13 a_en14 a_en15 a_sel1_0 a_sel1_1 a_sel1_2 a_sel1_3 a_sel1_4 a_sel1_5 a_sel1_6 a_sel1_7
+ a_sel1_8 a_sel1_9 a_sel1_10 a_sel1_11 a_sel1_12 a_sel1_13 a_sel1_14 a_sel1_15 a_sel2_0 a_sel2_1 a_sel2_2 a_sel2_3
+ a_sel2_4 a_sel2_5 a_sel2_6 a_sel2_7 a_sel2_8 a_sel2_9 a_sel2_10 a_sel2_11 a_sel2_12 a_sel2_13 a_sel2_14 a_sel2_15
+ a_gate1 a_gate2 a_pump_rst a_cmp_clk a_cmp_clr] logic_out
abits [d_freq_bit d_duty_bit d_done d_count1_0 d_count1_1 d_count1_2 d_count1_3 d_count1_4 d_count1_5 d_count1_6 d_count1_7 d_count1_8
+ d_count1_9 d_count2_0 d_count2_1 d_count2_2 d_count2_3 d_count2_4 d_count2_5 d_count2_6 d_count2_7 d_count2_8 d_count2_9]
+ [FREQ_BIT DUTY_BIT DONE COUNT1_0 COUNT1_1 COUNT1_2 COUNT1_3 COUNT1_4 COUNT1_5 COUNT1_6 COUNT1_7 COUNT1_8
+ COUNT1_9 COUNT2_0 COUNT2_1 COUNT2_2 COUNT2_3 COUNT2_4 COUNT2_5 COUNT2_6 COUNT2_7 COUNT2_8 COUNT2_9] logic_out

* DRIVERS
* EN and SEL hold still through a response, so a resistor of about the kit buffer's output
* resistance stands in for it (sg13g2_buf_1 at typical: 0.95 kohm pulling low, 1.74 kohm pulling
* high). The 48 buffers took 30% of the macro deck's time (design notes).
rdrv_en0 EN0 a_en0 1.5k
rdrv_en1 EN1 a_en1 1.5k
rdrv_en2 EN2 a_en2 1.5k
rdrv_en3 EN3 a_en3 1.5k
rdrv_en4 EN4 a_en4 1.5k
rdrv_en5 EN5 a_en5 1.5k
rdrv_en6 EN6 a_en6 1.5k
rdrv_en7 EN7 a_en7 1.5k
rdrv_en8 EN8 a_en8 1.5k
rdrv_en9 EN9 a_en9 1.5k
rdrv_en10 EN10 a_en10 1.5k
rdrv_en11 EN11 a_en11 1.5k
rdrv_en12 EN12 a_en12 1.5k
rdrv_en13 EN13 a_en13 1.5k
rdrv_en14 EN14 a_en14 1.5k
rdrv_en15 EN15 a_en15 1.5k
rdrv_sel1_0 SEL1_0 a_sel1_0 1.5k
rdrv_sel1_1 SEL1_1 a_sel1_1 1.5k
rdrv_sel1_2 SEL1_2 a_sel1_2 1.5k
rdrv_sel1_3 SEL1_3 a_sel1_3 1.5k
rdrv_sel1_4 SEL1_4 a_sel1_4 1.5k
rdrv_sel1_5 SEL1_5 a_sel1_5 1.5k
rdrv_sel1_6 SEL1_6 a_sel1_6 1.5k
rdrv_sel1_7 SEL1_7 a_sel1_7 1.5k
rdrv_sel1_8 SEL1_8 a_sel1_8 1.5k
rdrv_sel1_9 SEL1_9 a_sel1_9 1.5k
rdrv_sel1_10 SEL1_10 a_sel1_10 1.5k
rdrv_sel1_11 SEL1_11 a_sel1_11 1.5k
rdrv_sel1_12 SEL1_12 a_sel1_12 1.5k
rdrv_sel1_13 SEL1_13 a_sel1_13 1.5k
rdrv_sel1_14 SEL1_14 a_sel1_14 1.5k
rdrv_sel1_15 SEL1_15 a_sel1_15 1.5k
rdrv_sel2_0 SEL2_0 a_sel2_0 1.5k
rdrv_sel2_1 SEL2_1 a_sel2_1 1.5k
rdrv_sel2_2 SEL2_2 a_sel2_2 1.5k
rdrv_sel2_3 SEL2_3 a_sel2_3 1.5k
rdrv_sel2_4 SEL2_4 a_sel2_4 1.5k
rdrv_sel2_5 SEL2_5 a_sel2_5 1.5k
rdrv_sel2_6 SEL2_6 a_sel2_6 1.5k
rdrv_sel2_7 SEL2_7 a_sel2_7 1.5k
rdrv_sel2_8 SEL2_8 a_sel2_8 1.5k
rdrv_sel2_9 SEL2_9 a_sel2_9 1.5k
rdrv_sel2_10 SEL2_10 a_sel2_10 1.5k
rdrv_sel2_11 SEL2_11 a_sel2_11 1.5k
rdrv_sel2_12 SEL2_12 a_sel2_12 1.5k
rdrv_sel2_13 SEL2_13 a_sel2_13 1.5k
rdrv_sel2_14 SEL2_14 a_sel2_14 1.5k
rdrv_sel2_15 SEL2_15 a_sel2_15 1.5k

* The pump and comparator controls switch inside a response and keep the kit's buffers.
xbuf_gate1 GATE1 a_gate1 VDD VSS sg13g2_buf_1
xbuf_gate2 GATE2 a_gate2 VDD VSS sg13g2_buf_1
xbuf_pump_rst PUMP_RST a_pump_rst VDD VSS sg13g2_buf_1
* The comparator clock drives the StrongARM tail and precharge devices, so it gets a stronger buffer.
xbuf_cmp_clk CMP_CLK a_cmp_clk VDD VSS sg13g2_buf_4
xbuf_cmp_clr CMP_CLR a_cmp_clr VDD VSS sg13g2_buf_1

.ends viora_logic
