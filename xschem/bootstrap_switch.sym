v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bootstrap_switch"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 14 -72 20 {}
L 4 -80 26 -72 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} 0 2 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 10 -75 0 0 0.25 0.25 {}
T {in} -75 -27 0 0 0.2 0.2 {}
T {clk} -68 13 0 0 0.2 0.2 {}
T {out} 75 -27 0 1 0.2 0.2 {}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 34 0 0 0.2 0.2 {hcenter=true}
