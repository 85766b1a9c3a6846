* wavestc replay of {{cell}} at {{corner}}: transistor cell and behavioural model side by side
.include "{{header}}"
.include "{{netlist}}"
.include "{{receiver}}"
{{models}}

vpwr vpwr 0 {vdd}
vrise in_rise 0 pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {vdd})
vfall in_fall 0 pwl(0 {vdd} {{ramp_start}} {vdd} {{ramp_end}} 0)

{{instances}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* resistor and line loads settle within a few edge times, the rc loads take several R·C
tran {{tstep}} {{short_stop}} 0 {{short_max}}
wrdata short.txt {{vectors}}
tran {{tstep}} {{long_stop}} 0 {{long_max}}
wrdata long.txt {{vectors}}
.endc
.end
