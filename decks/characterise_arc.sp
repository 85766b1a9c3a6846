* arc {{arc}}: I-V, C_comp and V-t instances
xdchigh{{k}} {{dc_high_ports}} {{cell}}
vdchigh{{k}} dchigh{{k}} sweep dc 0
xdclow{{k}} {{dc_low_ports}} {{cell}}
vdclow{{k}} dclow{{k}} sweep dc 0
vacin{{k}} acin{{k}} 0 dc 0
xac{{k}} {{ac_ports}} {{cell}}
vacout{{k}} acout{{k}} 0 dc {vdd/2} ac 1
xrise{{k}}vdd {{rise_vdd_ports}} {{cell}}
rrise{{k}}vdd o{{k}}risevdd vpwr 1k
xrise{{k}}gnd {{rise_gnd_ports}} {{cell}}
rrise{{k}}gnd o{{k}}risegnd 0 1k
xrise{{k}}light {{rise_light_ports}} {{cell}}
rrise{{k}}light o{{k}}riselight mid 30k
xfall{{k}}vdd {{fall_vdd_ports}} {{cell}}
rfall{{k}}vdd o{{k}}fallvdd vpwr 1k
xfall{{k}}gnd {{fall_gnd_ports}} {{cell}}
rfall{{k}}gnd o{{k}}fallgnd 0 1k
xfall{{k}}light {{fall_light_ports}} {{cell}}
rfall{{k}}light o{{k}}falllight mid 30k
