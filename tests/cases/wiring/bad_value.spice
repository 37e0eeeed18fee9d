* comparator wiring case with a value that is not a capacitance
.subckt comparator clk inp inn outp outn vdd vss
C0 mid_p vss 1e-15
C1 mid_n vss fast
.ends comparator
