* comparator wiring case: mid_p 1 + 2 + 0.5 fF, mid_n 0.5 + 3 fF, pair 0.5 fF
.subckt comparator clk inp inn outp outn vdd vss
X0 mid_p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
C0 mid_p vss 1e-15
C1 clk mid_p 2f
C2 mid_n mid_p 0.5f
C3 mid_n vss 3.0e-15
C4 lat_p lat_n 7e-15
.ends comparator
