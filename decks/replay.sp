* wavestc replay of {{cell}} at {{corner}}: transistor cell and behavioural model side by side
.include "{{header}}"
.include "{{netlist}}"
.include "{{receiver}}"
{{models}}

vpwr vpwr 0 {vdd}
vrise in_rise 0 pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {vdd})
vfall in_fall 0 pwl(0 {vdd} {{ramp_start}} {vdd} {{ramp_end}} 0)
vlinerise inline_rise 0 pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {vdd})
vlinefall inline_fall 0 pwl(0 {vdd} {{ramp_start}} {vdd} {{ramp_end}} 0)

{{instances}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* resistor and line loads settle within a few edge times, the rc loads take several R·C
tran {{tstep}} {{short_stop}} 0 {{short_max}}
wrdata short.txt {{vectors}}
* The line loads stay still through the long window: with them switching, steps stalled
* ("timestep too small") long after their edge, on both the transistor and the model side
{{freeze}}
tran {{tstep}} {{long_stop}} 0 {{long_max}}
wrdata long.txt {{vectors}}
.endc
.end
