* extracted array with a value that is not a capacitance
.subckt cdac topp topn botp_1 botp_2 botn_1 botn_2 vss
Cw0 topp vss 40e-15
Cw1 topp botp_1 2.0e-15x
Cw2 topn vss 41e-15
.ends cdac
