v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1000 -320 1060 -320 {lab=outp}
N 1000 -280 1060 -280 {lab=outn}
T {cdac_weights: the step of each top plate for every bottom plate of the array} -1100 -900 0 0 0.6 0.6 {}
T {supply, and the top plates held at vdd/2 from 0.6 to 0.8 of every slot, floating across each step} -1100 -560 0 0 0.3 0.3 {}
T {The hold starts closed, so the operating point finds the top plates at vdd/2
and the comparator's floating tail at rest. With the hold open at the start,
the top plates sit near 70 mV in the operating point, the tail is still
settling during the first step, and plate 1h of side p reads about 0.06 unit
heavy at tt.} -1100 -690 0 0 0.25 0.25 {}
T {bottom plates of the positive side, each stepped from 0 to vdd in its own slot} -1100 -260 0 0 0.3 0.3 {}
T {bottom plates of the negative side, stepped after the positive side} -1100 200 0 0 0.3 0.3 {}
T {The dummy unit of each side sits on vss inside the cell and never moves.} 160 220 0 0 0.25 0.25 {}
T {rshunt puts 1e15 ohm from every node to ground. It keeps the operating
point regular where the extracted array has a net that only capacitors
reach, such as a substrate without a tap, which KLU cannot solve. Within a
slot it moves a floating top plate by less than 0.1 nV.} -500 -780 0 0 0.25 0.25 {}
T {The control section reads each top plate an edge before every step and
again half a slot after it, both while the top plates float, and prints
the change as dp_ (topp) or dn_ (topn) with the side and plate that
moved, for benches/cdac_weights.tcl.} 160 -560 0 0 0.25 0.25 {}
T {comparator in reset and both sampling switches in hold, all clocks low} 760 -460 0 0 0.3 0.3 {}
T {The top plates carry the comparator's inputs and the switches' outputs
as in a conversion. The bottom plates stay at vdd after their step, so the
hold returns the top plates to vdd/2 before each step, and their
voltage-dependent capacitance is taken from vdd/2 upwards. The down moves
of a conversion, below vdd/2, are not measured here.} 760 340 0 0 0.25 0.25 {}
C {devices/code_shown.sym} -1100 -800 0 0 {name=SETUP only_toplevel=true value=".options klu rshunt=1e15
.param slot=50n edge=1n
.csparam slot=\{slot\}
.csparam edge=\{edge\}"}
C {devices/vsource.sym} -1060 -440 0 0 {name=vmid value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -1060 -470 0 0 {name=p1 lab=mid}
C {devices/lab_pin.sym} -1060 -410 0 0 {name=p2 lab=0}
C {devices/vsource.sym} -900 -440 0 0 {name=vhold value="pulse(1 0 \{0.8*slot+edge\} \{edge\} \{edge\} \{0.8*slot-2*edge\} \{slot\})" savecurrent=false}
C {devices/lab_pin.sym} -900 -470 0 0 {name=p3 lab=hold}
C {devices/lab_pin.sym} -900 -410 0 0 {name=p4 lab=0}
C {devices/vsource.sym} -740 -440 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -740 -470 0 0 {name=p87 lab=vdd}
C {devices/lab_pin.sym} -740 -410 0 0 {name=p88 lab=0}
C {devices/switch_ngspice.sym} -560 -440 0 0 {name=sholdp model=swhold device_model=".model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e16"}
C {devices/lab_pin.sym} -560 -470 0 0 {name=p5 lab=topp}
C {devices/lab_pin.sym} -560 -410 0 0 {name=p6 lab=mid}
C {devices/lab_pin.sym} -600 -440 0 0 {name=p7 lab=hold}
C {devices/lab_pin.sym} -600 -420 0 0 {name=p8 lab=0}
C {devices/switch_ngspice.sym} -300 -440 0 0 {name=sholdn model=swhold}
C {devices/lab_pin.sym} -300 -470 0 0 {name=p9 lab=topn}
C {devices/lab_pin.sym} -300 -410 0 0 {name=p10 lab=mid}
C {devices/lab_pin.sym} -340 -440 0 0 {name=p11 lab=hold}
C {devices/lab_pin.sym} -340 -420 0 0 {name=p12 lab=0}
C {devices/vsource.sym} -1060 -140 0 0 {name=vbotp_1h value="pwl(0 0 \{1*slot\} 0 \{1*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -1060 -170 0 0 {name=p13 lab=botp_1h}
C {devices/lab_pin.sym} -1060 -110 0 0 {name=p14 lab=0}
C {devices/vsource.sym} -780 -140 0 0 {name=vbotp_1l value="pwl(0 0 \{2*slot\} 0 \{2*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -780 -170 0 0 {name=p15 lab=botp_1l}
C {devices/lab_pin.sym} -780 -110 0 0 {name=p16 lab=0}
C {devices/vsource.sym} -500 -140 0 0 {name=vbotp_2h value="pwl(0 0 \{3*slot\} 0 \{3*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -500 -170 0 0 {name=p17 lab=botp_2h}
C {devices/lab_pin.sym} -500 -110 0 0 {name=p18 lab=0}
C {devices/vsource.sym} -220 -140 0 0 {name=vbotp_2l value="pwl(0 0 \{4*slot\} 0 \{4*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -220 -170 0 0 {name=p19 lab=botp_2l}
C {devices/lab_pin.sym} -220 -110 0 0 {name=p20 lab=0}
C {devices/vsource.sym} -1060 -10 0 0 {name=vbotp_3h value="pwl(0 0 \{5*slot\} 0 \{5*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -1060 -40 0 0 {name=p21 lab=botp_3h}
C {devices/lab_pin.sym} -1060 20 0 0 {name=p22 lab=0}
C {devices/vsource.sym} -780 -10 0 0 {name=vbotp_3l value="pwl(0 0 \{6*slot\} 0 \{6*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -780 -40 0 0 {name=p23 lab=botp_3l}
C {devices/lab_pin.sym} -780 20 0 0 {name=p24 lab=0}
C {devices/vsource.sym} -500 -10 0 0 {name=vbotp_4 value="pwl(0 0 \{7*slot\} 0 \{7*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -500 -40 0 0 {name=p25 lab=botp_4}
C {devices/lab_pin.sym} -500 20 0 0 {name=p26 lab=0}
C {devices/vsource.sym} -220 -10 0 0 {name=vbotp_5 value="pwl(0 0 \{8*slot\} 0 \{8*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -220 -40 0 0 {name=p27 lab=botp_5}
C {devices/lab_pin.sym} -220 20 0 0 {name=p28 lab=0}
C {devices/vsource.sym} -1060 120 0 0 {name=vbotp_6 value="pwl(0 0 \{9*slot\} 0 \{9*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -1060 90 0 0 {name=p29 lab=botp_6}
C {devices/lab_pin.sym} -1060 150 0 0 {name=p30 lab=0}
C {devices/vsource.sym} -780 120 0 0 {name=vbotp_7 value="pwl(0 0 \{10*slot\} 0 \{10*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -780 90 0 0 {name=p31 lab=botp_7}
C {devices/lab_pin.sym} -780 150 0 0 {name=p32 lab=0}
C {devices/vsource.sym} -500 120 0 0 {name=vbotp_8 value="pwl(0 0 \{11*slot\} 0 \{11*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -500 90 0 0 {name=p33 lab=botp_8}
C {devices/lab_pin.sym} -500 150 0 0 {name=p34 lab=0}
C {devices/vsource.sym} -220 120 0 0 {name=vbotp_9 value="pwl(0 0 \{12*slot\} 0 \{12*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -220 90 0 0 {name=p35 lab=botp_9}
C {devices/lab_pin.sym} -220 150 0 0 {name=p36 lab=0}
C {devices/vsource.sym} -1060 300 0 0 {name=vbotn_1h value="pwl(0 0 \{13*slot\} 0 \{13*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -1060 270 0 0 {name=p37 lab=botn_1h}
C {devices/lab_pin.sym} -1060 330 0 0 {name=p38 lab=0}
C {devices/vsource.sym} -780 300 0 0 {name=vbotn_1l value="pwl(0 0 \{14*slot\} 0 \{14*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -780 270 0 0 {name=p39 lab=botn_1l}
C {devices/lab_pin.sym} -780 330 0 0 {name=p40 lab=0}
C {devices/vsource.sym} -500 300 0 0 {name=vbotn_2h value="pwl(0 0 \{15*slot\} 0 \{15*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -500 270 0 0 {name=p41 lab=botn_2h}
C {devices/lab_pin.sym} -500 330 0 0 {name=p42 lab=0}
C {devices/vsource.sym} -220 300 0 0 {name=vbotn_2l value="pwl(0 0 \{16*slot\} 0 \{16*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -220 270 0 0 {name=p43 lab=botn_2l}
C {devices/lab_pin.sym} -220 330 0 0 {name=p44 lab=0}
C {devices/vsource.sym} -1060 430 0 0 {name=vbotn_3h value="pwl(0 0 \{17*slot\} 0 \{17*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -1060 400 0 0 {name=p45 lab=botn_3h}
C {devices/lab_pin.sym} -1060 460 0 0 {name=p46 lab=0}
C {devices/vsource.sym} -780 430 0 0 {name=vbotn_3l value="pwl(0 0 \{18*slot\} 0 \{18*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -780 400 0 0 {name=p47 lab=botn_3l}
C {devices/lab_pin.sym} -780 460 0 0 {name=p48 lab=0}
C {devices/vsource.sym} -500 430 0 0 {name=vbotn_4 value="pwl(0 0 \{19*slot\} 0 \{19*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -500 400 0 0 {name=p49 lab=botn_4}
C {devices/lab_pin.sym} -500 460 0 0 {name=p50 lab=0}
C {devices/vsource.sym} -220 430 0 0 {name=vbotn_5 value="pwl(0 0 \{20*slot\} 0 \{20*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -220 400 0 0 {name=p51 lab=botn_5}
C {devices/lab_pin.sym} -220 460 0 0 {name=p52 lab=0}
C {devices/vsource.sym} -1060 560 0 0 {name=vbotn_6 value="pwl(0 0 \{21*slot\} 0 \{21*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -1060 530 0 0 {name=p53 lab=botn_6}
C {devices/lab_pin.sym} -1060 590 0 0 {name=p54 lab=0}
C {devices/vsource.sym} -780 560 0 0 {name=vbotn_7 value="pwl(0 0 \{22*slot\} 0 \{22*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -780 530 0 0 {name=p55 lab=botn_7}
C {devices/lab_pin.sym} -780 590 0 0 {name=p56 lab=0}
C {devices/vsource.sym} -500 560 0 0 {name=vbotn_8 value="pwl(0 0 \{23*slot\} 0 \{23*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -500 530 0 0 {name=p57 lab=botn_8}
C {devices/lab_pin.sym} -500 590 0 0 {name=p58 lab=0}
C {devices/vsource.sym} -220 560 0 0 {name=vbotn_9 value="pwl(0 0 \{24*slot\} 0 \{24*slot+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -220 530 0 0 {name=p59 lab=botn_9}
C {devices/lab_pin.sym} -220 590 0 0 {name=p60 lab=0}
C {cdac.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 360 -160 0 0 {name=p61 lab=topp}
C {devices/lab_pin.sym} 440 -160 0 1 {name=p62 lab=topn}
C {devices/lab_pin.sym} 260 -110 0 0 {name=p63 lab=botp_1h}
C {devices/lab_pin.sym} 540 -110 0 1 {name=p64 lab=botn_1h}
C {devices/lab_pin.sym} 260 -90 0 0 {name=p65 lab=botp_1l}
C {devices/lab_pin.sym} 540 -90 0 1 {name=p66 lab=botn_1l}
C {devices/lab_pin.sym} 260 -70 0 0 {name=p67 lab=botp_2h}
C {devices/lab_pin.sym} 540 -70 0 1 {name=p68 lab=botn_2h}
C {devices/lab_pin.sym} 260 -50 0 0 {name=p69 lab=botp_2l}
C {devices/lab_pin.sym} 540 -50 0 1 {name=p70 lab=botn_2l}
C {devices/lab_pin.sym} 260 -30 0 0 {name=p71 lab=botp_3h}
C {devices/lab_pin.sym} 540 -30 0 1 {name=p72 lab=botn_3h}
C {devices/lab_pin.sym} 260 -10 0 0 {name=p73 lab=botp_3l}
C {devices/lab_pin.sym} 540 -10 0 1 {name=p74 lab=botn_3l}
C {devices/lab_pin.sym} 260 10 0 0 {name=p75 lab=botp_4}
C {devices/lab_pin.sym} 540 10 0 1 {name=p76 lab=botn_4}
C {devices/lab_pin.sym} 260 30 0 0 {name=p77 lab=botp_5}
C {devices/lab_pin.sym} 540 30 0 1 {name=p78 lab=botn_5}
C {devices/lab_pin.sym} 260 50 0 0 {name=p79 lab=botp_6}
C {devices/lab_pin.sym} 540 50 0 1 {name=p80 lab=botn_6}
C {devices/lab_pin.sym} 260 70 0 0 {name=p81 lab=botp_7}
C {devices/lab_pin.sym} 540 70 0 1 {name=p82 lab=botn_7}
C {devices/lab_pin.sym} 260 90 0 0 {name=p83 lab=botp_8}
C {devices/lab_pin.sym} 540 90 0 1 {name=p84 lab=botn_8}
C {devices/lab_pin.sym} 260 110 0 0 {name=p85 lab=botp_9}
C {devices/lab_pin.sym} 540 110 0 1 {name=p86 lab=botn_9}
C {devices/gnd.sym} 400 160 0 0 {name=l1 lab=0}
C {comparator.sym} 900 -300 0 0 {name=xcomparator}
C {devices/lab_pin.sym} 800 -330 0 0 {name=p89 lab=topp}
C {devices/lab_pin.sym} 800 -310 0 0 {name=p90 lab=topn}
C {devices/lab_pin.sym} 800 -270 0 0 {name=p91 lab=0}
C {devices/lab_pin.sym} 900 -370 0 0 {name=p92 lab=vdd}
C {devices/lab_pin.sym} 900 -230 0 0 {name=p93 lab=0}
C {devices/lab_wire.sym} 1050 -320 0 0 {name=p94 lab=outp}
C {devices/noconn.sym} 1060 -320 0 1 {name=l2}
C {devices/lab_wire.sym} 1050 -280 0 0 {name=p95 lab=outn}
C {devices/noconn.sym} 1060 -280 0 1 {name=l3}
C {bootstrap_switch.sym} 900 -40 0 0 {name=xswp}
C {devices/lab_pin.sym} 800 -60 0 0 {name=p96 lab=mid}
C {devices/lab_pin.sym} 800 -20 0 0 {name=p97 lab=0}
C {devices/lab_pin.sym} 1000 -60 0 1 {name=p98 lab=topp}
C {devices/lab_pin.sym} 900 -110 0 0 {name=p99 lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=p100 lab=0}
C {bootstrap_switch.sym} 900 200 0 0 {name=xswn}
C {devices/lab_pin.sym} 800 180 0 0 {name=p101 lab=mid}
C {devices/lab_pin.sym} 800 220 0 0 {name=p102 lab=0}
C {devices/lab_pin.sym} 1000 180 0 1 {name=p103 lab=topn}
C {devices/lab_pin.sym} 900 130 0 0 {name=p104 lab=vdd}
C {devices/lab_pin.sym} 900 270 0 0 {name=p105 lab=0}
C {devices/code.sym} 160 -440 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
define exponent(x) floor(log10(abs(x) + (x eq 0)))
let stop = 25 * slot
tran $&edge $&stop

* echo writes a vector with %G, so every figure goes out as mantissa and
* exponent to keep it in exponent form
let vstep = v(botn_9)[length(time) - 1]
let power = exponent(vstep)
let mantissa = vstep / 10^power
echo \\"vstep = \{$&mantissa\}e\{$&power\}\\"

* change of both top plates across every step
* The plates are read an edge before the step and half a slot after it, at
* the last time point of the solution before each reading time. The hold
* closes again at 0.6 of the slot. The points are read directly, not with meas,
* which rounds its result to seven digits, a microvolt at the top plates.
let index = 1
foreach side p n
  foreach plate 1h 1l 2h 2l 3h 3l 4 5 6 7 8 9
    let before = floor(mean(time le index * slot - edge) * length(time) - 0.5)
    let after = floor(mean(time le index * slot + slot / 2) * length(time) - 0.5)
    foreach top p n
      let change = v(top$top)[after] - v(top$top)[before]
      let power = exponent(change)
      let mantissa = change / 10^power
      echo \\"d\{$top\}_$side$plate = \{$&mantissa\}e\{$&power\}\\"
    end
    let index = index + 1
  end
end
.endc"}
