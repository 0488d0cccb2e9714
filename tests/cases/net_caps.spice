* extracted capacitances of a small test cell, written for the net_caps tests
.subckt cell A B C VSS
M1 A B C VSS sg13_lv_nmos w=1u l=0.13u
C1 A VSS 10f
C2 A B 2.5f
C3 B A 1.5e-15
C4 B VSS 4e-15
C5 C VSS 1e-15
.ends cell
