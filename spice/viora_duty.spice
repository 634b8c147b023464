.subckt viora_pump IN EN RST VBP VBPC VBN VBNC VREF OUT VDD VSS

* STEERING GATES
* up_n = !(IN & EN) and dn = !IN & EN, near minimum size for a light load on the selector
xmp_upa up_n IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmp_upb up_n EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_upa up_n IN up_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmn_upb up_s EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp_up up up_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_up up up_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp_enn en_n EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_enn en_n EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp_dna dn_s IN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmp_dnb dn en_n dn_s VDD sg13_lv_pmos w=1u l=0.13u
xmn_dna dn IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmn_dnb dn en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp_dnn dn_n dn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_dnn dn_n dn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SOURCE
* The off current goes to VREF, so the cascode drain swings only between VREF and OUT. Its
* capacitance is shared with the cap at every edge, which is why the switches are minimum size.
xmp_src src VBP VDD VDD sg13_lv_pmos w=4u l=4u             $ 2 uA, 0.5% sigma against the shared reference
xmp_srcc src_d VBPC src VDD sg13_lv_pmos w=8u l=1u         $ weak inversion, saturated with 0.32 V across the pair
xmp_srcon OUT up_n src_d VDD sg13_lv_pmos w=0.3u l=0.13u
xmp_srcoff VREF up src_d VDD sg13_lv_pmos w=0.3u l=0.13u

* SINK
xmn_snk snk VBN VSS VSS sg13_lv_nmos w=3u l=12u            $ 2 uA, 0.6% sigma, strong inversion for matching
xmn_snkc snk_d VBNC snk VSS sg13_lv_nmos w=4u l=1u         $ weak inversion for headroom
xmn_snkon OUT dn snk_d VSS sg13_lv_nmos w=0.3u l=0.13u
xmn_snkoff VREF dn_n snk_d VSS sg13_lv_nmos w=0.3u l=0.13u

* RESET
xmp_rstn rst_n RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_rstn rst_n RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmn_rst OUT RST VREF VSS sg13_lv_nmos w=8u l=0.5u          $ 0.5 um for a lower threshold, settles within 60 ns at slow_cold
xmp_rst OUT rst_n VREF VDD sg13_lv_pmos w=8u l=0.5u

xcint OUT VSS cap_cmim w=49u l=49u                          $ 3.6 pF, 11 mV per 1% duty at 2 uA
.ends viora_pump

.subckt viora_cmp INP INN CLK CLR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT VDD VSS

* STRONGARM
xmn_tail tail CLK VSS VSS sg13_lv_nmos w=3u l=0.5u         $ limits the pair current so the trim weight varies less
xmn_inp intp INP tail VSS sg13_lv_nmos w=48u l=1u          $ long channel for a low threshold, 0.6 mV offset sigma
xmn_inn intn INN tail VSS sg13_lv_nmos w=48u l=1u
xmn_latp outn outp intp VSS sg13_lv_nmos w=1u l=0.13u
xmn_latn outp outn intn VSS sg13_lv_nmos w=1u l=0.13u
xmp_latp outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u
xmp_latn outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u
xmp_prep outn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmp_pren outp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmp_preip intp CLK VDD VDD sg13_lv_pmos w=2u l=0.13u          $ restores the 220 fF node between decisions
xmp_prein intn CLK VDD VDD sg13_lv_pmos w=2u l=0.13u

* INTEGRATING NODE LOAD
* With the trim units and about 70 fF of drawn wiring the integrating nodes carry about 220 fF
* each, so that one 0.5 by 0.5 um unit moves the trip by about 0.1% duty at slow_cold, where the
* step is smallest. The wide pair keeps the 0.32 V decision within 10 ns.
xcf_p intp VSS cap_cmim w=9u l=9u                           $ 122 fF; 150 fF left the range at slow_cold short
xcf_n intn VSS cap_cmim w=9u l=9u

