# A spec row whose figure names no quantity
[[spec]]
name = "buf_8_two_pair_delay_tt_025C_1v80"
figure = "replay_buf_8"
max = 1
