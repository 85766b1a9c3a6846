* input {{pin}}: capacitance instance
vcin{{pin}} cin{{pin}} 0 dc 0 ac 1
xcin{{pin}} {{ports}} {{cell}}
