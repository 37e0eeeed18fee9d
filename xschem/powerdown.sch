v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {powerdown: the power-down state, its standby current and the wakeup} -940 -680 0 0 0.6 0.6 {}
T {supply, clock and power-down; a conversion starts at each falling clk edge} -940 -440 0 0 0.3 0.3 {}
T {pd rises 50 ns into the second conversion, which lasts at least 140 ns
at every corner. clk stays low from 2.0 to 6.0 us, and pd falls at 5.5 us,
before the first rising edge. The converter must track from 6.0 us before it
converts again.} -940 -140 0 0 0.25 0.25 {}
T {differential input at 0.3 vdd about the common mode} -940 -40 0 0 0.3 0.3 {}
T {The control section reads the state at 5.0 us, with pd high and clk
stopped, the data of the first conversion at 1.6 us, the mean supply
current over 4.0 to 5.0 us and its two halves, and the first done and
falling clk edges after pd falls.} -240 -480 0 0 0.25 0.25 {}
T {The deck keeps the default solver. With KLU this transient of the converter
runs more than 40 times slower. The step is held to 0.35 ns with Gear
integration: at 0.5 ns a latch of the logic was found flipped at ff and one
code of 32 was wrong, and longer steps lost whole decisions.} -940 -530 0 0 0.25 0.25 {}
N 40 -150 100 -150 {lab=data9}
N 40 -130 100 -130 {lab=data8}
N 40 -110 100 -110 {lab=data7}
N 40 -90 100 -90 {lab=data6}
N 40 -70 100 -70 {lab=data5}
N 40 -50 100 -50 {lab=data4}
N 40 -30 100 -30 {lab=data3}
N 40 -10 100 -10 {lab=data2}
N 40 10 100 10 {lab=data1}
N 40 30 100 30 {lab=data0}
N 40 70 100 70 {lab=done}
C {devices/code_shown.sym} -940 -600 0 0 {name=SETUP only_toplevel=true value=".option method=gear
.param edge=1n"}
C {devices/vsource.sym} -900 -340 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -900 -370 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -900 -310 0 0 {name=p2 lab=0}
C {devices/vsource.sym} -900 -220 0 0 {name=vclk value="pwl(0 \{vdd\} 0.5u \{vdd\} \{0.5u+edge\} 0 1u 0 \{1u+edge\} \{vdd\} 1.5u \{vdd\} \{1.5u+edge\} 0
+ 6u 0 \{6u+edge\} \{vdd\} 6.5u \{vdd\} \{6.5u+edge\} 0 7u 0 \{7u+edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -900 -250 0 0 {name=p3 lab=clk}
C {devices/lab_pin.sym} -900 -190 0 0 {name=p4 lab=0}
C {devices/vsource.sym} -760 -340 0 0 {name=vpd value="pwl(0 0 1.55u 0 \{1.55u+edge\} \{vdd\} 5.5u \{vdd\} \{5.5u+edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -760 -370 0 0 {name=p5 lab=pd}
C {devices/lab_pin.sym} -760 -310 0 0 {name=p6 lab=0}
C {devices/vsource.sym} -900 60 0 0 {name=vinp value=\{vdd*(1+0.3)/2\} savecurrent=false}
C {devices/lab_pin.sym} -900 30 0 0 {name=p7 lab=inp}
C {devices/lab_pin.sym} -900 90 0 0 {name=p8 lab=0}
C {devices/vsource.sym} -780 60 0 0 {name=vinn value=\{vdd*(1-0.3)/2\} savecurrent=false}
C {devices/lab_pin.sym} -780 30 0 0 {name=p9 lab=inn}
C {devices/lab_pin.sym} -780 90 0 0 {name=p10 lab=0}
C {sar10.sym} -100 -40 0 0 {name=xdut}
C {devices/lab_pin.sym} -240 -150 0 0 {name=p11 lab=inp}
C {devices/lab_pin.sym} -240 -130 0 0 {name=p12 lab=inn}
C {devices/lab_pin.sym} -240 30 0 0 {name=p13 lab=clk}
C {devices/lab_pin.sym} -240 70 0 0 {name=p14 lab=pd}
C {devices/lab_pin.sym} -100 -200 0 0 {name=p15 lab=vdd}
C {devices/lab_pin.sym} -100 120 0 0 {name=p16 lab=0}
C {devices/lab_wire.sym} 90 -150 0 0 {name=p17 lab=data9}
C {devices/noconn.sym} 100 -150 0 1 {name=l1}
C {devices/lab_wire.sym} 90 -130 0 0 {name=p18 lab=data8}
C {devices/noconn.sym} 100 -130 0 1 {name=l2}
C {devices/lab_wire.sym} 90 -110 0 0 {name=p19 lab=data7}
C {devices/noconn.sym} 100 -110 0 1 {name=l3}
C {devices/lab_wire.sym} 90 -90 0 0 {name=p20 lab=data6}
C {devices/noconn.sym} 100 -90 0 1 {name=l4}
C {devices/lab_wire.sym} 90 -70 0 0 {name=p21 lab=data5}
C {devices/noconn.sym} 100 -70 0 1 {name=l5}
C {devices/lab_wire.sym} 90 -50 0 0 {name=p22 lab=data4}
C {devices/noconn.sym} 100 -50 0 1 {name=l6}
C {devices/lab_wire.sym} 90 -30 0 0 {name=p23 lab=data3}
C {devices/noconn.sym} 100 -30 0 1 {name=l7}
C {devices/lab_wire.sym} 90 -10 0 0 {name=p24 lab=data2}
C {devices/noconn.sym} 100 -10 0 1 {name=l8}
C {devices/lab_wire.sym} 90 10 0 0 {name=p25 lab=data1}
C {devices/noconn.sym} 100 10 0 1 {name=l9}
C {devices/lab_wire.sym} 90 30 0 0 {name=p26 lab=data0}
C {devices/noconn.sym} 100 30 0 1 {name=l10}
C {devices/lab_wire.sym} 90 70 0 0 {name=p27 lab=done}
C {devices/noconn.sym} 100 70 0 1 {name=l11}
C {devices/code.sym} 200 -380 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
define exponent(x) floor(log10(abs(x) + (x eq 0)))
save vdd i(vdd) clk done data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
save xdut.clkc xdut.xswitchp.gate xdut.xswitchn.gate
save xdut.botp_1h xdut.botp_1l xdut.botp_2h xdut.botp_2l xdut.botp_3h xdut.botp_3l
save xdut.botp_4 xdut.botp_5 xdut.botp_6 xdut.botp_7 xdut.botp_8 xdut.botp_9
save xdut.botn_1h xdut.botn_1l xdut.botn_2h xdut.botn_2l xdut.botn_3h xdut.botn_3l
save xdut.botn_4 xdut.botn_5 xdut.botn_6 xdut.botn_7 xdut.botn_8 xdut.botn_9
tran 0.35n 7.2u

* echo writes a vector with %G, so every real figure goes out as mantissa
* and exponent to keep it in exponent form
let supply = v(vdd)[0]
let half = supply / 2
let power = exponent(supply)
let mantissa = supply / 10^power
echo \\"vdd_v = \{$&mantissa\}e\{$&power\}\\"

* time at which y crosses half between points b - 1 and b
* A define looks up the vectors that it names when it is made, so this one
* follows the tran and half.
define crossing(y, b) time[b - 1] + (half - y[b - 1]) * (time[b] - time[b - 1]) / (y[b] - y[b - 1])

* the first conversion's data, before pd rises
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran last_data_$bit find v(data$bit) at=1.54u
end

* power-down state, clk stopped
meas tran pd_clkc find v(xdut.clkc) at=5u
meas tran pd_switch_p find v(xdut.xswitchp.gate) at=5u
meas tran pd_switch_n find v(xdut.xswitchn.gate) at=5u
meas tran pd_done find v(done) at=5u
foreach side p n
  foreach plate 1h 1l 2h 2l 3h 3l 4 5 6 7 8 9
    meas tran pd_bot_\{$side\}_$plate find v(xdut.bot\{$side\}_$plate) at=5u
  end
end
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran pd_data_$bit find v(data$bit) at=5u
end

* standby current, and its two halves to show it has settled
let drawn = -i(vdd)
meas tran standby_current_a avg drawn from=4u to=5u
meas tran window_a avg drawn from=4u to=4.5u
meas tran window_b avg drawn from=4.5u to=5u

* wakeup: the first done and falling clk edges after pd falls
let n = length(time)
let index = vector(n)
define first(condition) vecmin(index + n * (1 - condition))
let after = time gt 5.5u
let low_at = first(after * (v(done) lt half))
let rose_at = first((index ge low_at) * (v(done) gt half))
if rose_at < n
  let early_done = crossing(v(done), rose_at)
  let power = exponent(early_done)
  let mantissa = early_done / 10^power
  echo \\"early_done = \{$&mantissa\}e\{$&power\}\\"
else
  echo \\"early_done = none\\"
end
let high_at = first(after * (v(clk) gt half))
let fell_at = first((index ge high_at) * (v(clk) lt half))
let first_fall = crossing(v(clk), fell_at)
let power = exponent(first_fall)
let mantissa = first_fall / 10^power
echo \\"first_fall = \{$&mantissa\}e\{$&power\}\\"
.endc"}
