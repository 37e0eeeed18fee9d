* comparator wiring case: mid_p 1 + 2 + 0.5 fF, mid_n 0.5 + 3 fF, pair 0.5 fF; inp 0.2 + 0.8 + 0.1 fF, inn 0.8 + 0.3 fF, pair 0.8 fF; tail 0.4 fF besides its 0.1 fF to inp; clkb 2 + 1.5 + 0.5 fF; outb_p 1 + 0.5 + 0.1 fF, outb_n 1.2 + 0.1 fF, pair 0.1 fF; outp 0.7 fF, outn 0.9 fF, pair 0.2 fF
.subckt comparator clk inp inn outp outn vdd vss
X0 mid_p inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
C0 mid_p vss 1e-15
C1 clk mid_p 2f
C2 mid_n mid_p 0.5f
C3 mid_n vss 3.0e-15
C4 lat_p lat_n 7e-15
C5 clk inp 0.2f
C6 inn inp 0.8f
C7 inp tail 0.1f
C8 inn vss 0.3f
C9 tail vss 0.4f
C10 clkb vss 2f
C11 clk clkb 1.5f
C12 outb_p vss 1f
C13 outb_p clkb 0.5f
C14 outb_n vss 1.2f
C15 outb_n outb_p 0.1f
C16 outp vss 0.5f
C17 outn vss 0.7f
C18 outn outp 0.2f
.ends comparator
