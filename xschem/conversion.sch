v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {conversion: 32 conversions at 1 MS/s of DC levels across the full scale} -940 -680 0 0 0.6 0.6 {}
T {supply, common mode and clock; clk starts low for half a period, so that the bootstrap capacitors are charged before the first tracking phase, and each falling edge starts a conversion} -940 -420 0 0 0.3 0.3 {}
T {differential input, split about the common mode} -940 -200 0 0 0.3 0.3 {}
T {Level i is vdd * (0.9 * ((2i + 1)/32 - 1) + 0.37/1024). It takes over an
edge after clk rises, while the switches track, and holds through the
conversion that follows.} -940 320 0 0 0.25 0.25 {}
T {The control section prints, for every conversion, the level, the falling
clk edge that started it, the done edge that ended it and the code read
2 ns after that edge, for benches/conversion.tcl.} -240 -480 0 0 0.25 0.25 {}
T {The deck keeps the default solver. With KLU this transient of the converter
runs more than 40 times slower. The step is held to 0.35 ns with Gear
integration: at 0.5 ns a latch of the logic was found flipped at ff and one
code of 32 was wrong, and longer steps lost whole decisions. reltol is 1e-4:
the comparator integrates for about half a nanosecond at tt, and with the
default 1e-3 it decided 2 mV the wrong way.} -940 -530 0 0 0.25 0.25 {}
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
C {devices/code_shown.sym} -940 -600 0 0 {name=SETUP only_toplevel=true value=".option method=gear reltol=1e-4
.param period=1u edge=1n
.csparam period=\{period\}
.func vd(i) \{vdd*(0.9*((2*i+1)/32-1)+0.37/1024)\}"}
C {devices/vsource.sym} -900 -320 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -900 -350 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -900 -290 0 0 {name=p2 lab=0}
C {devices/vsource.sym} -780 -320 0 0 {name=vcm value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -780 -350 0 0 {name=p3 lab=cm}
C {devices/lab_pin.sym} -780 -290 0 0 {name=p4 lab=0}
C {devices/vsource.sym} -660 -320 0 0 {name=vclk value="pulse(0 \{vdd\} \{period/2\} \{edge\} \{edge\} \{period/2-edge\} \{period\})" savecurrent=false}
C {devices/lab_pin.sym} -660 -350 0 0 {name=p5 lab=clk}
C {devices/lab_pin.sym} -660 -290 0 0 {name=p6 lab=0}
C {devices/vsource.sym} -900 60 0 0 {name=vdiff value="pwl(0 \{vd(0)\}
+ \{(1+0.5)*period+edge\} \{vd(0)\} \{(1+0.5)*period+2*edge\} \{vd(1)\} \{(2+0.5)*period+edge\} \{vd(1)\} \{(2+0.5)*period+2*edge\} \{vd(2)\}
+ \{(3+0.5)*period+edge\} \{vd(2)\} \{(3+0.5)*period+2*edge\} \{vd(3)\} \{(4+0.5)*period+edge\} \{vd(3)\} \{(4+0.5)*period+2*edge\} \{vd(4)\}
+ \{(5+0.5)*period+edge\} \{vd(4)\} \{(5+0.5)*period+2*edge\} \{vd(5)\} \{(6+0.5)*period+edge\} \{vd(5)\} \{(6+0.5)*period+2*edge\} \{vd(6)\}
+ \{(7+0.5)*period+edge\} \{vd(6)\} \{(7+0.5)*period+2*edge\} \{vd(7)\} \{(8+0.5)*period+edge\} \{vd(7)\} \{(8+0.5)*period+2*edge\} \{vd(8)\}
+ \{(9+0.5)*period+edge\} \{vd(8)\} \{(9+0.5)*period+2*edge\} \{vd(9)\} \{(10+0.5)*period+edge\} \{vd(9)\} \{(10+0.5)*period+2*edge\} \{vd(10)\}
+ \{(11+0.5)*period+edge\} \{vd(10)\} \{(11+0.5)*period+2*edge\} \{vd(11)\} \{(12+0.5)*period+edge\} \{vd(11)\} \{(12+0.5)*period+2*edge\} \{vd(12)\}
+ \{(13+0.5)*period+edge\} \{vd(12)\} \{(13+0.5)*period+2*edge\} \{vd(13)\} \{(14+0.5)*period+edge\} \{vd(13)\} \{(14+0.5)*period+2*edge\} \{vd(14)\}
+ \{(15+0.5)*period+edge\} \{vd(14)\} \{(15+0.5)*period+2*edge\} \{vd(15)\} \{(16+0.5)*period+edge\} \{vd(15)\} \{(16+0.5)*period+2*edge\} \{vd(16)\}
+ \{(17+0.5)*period+edge\} \{vd(16)\} \{(17+0.5)*period+2*edge\} \{vd(17)\} \{(18+0.5)*period+edge\} \{vd(17)\} \{(18+0.5)*period+2*edge\} \{vd(18)\}
+ \{(19+0.5)*period+edge\} \{vd(18)\} \{(19+0.5)*period+2*edge\} \{vd(19)\} \{(20+0.5)*period+edge\} \{vd(19)\} \{(20+0.5)*period+2*edge\} \{vd(20)\}
+ \{(21+0.5)*period+edge\} \{vd(20)\} \{(21+0.5)*period+2*edge\} \{vd(21)\} \{(22+0.5)*period+edge\} \{vd(21)\} \{(22+0.5)*period+2*edge\} \{vd(22)\}
+ \{(23+0.5)*period+edge\} \{vd(22)\} \{(23+0.5)*period+2*edge\} \{vd(23)\} \{(24+0.5)*period+edge\} \{vd(23)\} \{(24+0.5)*period+2*edge\} \{vd(24)\}
+ \{(25+0.5)*period+edge\} \{vd(24)\} \{(25+0.5)*period+2*edge\} \{vd(25)\} \{(26+0.5)*period+edge\} \{vd(25)\} \{(26+0.5)*period+2*edge\} \{vd(26)\}
+ \{(27+0.5)*period+edge\} \{vd(26)\} \{(27+0.5)*period+2*edge\} \{vd(27)\} \{(28+0.5)*period+edge\} \{vd(27)\} \{(28+0.5)*period+2*edge\} \{vd(28)\}
+ \{(29+0.5)*period+edge\} \{vd(28)\} \{(29+0.5)*period+2*edge\} \{vd(29)\} \{(30+0.5)*period+edge\} \{vd(29)\} \{(30+0.5)*period+2*edge\} \{vd(30)\}
+ \{(31+0.5)*period+edge\} \{vd(30)\} \{(31+0.5)*period+2*edge\} \{vd(31)\})" savecurrent=false}
C {devices/lab_pin.sym} -900 30 0 0 {name=p7 lab=diff}
C {devices/lab_pin.sym} -900 90 0 0 {name=p8 lab=0}
C {devices/vcvs.sym} -700 -80 0 0 {name=einp value=0.5}
C {devices/lab_pin.sym} -700 -110 0 0 {name=p9 lab=inp}
C {devices/lab_pin.sym} -700 -50 0 0 {name=p10 lab=cm}
C {devices/lab_pin.sym} -740 -100 0 0 {name=p11 lab=diff}
C {devices/lab_pin.sym} -740 -60 0 0 {name=p12 lab=0}
C {devices/vcvs.sym} -560 -80 0 0 {name=einn value=-0.5}
C {devices/lab_pin.sym} -560 -110 0 0 {name=p13 lab=inn}
C {devices/lab_pin.sym} -560 -50 0 0 {name=p14 lab=cm}
C {devices/lab_pin.sym} -600 -100 0 0 {name=p15 lab=diff}
C {devices/lab_pin.sym} -600 -60 0 0 {name=p16 lab=0}
C {sar10.sym} -100 -40 0 0 {name=xdut}
C {devices/lab_pin.sym} -240 -150 0 0 {name=p17 lab=inp}
C {devices/lab_pin.sym} -240 -130 0 0 {name=p18 lab=inn}
C {devices/lab_pin.sym} -240 30 0 0 {name=p19 lab=clk}
C {devices/lab_pin.sym} -240 70 0 0 {name=p20 lab=0}
C {devices/lab_pin.sym} -100 -200 0 0 {name=p21 lab=vdd}
C {devices/lab_pin.sym} -100 120 0 0 {name=p22 lab=0}
C {devices/lab_wire.sym} 90 -150 0 0 {name=p23 lab=data9}
C {devices/noconn.sym} 100 -150 0 1 {name=l1}
C {devices/lab_wire.sym} 90 -130 0 0 {name=p24 lab=data8}
C {devices/noconn.sym} 100 -130 0 1 {name=l2}
C {devices/lab_wire.sym} 90 -110 0 0 {name=p25 lab=data7}
C {devices/noconn.sym} 100 -110 0 1 {name=l3}
C {devices/lab_wire.sym} 90 -90 0 0 {name=p26 lab=data6}
C {devices/noconn.sym} 100 -90 0 1 {name=l4}
C {devices/lab_wire.sym} 90 -70 0 0 {name=p27 lab=data5}
C {devices/noconn.sym} 100 -70 0 1 {name=l5}
C {devices/lab_wire.sym} 90 -50 0 0 {name=p28 lab=data4}
C {devices/noconn.sym} 100 -50 0 1 {name=l6}
C {devices/lab_wire.sym} 90 -30 0 0 {name=p29 lab=data3}
C {devices/noconn.sym} 100 -30 0 1 {name=l7}
C {devices/lab_wire.sym} 90 -10 0 0 {name=p30 lab=data2}
C {devices/noconn.sym} 100 -10 0 1 {name=l8}
C {devices/lab_wire.sym} 90 10 0 0 {name=p31 lab=data1}
C {devices/noconn.sym} 100 10 0 1 {name=l9}
C {devices/lab_wire.sym} 90 30 0 0 {name=p32 lab=data0}
C {devices/noconn.sym} 100 30 0 1 {name=l10}
C {devices/lab_wire.sym} 90 70 0 0 {name=p33 lab=done}
C {devices/noconn.sym} 100 70 0 1 {name=l11}
C {devices/code.sym} 200 -380 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
define exponent(x) floor(log10(abs(x) + (x eq 0)))
save vdd clk diff done data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
tran 0.35n 32.55u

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

* one conversion a slot
* A done edge is a rise after done was seen low following the falling clk
* edge, before the next falling edge. A conversion without one prints
* nothing, and benches/conversion.tcl reports it.
let n = length(time)
let index = vector(n)
define first(condition) vecmin(index + n * (1 - condition))
let slot = 0
repeat 32
  let fell_at = first((time gt (slot + 0.75) * period) * (v(clk) lt half))
  let start = crossing(v(clk), fell_at)
  let low_at = first((time gt start) * (v(done) lt half))
  let rose_at = first((index ge low_at) * (time lt start + period) * (v(done) gt half))
  if rose_at < n
    let level = v(diff)[fell_at]
    let finish = crossing(v(done), rose_at)
    let read_at = floor(mean(time le finish + 2n) * n - 0.5)
    let code = 0
    foreach bit 9 8 7 6 5 4 3 2 1 0
      let code = code + 2^$bit * (v(data$bit)[read_at] gt half)
    end

    let power = exponent(level)
    let mantissa = level / 10^power
    echo \\"level_$&slot = \{$&mantissa\}e\{$&power\}\\"
    let power = exponent(start)
    let mantissa = start / 10^power
    echo \\"start_$&slot = \{$&mantissa\}e\{$&power\}\\"
    let power = exponent(finish)
    let mantissa = finish / 10^power
    echo \\"done_$&slot = \{$&mantissa\}e\{$&power\}\\"
    echo \\"code_$&slot = $&code\\"
  end
  let slot = slot + 1
end
.endc"}
