* comparator wiring case with a capacitor line cut short
.subckt comparator clk inp inn outp outn vdd vss
C0 mid_p vss 1e-15
C1 clk mid_p
C3 mid_n vss 3.0e-15
.ends comparator
