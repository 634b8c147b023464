* a small extracted cell: two shorted dummies, one on a continuation line
.subckt cell A B VDD VSS
X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 VSS VSS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.3n ps=1.5m w=0.5u l=0.5u
X2 VDD VDD
+ VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X3 A VSS cap_cmim l=10u w=10u
X4 B B B VSS sg13_lv_nmos w=0.5u l=0.13u
C0 A B 1.2e-16
C1 A A 3e-17
.ends cell
