v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_tracking: two bootstrapped switches into the sampling capacitance of each side} -940 -520 0 0 0.6 0.6 {}
T {supply, common mode and clock; the switches track while clk is high} -940 -420 0 0 0.3 0.3 {}
T {differential input: sine, level and step in series, split about the common mode} -940 -80 0 0 0.3 0.3 {}
T {bench switches preset the sampling capacitors and, during hold,
return them to the common mode, as the array does after a conversion} 100 -300 0 0 0.25 0.25 {}
T {The stress sources reach nodes inside the switches,
so they are written out in STRESS.} 400 -40 0 0 0.25 0.25 {}
C {devices/code_shown.sym} -940 -380 0 0 {name=SETUP only_toplevel=true value=".options klu
.param csample=1.354p fin=\{31/64*1e6\}
.param sine_amp=0 level=0 step_at=1 step_size=0
.param rst_from=0 rst_to=0 rst_delay=0 rst_width=1u rst_period=1u
.param startp_v=\{vdd/2\} startn_v=\{vdd/2\}"}
C {devices/vsource.sym} -900 -220 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -900 -250 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -900 -190 0 0 {name=p2 lab=0}
C {devices/vsource.sym} -780 -220 0 0 {name=vcm value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -780 -250 0 0 {name=p3 lab=cm}
C {devices/lab_pin.sym} -780 -190 0 0 {name=p4 lab=0}
C {devices/vsource.sym} -660 -220 0 0 {name=vclk value="pulse(0 \{vdd\} 99.5n 1n 1n 499n 1u)" savecurrent=false}
C {devices/lab_pin.sym} -660 -250 0 0 {name=p5 lab=clk}
C {devices/lab_pin.sym} -660 -190 0 0 {name=p6 lab=0}
C {devices/vsource.sym} -540 -220 0 0 {name=vrst value="pulse(\{rst_from\} \{rst_to\} \{rst_delay\} 1n 1n \{rst_width\} \{rst_period\})" savecurrent=false}
C {devices/lab_pin.sym} -540 -250 0 0 {name=p7 lab=rst}
C {devices/lab_pin.sym} -540 -190 0 0 {name=p8 lab=0}
C {devices/vsource.sym} -900 0 0 0 {name=vsine value="dc 0 sin(0 \{sine_amp\} \{fin\})" savecurrent=false}
C {devices/lab_pin.sym} -900 -30 0 0 {name=p9 lab=x}
C {devices/lab_pin.sym} -900 30 0 0 {name=p10 lab=x1}
C {devices/vsource.sym} -900 120 0 0 {name=vlevel value=\{level\} savecurrent=false}
C {devices/lab_pin.sym} -900 90 0 0 {name=p11 lab=x1}
C {devices/lab_pin.sym} -900 150 0 0 {name=p12 lab=x2}
C {devices/vsource.sym} -900 240 0 0 {name=vstep value="pwl(0 0 \{step_at\} 0 \{step_at+10n\} \{step_size\})" savecurrent=false}
C {devices/lab_pin.sym} -900 210 0 0 {name=p13 lab=x2}
C {devices/lab_pin.sym} -900 270 0 0 {name=p14 lab=0}
C {devices/vcvs.sym} -700 40 0 0 {name=einp value=1}
C {devices/lab_pin.sym} -700 10 0 0 {name=p15 lab=inp}
C {devices/lab_pin.sym} -700 70 0 0 {name=p16 lab=cm}
C {devices/lab_pin.sym} -740 20 0 0 {name=p17 lab=x}
C {devices/lab_pin.sym} -740 60 0 0 {name=p18 lab=0}
C {devices/vcvs.sym} -560 40 0 0 {name=einn value=-1}
C {devices/lab_pin.sym} -560 10 0 0 {name=p19 lab=inn}
C {devices/lab_pin.sym} -560 70 0 0 {name=p20 lab=cm}
C {devices/lab_pin.sym} -600 20 0 0 {name=p21 lab=x}
C {devices/lab_pin.sym} -600 60 0 0 {name=p22 lab=0}
C {bootstrap_switch.sym} -200 -170 0 0 {name=xswp}
C {devices/lab_pin.sym} -300 -190 0 0 {name=p23 lab=inp}
C {devices/lab_pin.sym} -300 -150 0 0 {name=p24 lab=clk}
C {devices/lab_pin.sym} -100 -190 0 0 {name=p25 lab=outp}
C {devices/lab_pin.sym} -200 -240 0 0 {name=p26 lab=vdd}
C {devices/lab_pin.sym} -200 -100 0 0 {name=p27 lab=0}
C {bootstrap_switch.sym} -200 150 0 0 {name=xswn}
C {devices/lab_pin.sym} -300 130 0 0 {name=p28 lab=inn}
C {devices/lab_pin.sym} -300 170 0 0 {name=p29 lab=clk}
C {devices/lab_pin.sym} -100 130 0 0 {name=p30 lab=outn}
C {devices/lab_pin.sym} -200 80 0 0 {name=p31 lab=vdd}
C {devices/lab_pin.sym} -200 220 0 0 {name=p32 lab=0}
C {devices/capa.sym} 0 -160 0 0 {name=csp value=\{csample\} m=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=p33 lab=outp}
C {devices/lab_pin.sym} 0 -130 0 0 {name=p34 lab=0}
C {devices/capa.sym} 0 160 0 0 {name=csn value=\{csample\} m=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=p35 lab=outn}
C {devices/lab_pin.sym} 0 190 0 0 {name=p36 lab=0}
C {devices/switch_ngspice.sym} 160 -160 0 0 {name=sresetp model=swreset device_model=".model swreset sw vt=0.5 vh=0.01 ron=10 roff=1e13"}
C {devices/lab_pin.sym} 160 -190 0 0 {name=p37 lab=outp}
C {devices/lab_pin.sym} 160 -130 0 0 {name=p38 lab=startp}
C {devices/lab_pin.sym} 120 -160 0 0 {name=p39 lab=rst}
C {devices/lab_pin.sym} 120 -140 0 0 {name=p40 lab=0}
C {devices/switch_ngspice.sym} 160 160 0 0 {name=sresetn model=swreset}
C {devices/lab_pin.sym} 160 130 0 0 {name=p41 lab=outn}
C {devices/lab_pin.sym} 160 190 0 0 {name=p42 lab=startn}
C {devices/lab_pin.sym} 120 160 0 0 {name=p43 lab=rst}
C {devices/lab_pin.sym} 120 180 0 0 {name=p44 lab=0}
C {devices/vsource.sym} 300 -160 0 0 {name=vstartp value=\{startp_v\} savecurrent=false}
C {devices/lab_pin.sym} 300 -190 0 0 {name=p45 lab=startp}
C {devices/lab_pin.sym} 300 -130 0 0 {name=p46 lab=0}
C {devices/vsource.sym} 300 160 0 0 {name=vstartn value=\{startn_v\} savecurrent=false}
C {devices/lab_pin.sym} 300 130 0 0 {name=p47 lab=startn}
C {devices/lab_pin.sym} 300 190 0 0 {name=p48 lab=0}
C {devices/code_shown.sym} 400 0 0 0 {name=STRESS only_toplevel=true value=".func oxide(g,a,b) \{max(abs(g-a),abs(g-b))\}
bstress_p stress_p 0 v = max(max(max(oxide(v(xswp.gate),v(inp),v(outp)), oxide(v(xswp.gate),v(inp),v(xswp.bot))),
+ max(oxide(v(xswp.clkb),v(xswp.bot),0), oxide(v(xswp.gate),v(xswp.top),v(vdd)))),
+ max(max(oxide(v(xswp.pgate),v(xswp.gate),v(xswp.top)), oxide(v(clk),v(xswp.pgate),v(vdd))),
+ max(max(oxide(v(xswp.clkd),v(xswp.pgate),v(xswp.bot)), oxide(v(vdd),v(xswp.gate),v(xswp.shunt))),
+ max(max(oxide(v(xswp.clkb),v(xswp.shunt),0), max(oxide(v(clk),v(xswp.clkb),0), oxide(v(clk),v(xswp.clkb),v(vdd)))),
+ max(max(oxide(v(clk),v(xswp.feed),v(vdd)), oxide(v(xswp.gate),v(xswp.top),v(xswp.feed))),
+ max(oxide(v(xswp.clkb),v(xswp.clkd),0), oxide(v(xswp.clkb),v(xswp.clkd),v(vdd))))))))
bstress_n stress_n 0 v = max(max(max(oxide(v(xswn.gate),v(inn),v(outn)), oxide(v(xswn.gate),v(inn),v(xswn.bot))),
+ max(oxide(v(xswn.clkb),v(xswn.bot),0), oxide(v(xswn.gate),v(xswn.top),v(vdd)))),
+ max(max(oxide(v(xswn.pgate),v(xswn.gate),v(xswn.top)), oxide(v(clk),v(xswn.pgate),v(vdd))),
+ max(max(oxide(v(xswn.clkd),v(xswn.pgate),v(xswn.bot)), oxide(v(vdd),v(xswn.gate),v(xswn.shunt))),
+ max(max(oxide(v(xswn.clkb),v(xswn.shunt),0), max(oxide(v(clk),v(xswn.clkb),0), oxide(v(clk),v(xswn.clkb),v(vdd)))),
+ max(max(oxide(v(clk),v(xswn.feed),v(vdd)), oxide(v(xswn.gate),v(xswn.top),v(xswn.feed))),
+ max(oxide(v(xswn.clkb),v(xswn.clkd),0), oxide(v(xswn.clkb),v(xswn.clkd),v(vdd))))))))"}
C {devices/code.sym} 400 -400 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1

* figures of the supply, kept as variables because every analysis makes
* a new current plot
op
let half = v(vdd) / 2
let amplitude = 0.45 * v(vdd)
let swing = -2 * amplitude
let lsb = 2 * v(vdd) / 1024
let supply = v(vdd)
set half = \\"$&half\\"
set amplitude = \\"$&amplitude\\"
set swing = \\"$&swing\\"
set lsb = \\"$&lsb\\"
set supply = \\"$&supply\\"
set oxide = 0

* wakeup and step: from the power-down state (clk low since the
* operating point) inp at vdd and inn at vss, their capacitors preset to
* the other rail, three tracking phases
alterparam level = $half
alterparam rst_from = 1
alterparam rst_to = 0
alterparam rst_delay = 50n
alterparam rst_width = 10u
alterparam rst_period = 20u
alterparam startp_v = 0
alterparam startn_v = $supply
reset
tran 1n 3.2u
let error = v(outp) - v(outn) - v(inp) + v(inn)
meas tran step_error find error at=599n
let step_lsb = abs(step_error) / $lsb
echo \\"step_lsb = $&step_lsb\\"
let boost = v(xswp.gate) - v(inp)
meas tran boost_first find boost at=550n
meas tran boost_third find boost at=2550n
let first_boost_ratio = boost_first / boost_third
echo \\"boost_v = $&boost_third\\"
echo \\"first_boost_ratio = $&first_boost_ratio\\"
let worst = vecmax(v(stress_p))
let other = vecmax(v(stress_n))
let worst = worst + (other - worst) * (other gt worst)
set oxide = \\"$&worst\\"

* droop: from the common mode each side tracks one end of the sine's
* swing, then its input moves to the other end and the held value leaks
* through the hold. The leak moves it by microvolts, which the tolerance
* must resolve.
alterparam level = $amplitude
alterparam step_size = $swing
alterparam step_at = 605n
alterparam startp_v = $half
alterparam startn_v = $half
option reltol=1e-7
reset
tran 1n 1.1u
let held = v(outp) - v(outn)
meas tran held_early find held at=620n
meas tran held_late find held at=1090n
let droop_lsb = abs(held_late - held_early) / $lsb
echo \\"droop_lsb = $&droop_lsb\\"
let worst = vecmax(v(stress_p))
let other = vecmax(v(stress_n))
let worst = worst + (other - worst) * (other gt worst)
let worst = worst + ($oxide - worst) * ($oxide gt worst)
set oxide = \\"$&worst\\"

* tracking: a coherent sine at 0.9 of full scale, 31 cycles in 64 samples,
* each capacitor returned to the common mode during hold. The held values
* are taken 20 ns after clk falls, one every microsecond from the third.
alterparam level = 0
alterparam step_size = 0
alterparam step_at = 1
alterparam sine_amp = $amplitude
alterparam rst_from = 0
alterparam rst_to = 1
alterparam rst_delay = 700n
alterparam rst_width = 300n
alterparam rst_period = 1u
alterparam startp_v = $half
alterparam startn_v = $half
option reltol=1e-5
reset
tran 1u 65.62u 2.62u 1n
let worst = vecmax(v(stress_p))
let other = vecmax(v(stress_n))
let worst = worst + (other - worst) * (other gt worst)
let worst = worst + ($oxide - worst) * ($oxide gt worst)
echo \\"oxide_v = $&worst\\"
linearize
let held = v(outp) - v(outn)
echo \\"# switch_tracking samples 64 cycles 31 lsb $lsb\\" > held.txt
set wr_singlescale
set appendwrite
wrdata held.txt held
.endc"}
