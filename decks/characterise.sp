* wavestc characterisation of {{cell}} at {{corner}}
.lib "{{model_library}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}

vpwr vpwr 0 {vdd}
vmid mid 0 {vdd/2}
vsweep sweep 0 dc 0

* input ramps shared by every V-t fixture
vrise in_rise 0 pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {vdd})
vfall in_fall 0 pwl(0 {vdd} {{ramp_start}} {vdd} {{ramp_end}} 0)

{{arcs}}
{{inputs}}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* I-V: every arc's pull-up and pull-down in one sweep
dc vsweep {{sweep_start}} {{sweep_stop}} {{sweep_step}}
wrdata iv.txt {{iv_vectors}}
{{arc_control}}
{{ac_control}}
{{input_control}}
* V-t: the window doubles until every output has settled, three times at most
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
wrdata vt.txt v(in_rise) v(in_fall) {{vt_vectors}}
.endc
.end
