* arc {{arc}}: output held high, then low
xdchigh{{k}} {{dc_high_ports}} {{cell}}
vdchigh{{k}} dchigh{{k}} sweep dc 0
xdclow{{k}} {{dc_low_ports}} {{cell}}
vdclow{{k}} dclow{{k}} sweep dc 0
