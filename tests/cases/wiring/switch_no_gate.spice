* extracted switch with nothing on the gate
.subckt bootstrap_switch clk in out vdd vss
Cw1 top vss 3.0f
Cw2 top bot 6.0f
.ends bootstrap_switch
