* sg13g2_dfrbp_2 setup with the Q pull-up shifted, typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param vdd=1.2 ramp={18.6p/0.6} tc=4.5n
.param setup=2n dvth=0

* kit netlist with a series source on the gate of XP16, the device whose drain is Q
.subckt dfrbp_2_xp16 Q Q_N CLK D RESET_B VDD VSS
XN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN10 net5 clkneg net12 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN12 net2 net5 net11 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN13 net11 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN14 Q_N net5 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XN0 Db D net10 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN1 net10 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN4 Db clkneg net6 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN5 net6 clkpos net9 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN6 net9 net4 net8 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN7 net8 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN8 net4 net6 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN9 net4 clkpos net5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN3 clkpos clkneg VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN16 Q net1 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XN15 net1 net5 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XP11 net5 clkpos net3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP12 net2 net5 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP13 net2 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP14 Q_N net5 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
XP4 Db clkpos net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP0 Db RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP1 Db D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP5 net7 net4 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP6 net6 clkneg net7 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP7 net6 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 clkpos clkneg VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP8 net4 net6 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP9 net4 clkneg net5 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP16 Q XP16_g VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
XP10 net3 net2 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP15 net1 net5 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
VBTI_XP16 XP16_g net1 DC {dvth}
.ends dfrbp_2_xp16

VDD vdd 0 {vdd}
VSS vss 0 0
VRB rb 0 {vdd}

* the edge at 0.5 ns stores Q=0 and the edge at tc is tested
VCLK clk 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {2.5n-ramp/2} {vdd} {2.5n+ramp/2} 0
+ {tc-ramp/2} 0 {tc+ramp/2} {vdd})
VD d 0 PWL(0 0 {tc-setup-ramp/2} 0 {tc-setup+ramp/2} {vdd})

X1 q qn clk d rb vdd vss dfrbp_2_xp16
CL q 0 1f

.control
set num_threads=1

echo reference 2 ns dvth 0
alterparam setup=2n
alterparam dvth=0
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo reference 2 ns dvth +20 mV
alterparam setup=2n
alterparam dvth=0.02
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo reference 2 ns dvth -20 mV
alterparam setup=2n
alterparam dvth=-0.02
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo reference 2 ns dvth +40 mV
alterparam setup=2n
alterparam dvth=0.04
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo setup 117.031 ps dvth 0
alterparam setup=117.03125p
alterparam dvth=0
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo setup 117.109 ps dvth 0
alterparam setup=117.109375p
alterparam dvth=0
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo setup 119.109 ps dvth 0
alterparam setup=119.109375p
alterparam dvth=0
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo setup 115.109 ps dvth 0
alterparam setup=115.109375p
alterparam dvth=0
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo setup 117.109 ps dvth +20 mV
alterparam setup=117.109375p
alterparam dvth=0.02
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo setup 117.109 ps dvth -20 mV
alterparam setup=117.109375p
alterparam dvth=-0.02
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo setup 116.875 ps dvth +40 mV
alterparam setup=116.875p
alterparam dvth=0.04
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n

echo setup 116.953 ps dvth +40 mV
alterparam setup=116.953125p
alterparam dvth=0.04
reset
tran 1p 5.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=5.48n
.endc
.end
