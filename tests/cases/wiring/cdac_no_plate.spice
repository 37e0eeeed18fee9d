* extracted array with nothing on botn_2
.subckt cdac topp topn botp_1 botp_2 botn_1 botn_2 vss
X0 topn botn_2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 topp vss 40e-15
Cw1 topn vss 41e-15
Cw2 botp_1 vss 10e-15
Cw3 botp_2 vss 20e-15
Cw4 botn_1 vss 11e-15
.ends cdac
