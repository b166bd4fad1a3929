{{title}}
{{corner}}
* stimulus timing and the load on each output, read by haste check-constraints
.param check_quiet=0.25n check_half_period=2n check_settle=1n
+ check_reference=2n check_clearance=1n check_sample=0.1n check_tail=100p check_load=1f

{{subckt}}
X1 {{ports}} {{cell}}
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
{{sources}}
{{loads}}
{{state}}

.control
set num_threads=1
tran {tstep} {{stop}}
meas tran check_start find v({{output}}) at={{sample}}
meas tran check_high max v({{output}}) from={{window_start}} to={{window_end}}
meas tran check_low min v({{output}}) from={{window_start}} to={{window_end}}
meas tran check_final find v({{output}}) at={{window_end}}
meas tran check_delay trig v({{trigger}}) val={{trigger_level}} td={{trial_start}} {{trigger_edge}}=1 targ v({{output}}) val={{output_level}} td={{trial_start}} cross=1
echo "haste check_start $&check_start"
echo "haste check_high $&check_high"
echo "haste check_low $&check_low"
echo "haste check_final $&check_final"
echo "haste check_delay $&check_delay"
{{state_measures}}
.endc
.end
