v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist comparator"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 30 -80 30 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 24 -72 30 {}
L 4 -80 36 -72 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=clk dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} 0 2 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 10 -75 0 0 0.25 0.25 {}
T {inp} -75 -37 0 0 0.2 0.2 {}
T {inn} -75 -17 0 0 0.2 0.2 {}
T {clk} -68 23 0 0 0.2 0.2 {}
T {outp} 75 -27 0 1 0.2 0.2 {}
T {outn} 75 13 0 1 0.2 0.2 {}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 34 0 0 0.2 0.2 {hcenter=true}
