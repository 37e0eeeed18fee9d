v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cdac"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 -40 -160 -40 -140 {}
L 4 40 -160 40 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -110 -120 -110 {}
L 4 120 -110 140 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 120 -90 140 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 120 -70 140 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 120 -50 140 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 120 -30 140 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 120 -10 140 -10 {}
L 4 -140 10 -120 10 {}
L 4 120 10 140 10 {}
L 4 -140 30 -120 30 {}
L 4 120 30 140 30 {}
L 4 -140 50 -120 50 {}
L 4 120 50 140 50 {}
L 4 -140 70 -120 70 {}
L 4 120 70 140 70 {}
L 4 -140 90 -120 90 {}
L 4 120 90 140 90 {}
L 4 -140 110 -120 110 {}
L 4 120 110 140 110 {}
B 5 -42.5 -162.5 -37.5 -157.5 {name=topp dir=inout}
B 5 37.5 -162.5 42.5 -157.5 {name=topn dir=inout}
B 5 -142.5 -112.5 -137.5 -107.5 {name=botp_1h dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=botp_1l dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=botp_2h dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=botp_2l dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=botp_3h dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=botp_3l dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=botp_4 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=botp_5 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=botp_6 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=botp_7 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=botp_8 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=botp_9 dir=in}
B 5 137.5 -112.5 142.5 -107.5 {name=botn_1h dir=in}
B 5 137.5 -92.5 142.5 -87.5 {name=botn_1l dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=botn_2h dir=in}
B 5 137.5 -52.5 142.5 -47.5 {name=botn_2l dir=in}
B 5 137.5 -32.5 142.5 -27.5 {name=botn_3h dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=botn_3l dir=in}
B 5 137.5 7.5 142.5 12.5 {name=botn_4 dir=in}
B 5 137.5 27.5 142.5 32.5 {name=botn_5 dir=in}
B 5 137.5 47.5 142.5 52.5 {name=botn_6 dir=in}
B 5 137.5 67.5 142.5 72.5 {name=botn_7 dir=in}
B 5 137.5 87.5 142.5 92.5 {name=botn_8 dir=in}
B 5 137.5 107.5 142.5 112.5 {name=botn_9 dir=in}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} 0 2 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 10 145 0 0 0.25 0.25 {}
T {topp} -40 -136 0 0 0.2 0.2 {hcenter=true}
T {topn} 40 -136 0 0 0.2 0.2 {hcenter=true}
T {botp_1h} -115 -117 0 0 0.2 0.2 {}
T {botp_1l} -115 -97 0 0 0.2 0.2 {}
T {botp_2h} -115 -77 0 0 0.2 0.2 {}
T {botp_2l} -115 -57 0 0 0.2 0.2 {}
T {botp_3h} -115 -37 0 0 0.2 0.2 {}
T {botp_3l} -115 -17 0 0 0.2 0.2 {}
T {botp_4} -115 3 0 0 0.2 0.2 {}
T {botp_5} -115 23 0 0 0.2 0.2 {}
T {botp_6} -115 43 0 0 0.2 0.2 {}
T {botp_7} -115 63 0 0 0.2 0.2 {}
T {botp_8} -115 83 0 0 0.2 0.2 {}
T {botp_9} -115 103 0 0 0.2 0.2 {}
T {botn_1h} 115 -117 0 1 0.2 0.2 {}
T {botn_1l} 115 -97 0 1 0.2 0.2 {}
T {botn_2h} 115 -77 0 1 0.2 0.2 {}
T {botn_2l} 115 -57 0 1 0.2 0.2 {}
T {botn_3h} 115 -37 0 1 0.2 0.2 {}
T {botn_3l} 115 -17 0 1 0.2 0.2 {}
T {botn_4} 115 3 0 1 0.2 0.2 {}
T {botn_5} 115 23 0 1 0.2 0.2 {}
T {botn_6} 115 43 0 1 0.2 0.2 {}
T {botn_7} 115 63 0 1 0.2 0.2 {}
T {botn_8} 115 83 0 1 0.2 0.2 {}
T {botn_9} 115 103 0 1 0.2 0.2 {}
T {vss} 0 124 0 0 0.2 0.2 {hcenter=true}
