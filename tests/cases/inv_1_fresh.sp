* haste shift sg13g2_inv_1 --corner typ_1p20V_25C
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y XN0_g VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y XP0_g VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
VBTI_XN0 A XN0_g DC 0
VBTI_XP0 XP0_g A DC 0
.ends sg13g2_inv_1
