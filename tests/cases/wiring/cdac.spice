* extracted array of two plates a side, with the port list on two lines
.subckt cdac topp topn botp_1 botp_2
+ botn_1 botn_2 vss
X0 topp botp_1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 topp botp_2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 topp botp_2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X3 topn botn_1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 topn botn_2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 topn botn_2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 topp vss 40e-15
Cw1 topp botp_1 2.0e-15
Cw2 botp_1 topp 1.5f
Cw3 topp topn 0.3f
Cw4 topn vss 41e-15
Cw5 topn botn_1 3.5e-15
Cw6 botp_1 vss 10e-15
Cw7 botp_2 vss 20e-15
Cw8 botp_2 botp_1 0.5f
Cw9 botn_1 vss 11e-15
Cw10 botn_2 vss 21e-15
Cw11 vss vss 9e-15
.ends cdac
