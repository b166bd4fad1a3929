{{title}}
{{corner}}
.param haste_ramp={{ramp}} haste_cload={{cload}}

{{subckt}}
X1 {{ports}} {{cell}}
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
{{sources}}
{{loads}}
{{state}}

.control
set num_threads=1
{{points}}
.endc
.end
