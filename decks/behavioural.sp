* {{model}} {{edge}}, {{method}} STC; td is the input's 50 percent crossing in the replay
* rdc gives the DC solution a path where a line load leaves the pin floating
* Ku and Kd are table lookups in time, held flat outside the table, with no breakpoints of their own
.subckt {{name}} pin vpwr vgnd td=1n
bpu vpwr pin i = -v(ku) * pwl(v(vpwr) - v(pin),
+ {{pullup}})
bpd pin vgnd i = v(kd) * pwl(v(pin) - v(vgnd),
+ {{pulldown}})
rdc pin vgnd 1e12
ccomp pin vgnd {{c_comp}}
bku ku 0 v = pwl(time - {td - {{lead}}},
+ {{ku}})
bkd kd 0 v = pwl(time - {td - {{lead}}},
+ {{kd}})
rku ku 0 1e9
rkd kd 0 1e9
.ends {{name}}
