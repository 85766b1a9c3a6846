* wavestc V-t of {{cell}} arc {{arc}} {{edge}} at {{corner}}: R_fix to VDD, R_fix to ground and the light fixture
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.options reltol={{reltol}}

vpwr vpwr 0 {vdd}
vmid mid 0 {vdd/2}
vin in 0 pwl(0 {{input_start}} {{ramp_start}} {{input_start}} {{ramp_end}} {{input_end}})

xvdd {{vdd_ports}} {{cell}}
rvdd ovdd vpwr {{r_fix}}
xgnd {{gnd_ports}} {{cell}}
rgnd ognd 0 {{r_fix}}
xlight {{light_ports}} {{cell}}
rlight olight mid {{r_light}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* the window doubles until every output has settled, three times at most
set tstop = {{tstop}}
set tries = 0
set settled = 0
while $settled < 1
  tran {{tstep}} $tstop 0 {{tmax}}
  let tcheck = {{settle_fraction}} * $tstop
  set tcheck = "$&tcheck"
  let last = length(time) - 1
  set settled = 1
{{settle_checks}}
  let next = $tries + 1
  set tries = "$&next"
  if $settled < 1
    if $tries > 3
      echo wavestc: outputs not settled after $tries windows
      break
    end
    let twice = 2 * $tstop
    set tstop = "$&twice"
  end
end
echo window $tstop
wrdata vt.txt v(in) v(ovdd) v(ognd) v(olight)
.endc
.end
