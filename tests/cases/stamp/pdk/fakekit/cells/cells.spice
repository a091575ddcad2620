* Fake cell netlist

.subckt fake_inv A VGND VPWR Y
M0 Y A VGND VGND fake_n w=0.65u l=0.15u
M1 Y A VPWR VPWR fake_p w=1.0u l=0.15u
.ends

.subckt fake_nand A B VGND VPWR Y
M0 Y A n1 VGND fake_n w=0.65u l=0.15u
M1 n1 B VGND VGND fake_n w=0.65u l=0.15u
M2 Y A VPWR VPWR fake_p w=1.0u l=0.15u
M3 Y B VPWR VPWR fake_p w=1.0u l=0.15u
.ends
