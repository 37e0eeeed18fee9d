* extracted switch, capacitors only
.subckt bootstrap_switch clk in out vdd vss
X1 top bot sky130_fd_pr__cap_mim_m3_1 l=9 w=9
Cw1 top vss 3.0f
Cw2 top bot 6.0f
Cw3 gate vss 1.5f
Cw4 gate top 0.5f
Cw5 gate out 0.25f
Cw6 clk gate 0.03f
Cw7 feed top 0.4f
Cw8 pgate top 0.2f
Cw9 bot vss 4.0f
Cw10 shunt vss 1.0f
.ends bootstrap_switch
