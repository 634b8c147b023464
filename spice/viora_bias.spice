.subckt viora_bias IBIAS VBP VBPC VBN VBNC VREF VDD VSS

* NMOS REFERENCE
* IBIAS drops across rn1, so VBNC sits above VBN and the sink devices here and in the pumps see the
* same drain voltage. This wide-swing cascode has no loop of its own and needs no start-up.
xrn1 IBIAS VBN VSS rppd w=0.5u l=20u                     $ 10 kohm, 0.1 V at 10 uA
xmn0 nref VBN VSS VSS sg13_lv_nmos w=15u l=12u ng=5      $ five pump sink units, 10 uA
xmnc0 VBN IBIAS nref VSS sg13_lv_nmos w=20u l=1u ng=5    $ five pump cascode units
* The filter to VBNC carries no current, so an NMOS in triode serves as its resistor.
xmn_filter VBNC VDD IBIAS VSS sg13_lv_nmos w=0.3u l=2u   $ tens of kohm with the VBNC decoupling

* PMOS REFERENCE
xmn1 nleg VBN VSS VSS sg13_lv_nmos w=6u l=12u ng=2       $ two sink units, 4 uA
xmnc1 VBPC VBNC nleg VSS sg13_lv_nmos w=8u l=1u ng=2
xrp1 VBP VBPC VSS rppd w=0.5u l=20u                      $ 40 mV at 4 uA, enough for the weak-inversion cascode
xmp0 pref VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=2        $ two pump source units
xmpc0 VBP VBPC pref VDD sg13_lv_pmos w=16u l=1u ng=2

* VREF
* The pumps park their off current on VREF, so the divider is kept near 19 kohm and decoupled.
xrv1 VDD vr1 VSS rppd w=0.5u l=36u
xrv2 vr1 VREF VSS rppd w=0.5u l=36u
xrv3 VREF vr2 VSS rppd w=0.5u l=36u
xrv4 vr2 VSS VSS rppd w=0.5u l=36u
xcv VREF VSS cap_cmim w=36u l=36u                        $ 2 pF

* DECOUPLING
* The pump switches kick the cascode and mirror gates through their overlap capacitance (12 mV
* on VBNC at every input edge at fast), and the reference behind them has a high impedance.
xcd_vbn VBN VSS cap_cmim w=18u l=18u                     $ 0.5 pF each
xcd_vbnc VBNC VSS cap_cmim w=18u l=18u
xcd_vbp VBP VDD cap_cmim w=18u l=18u
xcd_vbpc VBPC VDD cap_cmim w=18u l=18u
.ends viora_bias
