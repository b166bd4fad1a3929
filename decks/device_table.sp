* haste device table {{model}} {{geometry}}
{{corner}}
XM d g 0 b {{model}} {{geometry}}

* ngspice nests two dc sources at most, so one index is swept and the biases are decoded from it, vgs fastest
VINDEX index 0 0
BG g 0 v = {{sign}}*({{vgs_first}} + {{vgs_step}}*(v(index) - {{line}}*floor((v(index) + 0.5)/{{line}})))
BD d 0 v = {{sign}}*({{vds_first}} + {{vds_step}}*(floor((v(index) + 0.5)/{{line}}) - {{lines}}*floor((v(index) + 0.5)/{{plane}})))
BB b 0 v = {{sign}}*({{vbs_first}} + {{vbs_step}}*floor((v(index) + 0.5)/{{plane}}))

* the kit's psp103 (osdi) reports its operating point as vectors @n.xm.n<model>[name]:
* ids, the intrinsic matrix cgg to cbb (dQx/dVx on the diagonal, -dQx/dVy off it, overlap left out),
* the overlap and fringe terms cgsol and cgdol, and the junction terms cjs and cjd.
* they are in the device's own polarity, so a conducting pmos has a positive ids.
.control
set num_threads=1
save v(g) v(d) v(b) {{vectors}}
dc VINDEX 0 {{last}} 1
set filetype=binary
write sweep.raw v(g) v(d) v(b) {{vectors}}
let points = length(v(g))
echo "haste points $&points"
.endc
.end
