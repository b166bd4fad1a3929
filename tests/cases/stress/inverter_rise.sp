* haste pmos shift sign: sg13g2_inv_1 rise delay at 0.0186 ns slew and 0.3 pF
{{corner}}
{{subckt}}
X1 Y A VDD VSS sg13g2_inv_1
VVDD VDD 0 1.2
VVSS VSS 0 0
VA A 0 PWL(0 1.2 1n 1.2 {{fall_end}} 0)
CL Y 0 0.3p

.control
set num_threads=1
tran {tstep} 12n
meas tran rise_delay trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
echo haste rise_delay $&rise_delay
.endc
.end
