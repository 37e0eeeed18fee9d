# The cdac cell of a 4 bit array with split 1, from ::aquas::cdac::plates 4 1,
# ::aquas::cdac::initial and ::aquas::cdac::scheme 4 1
cdac {
    split 1
    unit {model cap_mim_m3_1 w 1.0 l 1.0}
    plates {
        p {1h 2 1l 2 2 2 3 1 dummy 1}
        n {1h 2 1l 2 2 2 3 1 dummy 1}
    }
    initial {1h 1 1l 0 2 1 3 1 dummy 0}
    scheme {
        1 {p {{p 1h down} {n 1l up}} n {{n 1h down} {p 1l up}}}
        2 {p {{p 2 down}} n {{n 2 down}}}
        3 {p {{p 3 down}} n {{n 3 down}}}
        4 {p {} n {}}
    }
}
