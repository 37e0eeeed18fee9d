# The cdac cell of the committed sar10 sizes with the weights of plates 5
# and 6 swapped, 8 units on plate 5 and 16 on plate 6
cdac {
    split 3
    unit {model cap_mim_m3_1 w 1.0 l 1.0}
    plates {
        p {1h 128 1l 128 2h 64 2l 64 3h 32 3l 32 4 32 5 8 6 16 7 4 8 2 9 1 dummy 1}
        n {1h 128 1l 128 2h 64 2l 64 3h 32 3l 32 4 32 5 8 6 16 7 4 8 2 9 1 dummy 1}
    }
    initial {1h 1 1l 0 2h 1 2l 0 3h 1 3l 0 4 1 5 1 6 1 7 1 8 1 9 1 dummy 0}
    scheme {
        1  {p {{p 1h down} {n 1l up}} n {{n 1h down} {p 1l up}}}
        2  {p {{p 2h down} {n 2l up}} n {{n 2h down} {p 2l up}}}
        3  {p {{p 3h down} {n 3l up}} n {{n 3h down} {p 3l up}}}
        4  {p {{p 4 down}} n {{n 4 down}}}
        5  {p {{p 5 down}} n {{n 5 down}}}
        6  {p {{p 6 down}} n {{n 6 down}}}
        7  {p {{p 7 down}} n {{n 7 down}}}
        8  {p {{p 8 down}} n {{n 8 down}}}
        9  {p {{p 9 down}} n {{n 9 down}}}
        10 {p {} n {}}
    }
}
