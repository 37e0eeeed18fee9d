v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/res.sym} 0 0 0 0 {name=r1 value=1k}
C {devices/gnd.sym} 0 30 0 0 {name=l1 lab=0}
