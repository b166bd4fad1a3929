* inverter whose nmos gate is held at vdd/2 by a resistive divider
.subckt haste_divider Y A VDD VSS
R1 VDD mid 10k
R2 mid VSS 10k
XN0 Y mid VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends haste_divider
