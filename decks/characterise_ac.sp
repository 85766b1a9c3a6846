* wavestc capacitances of {{cell}} at {{corner}}: C_comp of every arc and every input pin, as Im(Y)/ω
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}

vpwr vpwr 0 {vdd}

{{instances}}

.control
{{analyses}}
.endc
.end
