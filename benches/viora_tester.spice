.subckt viora_tester CLK RST_N START CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7 TRIM0
+ TRIM1 TRIM2 TRIM3 TRIM4 TEST FREQ_BIT DUTY_BIT DONE COUNT1_0 COUNT1_1 COUNT1_2 COUNT1_3
+ COUNT1_4 COUNT1_5 COUNT1_6 COUNT1_7 COUNT1_8 COUNT1_9 COUNT2_0 COUNT2_1 COUNT2_2 COUNT2_3 COUNT2_4 COUNT2_5
+ COUNT2_6 COUNT2_7 COUNT2_8 COUNT2_9

* MODELS
* The tester takes irreversible=2 because d_cosim instances with equal values crash ngspice.
.model tester_cosim d_cosim simulation="$ROOT/build/logic/viora_tester.so" delay=10p irreversible=2
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model tester_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* READ BACK
ain [CLK DONE FREQ_BIT DUTY_BIT COUNT1_9 COUNT1_8 COUNT1_7 COUNT1_6 COUNT1_5 COUNT1_4 COUNT1_3 COUNT1_2 COUNT1_1
+ COUNT1_0 COUNT2_9 COUNT2_8 COUNT2_7 COUNT2_6 COUNT2_5 COUNT2_4 COUNT2_3 COUNT2_2 COUNT2_1 COUNT2_0]
+ [d_clk d_done d_freq_bit d_duty_bit d_count1_9 d_count1_8 d_count1_7 d_count1_6 d_count1_5 d_count1_4 d_count1_3 d_count1_2 d_count1_1
+ d_count1_0 d_count2_9 d_count2_8 d_count2_7 d_count2_6 d_count2_5 d_count2_4 d_count2_3 d_count2_2 d_count2_1 d_count2_0] tester_in

* SEQUENCE
atester [d_clk d_done d_freq_bit d_duty_bit d_count1_9 d_count1_8 d_count1_7 d_count1_6 d_count1_5 d_count1_4 d_count1_3 d_count1_2 d_count1_1
+ d_count1_0 d_count2_9 d_count2_8 d_count2_7 d_count2_6 d_count2_5 d_count2_4 d_count2_3 d_count2_2 d_count2_1 d_count2_0]
+ [d_rst_n d_start d_test d_ch7 d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] tester_cosim

* PIN DRIVERS
aout [d_rst_n d_start d_test d_ch7 d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [a_rst_n a_start a_test a_ch7 a_ch6 a_ch5 a_ch4 a_ch3 a_ch2 a_ch1 a_ch0
+ a_trim4 a_trim3 a_trim2 a_trim1 a_trim0] tester_out
* 1 kOhm source resistance of each tester channel
rsource_rst_n a_rst_n RST_N 1k
rsource_start a_start START 1k
rsource_test a_test TEST 1k
rsource_ch7 a_ch7 CH7 1k
rsource_ch6 a_ch6 CH6 1k
rsource_ch5 a_ch5 CH5 1k
rsource_ch4 a_ch4 CH4 1k
rsource_ch3 a_ch3 CH3 1k
rsource_ch2 a_ch2 CH2 1k
rsource_ch1 a_ch1 CH1 1k
rsource_ch0 a_ch0 CH0 1k
rsource_trim4 a_trim4 TRIM4 1k
rsource_trim3 a_trim3 TRIM3 1k
rsource_trim2 a_trim2 TRIM2 1k
rsource_trim1 a_trim1 TRIM1 1k
rsource_trim0 a_trim0 TRIM0 1k

.ends viora_tester
