* haste solver test: sg13g2_inv_1 dc transfer, switching threshold where v(Y) = v(A)
{{corner}}
{{subckt}}
X1 Y A VDD VSS sg13g2_inv_1
VVDD VDD 0 1.2
VVSS VSS 0 0
VA A 0 0

.control
set num_threads=1
dc VA 0 1.2 0.0005
meas dc threshold when v(y)=v(a)
echo "haste threshold $&threshold"
.endc
.end
