sg13g2_inv_1 fall at 0.6408 ns and 0.3 pF, written by hand
.lib cornerMOSlv.lib mos_tt
.temp 25
.subckt inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends
Vsupply vdd 0 1.2
Vin a 0 pwl(0 0 2n 0 3.068n 1.2)
Xinv y a vdd 0 inv
Cload y 0 0.3p
.control
set num_threads=1
tran 1p 12n
meas tran d trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran t trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
echo "haste d $&d"
echo "haste t $&t"
.endc
.end
