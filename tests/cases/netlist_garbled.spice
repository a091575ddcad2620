* Test netlist with a garbled device line (line 4) and an unknown model (line 8).
.subckt garbled A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Y A VSS sg13_lv_nmos w=1u
.ends
.subckt badmodel A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Y A VSS VSS nokit_nmos w=1u l=0.13u
.ends
.subckt badwidth A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=wide l=0.13u
.ends
