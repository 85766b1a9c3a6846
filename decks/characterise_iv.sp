* wavestc I-V of {{cell}} at {{corner}}: every arc's pull-up and pull-down on one swept node
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}

vpwr vpwr 0 {vdd}
vsweep sweep 0 dc 0

{{instances}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vsweep {{sweep_start}} {{sweep_stop}} {{sweep_step}}
wrdata iv.txt {{vectors}}
.endc
.end
