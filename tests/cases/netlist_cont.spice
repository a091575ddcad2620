* Test netlist: continuation lines and m= multipliers, sg13g2 device syntax.
.subckt cont_inv Y A
+ VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
+ m=2
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=2 m=1
.ends
* Bridge: out-a, out-b, a-b, a-gnd, b-gnd, widths 1 2 3 4 5 um, all gated by A.
.subckt bridge A Y VDD VSS
XN1 Y A a VSS sg13_lv_nmos w=1u l=0.13u
XN2 Y A b VSS sg13_lv_nmos w=2u l=0.13u
XN3 a A b VSS sg13_lv_nmos w=3u l=0.13u
XN4 a A VSS VSS sg13_lv_nmos w=4u l=0.13u
XN5 b A VSS VSS sg13_lv_nmos w=5u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt noground A Y VDD
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
* Inner node n1 gated but driven by nothing: no inner stage output.
.subckt floating A Y VDD VSS
XN1 Y n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1 Y n1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 n2 A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
* Inner node n1 pulled down by A and up by a device gated low by VSS: a fight at A = 1.
.subckt fight A Y VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP0 n1 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Y n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1 Y n1 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt noends A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
