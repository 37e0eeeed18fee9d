* extracted array with a wire that is not a port
.subckt cdac topp topn botp_1 botp_2 botn_1 botn_2 vss
Cw0 topp vss 40e-15
Cw1 topp a_120_340# 0.2f
Cw2 topn vss 41e-15
Cw3 botp_1 vss 10e-15
Cw4 botp_2 vss 20e-15
Cw5 botn_1 vss 11e-15
Cw6 botn_2 vss 21e-15
.ends cdac
