* wavestc replay of {{cell}} at {{corner}} on {{load}}: {{half}}
{{includes}}
.options reltol={{reltol}}

vpwr vpwr 0 {vdd}
vrise in_rise 0 pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {vdd})
vfall in_fall 0 pwl(0 {vdd} {{ramp_start}} {vdd} {{ramp_end}} 0)

{{instances}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata replay.txt {{vectors}}
.endc
.end
