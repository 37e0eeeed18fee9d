v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sar10"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 70 -120 70 {}
L 4 -140 110 -120 110 {}
L 4 120 -110 140 -110 {}
L 4 120 -90 140 -90 {}
L 4 120 -70 140 -70 {}
L 4 120 -50 140 -50 {}
L 4 120 -30 140 -30 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 120 30 140 30 {}
L 4 120 50 140 50 {}
L 4 120 70 140 70 {}
L 4 120 110 140 110 {}
L 4 -120 64 -112 70 {}
L 4 -120 76 -112 70 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=vinp dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=vinn dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=clk dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=pd dir=in}
B 5 137.5 -112.5 142.5 -107.5 {name=data9 dir=out}
B 5 137.5 -92.5 142.5 -87.5 {name=data8 dir=out}
B 5 137.5 -72.5 142.5 -67.5 {name=data7 dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=data6 dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=data5 dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=data4 dir=out}
B 5 137.5 7.5 142.5 12.5 {name=data3 dir=out}
B 5 137.5 27.5 142.5 32.5 {name=data2 dir=out}
B 5 137.5 47.5 142.5 52.5 {name=data1 dir=out}
B 5 137.5 67.5 142.5 72.5 {name=data0 dir=out}
B 5 137.5 107.5 142.5 112.5 {name=done dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} 0 2 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 10 -165 0 0 0.25 0.25 {}
T {vinp} -115 -117 0 0 0.2 0.2 {}
T {vinn} -115 -97 0 0 0.2 0.2 {}
T {clk} -108 63 0 0 0.2 0.2 {}
T {pd} -115 103 0 0 0.2 0.2 {}
T {data9} 115 -117 0 1 0.2 0.2 {}
T {data8} 115 -97 0 1 0.2 0.2 {}
T {data7} 115 -77 0 1 0.2 0.2 {}
T {data6} 115 -57 0 1 0.2 0.2 {}
T {data5} 115 -37 0 1 0.2 0.2 {}
T {data4} 115 -17 0 1 0.2 0.2 {}
T {data3} 115 3 0 1 0.2 0.2 {}
T {data2} 115 23 0 1 0.2 0.2 {}
T {data1} 115 43 0 1 0.2 0.2 {}
T {data0} 115 63 0 1 0.2 0.2 {}
T {done} 115 103 0 1 0.2 0.2 {}
T {vdd} 0 -136 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 124 0 0 0.2 0.2 {hcenter=true}
