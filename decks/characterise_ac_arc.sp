* arc {{arc}}: output at VDD/2
vacin{{k}} acin{{k}} 0 dc 0
xac{{k}} {{ac_ports}} {{cell}}
vacout{{k}} acout{{k}} 0 dc {vdd/2} ac 1