* TRIM DRIVERS
* Every unit takes its channel charge through its driver while the node falls, so a weak
* driver lets the source and drain follow and shortens the bit. Each side has its own final
* inverter, 0.5 um wide for every unit it drives, so that every bit loses the same share.
xmp_t0 trim0_n TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_t0 trim0_n TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp_ti0 trim0_i TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_ti0 trim0_i TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp_tb0 trim0_b trim0_i VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_tb0 trim0_b trim0_i VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp_t1 trim1_n TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmn_t1 trim1_n TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmp_ti1 trim1_i TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_ti1 trim1_i TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp_tb1 trim1_b trim1_i VDD VDD sg13_lv_pmos w=1u l=0.13u
xmn_tb1 trim1_b trim1_i VSS VSS sg13_lv_nmos w=1u l=0.13u
xmp_t2 trim2_n TRIM2 VDD VDD sg13_lv_pmos w=2u l=0.13u
xmn_t2 trim2_n TRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmp_ti2 trim2_i TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_ti2 trim2_i TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp_tb2 trim2_b trim2_i VDD VDD sg13_lv_pmos w=2u l=0.13u
xmn_tb2 trim2_b trim2_i VSS VSS sg13_lv_nmos w=2u l=0.13u
xmp_t3 trim3_n TRIM3 VDD VDD sg13_lv_pmos w=4u l=0.13u
xmn_t3 trim3_n TRIM3 VSS VSS sg13_lv_nmos w=4u l=0.13u
xmp_ti3 trim3_i TRIM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_ti3 trim3_i TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp_tb3 trim3_b trim3_i VDD VDD sg13_lv_pmos w=4u l=0.13u
xmn_tb3 trim3_b trim3_i VSS VSS sg13_lv_nmos w=4u l=0.13u
xmp_t4 trim4_n TRIM4 VDD VDD sg13_lv_pmos w=8u l=0.13u
xmn_t4 trim4_n TRIM4 VSS VSS sg13_lv_nmos w=8u l=0.13u
xmp_ti4 trim4_i TRIM4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_ti4 trim4_i TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp_tb4 trim4_b trim4_i VDD VDD sg13_lv_pmos w=8u l=0.13u
xmn_tb4 trim4_b trim4_i VSS VSS sg13_lv_nmos w=8u l=0.13u

* TRIM UNITS
* A unit is an NMOS capacitor whose source and drain are driven. At VSS it inverts under the
* precharged node and loads it, at VDD it stays off. A set bit loads the INP side, so a higher
* code makes DOUT = 1 less likely. The 0.5 by 0.5 um unit has about 1% capacitance sigma.

xmc_0p0 trim0_n intp trim0_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_0n0 trim0_b intn trim0_b VSS sg13_lv_nmos w=0.5u l=0.5u

xmc_1p0 trim1_n intp trim1_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_1p1 trim1_n intp trim1_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_1n0 trim1_b intn trim1_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_1n1 trim1_b intn trim1_b VSS sg13_lv_nmos w=0.5u l=0.5u

xmc_2p0 trim2_n intp trim2_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_2p1 trim2_n intp trim2_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_2p2 trim2_n intp trim2_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_2p3 trim2_n intp trim2_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_2n0 trim2_b intn trim2_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_2n1 trim2_b intn trim2_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_2n2 trim2_b intn trim2_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_2n3 trim2_b intn trim2_b VSS sg13_lv_nmos w=0.5u l=0.5u

xmc_3p0 trim3_n intp trim3_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3p1 trim3_n intp trim3_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3p2 trim3_n intp trim3_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3p3 trim3_n intp trim3_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3p4 trim3_n intp trim3_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3p5 trim3_n intp trim3_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3p6 trim3_n intp trim3_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3p7 trim3_n intp trim3_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3n0 trim3_b intn trim3_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3n1 trim3_b intn trim3_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3n2 trim3_b intn trim3_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3n3 trim3_b intn trim3_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3n4 trim3_b intn trim3_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3n5 trim3_b intn trim3_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3n6 trim3_b intn trim3_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_3n7 trim3_b intn trim3_b VSS sg13_lv_nmos w=0.5u l=0.5u

xmc_4p0 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p1 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p2 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p3 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p4 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p5 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p6 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p7 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p8 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p9 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p10 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p11 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p12 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p13 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p14 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4p15 trim4_n intp trim4_n VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n0 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n1 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n2 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n3 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n4 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n5 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n6 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n7 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n8 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n9 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n10 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n11 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n12 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n13 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n14 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u
xmc_4n15 trim4_b intn trim4_b VSS sg13_lv_nmos w=0.5u l=0.5u

* SR LATCH
* q = nand3(outn, qb, VDD) and qb = nand3(outp, q, clr_n), so both StrongARM outputs see the same load
xmp_clr clr_n CLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_clr clr_n CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp_qa q outn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmp_qb q qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_qa q outn q_s1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmn_qb q_s1 qb q_s2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmn_qc q_s2 VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp_qba qb outp VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmp_qbb qb q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmp_qbc qb clr_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn_qba qb outp qb_s1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmn_qbb qb_s1 q qb_s2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmn_qbc qb_s2 clr_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp_out DOUT qb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmn_out DOUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends viora_cmp

.subckt viora_duty IN1 IN2 EN1 EN2 RST CMP CLR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VBPC VBN VBNC VREF DOUT VDD VSS
xpump1 IN1 EN1 RST VBP VBPC VBN VBNC VREF v1 VDD VSS viora_pump
xpump2 IN2 EN2 RST VBP VBPC VBN VBNC VREF v2 VDD VSS viora_pump
xcmp v1 v2 CMP CLR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT VDD VSS viora_cmp
.ends viora_duty
