* haste stress {{cell}} {{combination}}
{{corner}}
{{subckt}}
X1 {{ports}} {{cell}}
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
{{sources}}

.control
set num_threads=1
tran {tstep} {{stop}}
{{measures}}
.endc
.end
