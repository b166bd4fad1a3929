* sg13g2_dfrbp_2 hold with Q=1 and Q=0 stored, typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param vdd=1.2 ramp={18.6p/0.6} tc=4.5n
.param qstored=0 hold=1n

VDD vdd 0 {vdd}
VSS vss 0 0
VRB rb 0 {vdd}

* clock period 4 ns, the edge at 0.5 ns stores qstored and the edge at tc is tested
VCLK clk 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {2.5n-ramp/2} {vdd} {2.5n+ramp/2} 0
+ {tc-ramp/2} 0 {tc+ramp/2} {vdd} {tc+2n-ramp/2} {vdd} {tc+2n+ramp/2} 0)
VD d 0 PWL(0 {qstored} {1.5n-ramp/2} {qstored} {1.5n+ramp/2} {vdd} {tc+hold-ramp/2} {vdd} {tc+hold+ramp/2} 0)

X1 q qn clk d rb vdd vss sg13g2_dfrbp_2
CL q 0 1f

.control
set num_threads=1

echo case b Q=0 stored hold 1000 ps
alterparam qstored=0
alterparam hold=1000p
reset
tran 1p 6.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_min min v(q) from=4.5n to=6.48n
meas tran q_end find v(q) at=6.48n

echo case a Q=1 stored hold -99.922 ps
alterparam qstored=1.2
alterparam hold=-99.921875p
reset
tran 1p 6.5n
meas tran q_min min v(q) from=4.5n to=6.48n
meas tran q_end find v(q) at=6.48n

echo case a Q=1 stored hold -99.844 ps
alterparam qstored=1.2
alterparam hold=-99.84375p
reset
tran 1p 6.5n
meas tran q_min min v(q) from=4.5n to=6.48n
meas tran q_end find v(q) at=6.48n

echo case b Q=0 stored hold -99.844 ps
alterparam qstored=0
alterparam hold=-99.84375p
reset
tran 1p 6.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=6.48n

echo case b Q=0 stored hold -50 ps
alterparam qstored=0
alterparam hold=-50p
reset
tran 1p 6.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=6.48n

echo case b Q=0 stored hold -49.922 ps
alterparam qstored=0
alterparam hold=-49.921875p
reset
tran 1p 6.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=6.48n

echo case b Q=0 stored hold -23.125 ps
alterparam qstored=0
alterparam hold=-23.125p
reset
tran 1p 6.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=6.48n

echo case b Q=0 stored hold -23.047 ps
alterparam qstored=0
alterparam hold=-23.046875p
reset
tran 1p 6.5n
meas tran clk_q trig v(clk) val=0.6 td=4n rise=1 targ v(q) val=0.6 td=4n rise=1
meas tran q_end find v(q) at=6.48n
.endc
.end
