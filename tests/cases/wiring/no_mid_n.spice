* comparator wiring case with nothing on mid_n
.subckt comparator clk inp inn outp outn vdd vss
C0 mid_p vss 1e-15
.ends comparator
