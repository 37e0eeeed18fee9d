v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator_noise: input-referred noise of the StrongARM comparator} -880 -660 0 0 0.6 0.6 {}
T {input program and clock, reset by the control section for each run} -880 -580 0 0 0.3 0.3 {}
T {Every clock and level edge sits a quarter quantum off the trnoise grid.
An edge that lands on a noise sample point stalls the time step.} -880 -200 0 0 0.25 0.25 {}
T {differential input (ramp, two-level pattern and noise), split about the common mode} -880 -130 0 0 0.3 0.3 {}
T {start of evaluation for .noise} 460 -180 0 0 0.3 0.3 {}
T {The clock sits at vdd in DC, and two noiseless resistors hold mid_p and mid_n
at vss, as they are when evaluation begins. Without them the DC solution is
the balanced latch, whose conducting latch and inverter devices read several
times the density of the integrating input pair. The transients open them.
The resistors reach nodes inside xdut, so they are written out in HOLD.} 460 -40 0 0 0.25 0.25 {}
T {The control section finds the density with .noise and the decision times
at mid supply and at the lowest common mode of the array, then runs the
pilot ramp and the main run, which write decisions.txt
for benches/comparator_noise.tcl.} 180 -490 0 0 0.25 0.25 {}
N -840 -340 -840 -310 {lab=vdd}
N -840 -250 -840 -230 {lab=0}
N -680 -340 -680 -310 {lab=cm}
N -680 -250 -680 -230 {lab=0}
N -520 -340 -520 -310 {lab=clk}
N -520 -250 -520 -230 {lab=0}
N -840 -60 -360 -60 {lab=diff}
N -840 -60 -840 -30 {lab=diff}
N -360 -60 -360 0 {lab=diff}
N -360 0 -340 0 {lab=diff}
N -360 -60 -180 -60 {lab=diff}
N -180 -60 -180 0 {lab=diff}
N -180 0 -160 0 {lab=diff}
N -840 30 -840 50 {lab=level}
N -840 50 -840 70 {lab=level}
N -840 130 -840 150 {lab=ramp}
N -840 150 -840 170 {lab=ramp}
N -840 230 -840 250 {lab=0}
N -300 -30 -300 -10 {lab=inp}
N -300 50 -300 80 {lab=cm}
N -120 -30 -120 -10 {lab=inn}
N -120 50 -120 80 {lab=cm}
N 70 -10 100 -10 {lab=inp}
N 70 10 100 10 {lab=inn}
N 70 50 100 50 {lab=clk}
N 200 -70 200 -50 {lab=vdd}
N 200 90 200 110 {lab=0}
N 300 0 360 0 {lab=outp}
N 300 40 360 40 {lab=outn}
C {devices/code_shown.sym} -880 -520 0 0 {name=SETUP only_toplevel=true value=".options klu
.param bits=10 split=3 lowest=0
.param quantum=1n cycle_quanta=120 eval_quanta=60 start_quanta=60
.param noise_rms=0 ramp_low=1m ramp_high=1m ramp_stop=1u
.param level_mid=\{lowest*vdd/2**bits\} level_half=0 level_quanta=90"}
C {devices/vsource.sym} -840 -280 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -840 -340 0 0 {name=p1 lab=vdd}
C {devices/gnd.sym} -840 -230 0 0 {name=l1 lab=0}
C {devices/vsource.sym} -680 -280 0 0 {name=vcm value=\{vdd/2*(1-lowest*(2**(-split)-2**(-(bits-1))))\} savecurrent=false}
C {devices/lab_pin.sym} -680 -340 0 0 {name=p2 lab=cm}
C {devices/gnd.sym} -680 -230 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -520 -280 0 0 {name=vclk value="dc \{vdd\} pulse(0 \{vdd\} \{(start_quanta+0.25)*quantum\} \{quantum/2\} \{quantum/2\}
+ \{eval_quanta*quantum\} \{cycle_quanta*quantum\})" savecurrent=false}
C {devices/lab_pin.sym} -520 -340 0 0 {name=p3 lab=clk}
C {devices/gnd.sym} -520 -230 0 0 {name=l3 lab=0}
C {devices/lab_wire.sym} -560 -60 0 0 {name=p4 lab=diff}
C {devices/vsource.sym} -840 0 0 0 {name=vnoise value="dc 0 trnoise(\{noise_rms\} \{quantum\} 0 0)" savecurrent=false}
C {devices/lab_pin.sym} -840 50 0 0 {name=p5 lab=level}
C {devices/vsource.sym} -840 100 0 0 {name=vlevel value="dc 0 pulse(\{level_mid-level_half\} \{level_mid+level_half\}
+ \{(start_quanta+level_quanta+0.25)*quantum\} \{quantum/2\} \{quantum/2\}
+ \{(cycle_quanta-1)*quantum\} \{2*cycle_quanta*quantum\})" savecurrent=false}
C {devices/lab_pin.sym} -840 150 0 0 {name=p6 lab=ramp}
C {devices/vsource.sym} -840 200 0 0 {name=vramp value="dc 0 ac 1 pwl(0 \{ramp_low\} \{ramp_stop\} \{ramp_high\})" savecurrent=false}
C {devices/gnd.sym} -840 250 0 0 {name=l4 lab=0}
C {devices/vcvs.sym} -300 20 0 0 {name=einp value=0.5}
C {devices/lab_pin.sym} -300 -30 0 0 {name=p7 lab=inp}
C {devices/gnd.sym} -340 40 0 0 {name=l5 lab=0}
C {devices/lab_pin.sym} -300 80 0 0 {name=p8 lab=cm}
C {devices/vcvs.sym} -120 20 0 0 {name=einn value=-0.5}
C {devices/lab_pin.sym} -120 -30 0 0 {name=p9 lab=inn}
C {devices/gnd.sym} -160 40 0 0 {name=l6 lab=0}
C {devices/lab_pin.sym} -120 80 0 0 {name=p10 lab=cm}
C {comparator.sym} 200 20 0 0 {name=xdut}
C {devices/lab_pin.sym} 70 -10 0 0 {name=p11 lab=inp}
C {devices/lab_pin.sym} 70 10 0 0 {name=p12 lab=inn}
C {devices/lab_pin.sym} 70 50 0 0 {name=p13 lab=clk}
C {devices/lab_pin.sym} 200 -70 0 0 {name=p14 lab=vdd}
C {devices/gnd.sym} 200 110 0 0 {name=l7 lab=0}
C {devices/lab_wire.sym} 350 0 0 0 {name=p15 lab=outp}
C {devices/noconn.sym} 360 0 0 1 {name=l8}
C {devices/lab_wire.sym} 350 40 0 0 {name=p16 lab=outn}
C {devices/noconn.sym} 360 40 0 1 {name=l9}
C {devices/code_shown.sym} 460 -120 0 0 {name=HOLD only_toplevel=true value=".param hold=10
rhold_p xdut.mid_p 0 \{hold\} noisy=0
rhold_n xdut.mid_n 0 \{hold\} noisy=0"}
C {devices/code.sym} 40 -540 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
set pilot_count = 600
set main_count = 6200
let record_count = $pilot_count + $main_count
echo \\"# comparator_noise decisions $&record_count\\" > decisions.txt

* white density at the start of evaluation
* We read it at 30 MHz, above the flicker corner of the input pair and far
* below the pole of the held mid nodes. The noise analysis needs the sparse
* solver, because ngspice has no noise analysis with KLU.
option sparse
op
let half = v(vdd) / 2
set half = \\"$&half\\"
let rise = max(v(xdut.mid_p), v(xdut.mid_n))
if rise > 0.05
  echo \\"comparator_noise: the held mid nodes are $&rise V above vss\\"
  quit 1
end
noise v(xdut.mid_p,xdut.mid_n) vramp lin 1 30meg 30meg
let density = inoise_spectrum
set density = \\"$&density\\"
let density_nv = density * 1e9
echo \\"density_nv = $&density_nv\\"

* decision time at 1 mV without noise, from the second cycle
option klu
alterparam hold = 1e15
reset
tran 200p 249.9n 0 200p
let rise_at = 180.5 * 1n
let settled = (time gt rise_at) * (v(outp) gt $half)
let decision_time = vecmin(time + 1 - settled) - rise_at
if decision_time > 50n
  echo \\"comparator_noise: no decision within 50 ns at 1 mV\\"
  quit 1
end
set decision_time = \\"$&decision_time\\"
let decision_ns = decision_time * 1e9
echo \\"decision_ns = $&decision_ns\\"

* half an LSB either side of the threshold at the lowest common mode
* The level source carries half an LSB, vdd/2^bits, while lowest is 1,
* because an alterparam to an expression of vdd fails in the sign-off deck.
* A shift on the ramp source moves the input, which is the shift plus half
* an LSB. Twelve halvings of 8 mV find the threshold to 2 uV; an input that
* has not decided by 715 ns counts as below it. Every run opens a new plot,
* so the search keeps its bounds in variables. Cold, this decision can take
* several times the window, so clk stays high for 300 ns here and the
* second rise comes at 420 ns. The runs stop at 719.9 ns: stopping at
* 720 ns, a whole number of 200 ps steps, failed with a step too small at
* ff in the last run of the search.
alterparam lowest = 1
alterparam eval_quanta = 300
alterparam cycle_quanta = 360
set lower = -4e-3
set upper = 4e-3
repeat 12
  let input_shift = ($lower + $upper) / 2
  set input_shift = \\"$&input_shift\\"
  alterparam ramp_low = $input_shift
  alterparam ramp_high = $input_shift
  reset
  tran 200p 719.9n 0 200p
  let decided_at = vecmax(v(outp) * (time gt 421n) * (time lt 715n))
  if decided_at gt $half
    set upper = \\"$input_shift\\"
  else
    set lower = \\"$input_shift\\"
  end
end
let lsb_half = v(level)[0] - v(ramp)[0]
set lsb_half = \\"$&lsb_half\\"
let threshold = ($lower + $upper) / 2
set threshold = \\"$&threshold\\"
let offset_low_mv = ($threshold + $lsb_half) * 1e3
echo \\"offset_low_mv = $&offset_low_mv\\"

* above the threshold outp rises, below it outn
set decision_low = 0
set below = 0
repeat 2
  let input_shift = $threshold + $lsb_half * (1 - 2 * $below)
  set input_shift = \\"$&input_shift\\"
  alterparam ramp_low = $input_shift
  alterparam ramp_high = $input_shift
  reset
  tran 200p 719.9n 0 200p
  let rise_at = 420.5 * 1n
  let winner = v(outp) * (1 - $below) + v(outn) * $below
  let settled = (time gt rise_at) * (winner gt $half)
  let time_low = vecmin(time + 1 - settled) - rise_at
  if time_low > 290n
    echo \\"comparator_noise: no decision within 290 ns half an LSB from the threshold at the lowest common mode\\"
    quit 1
  end
  if time_low > $decision_low
    set decision_low = \\"$&time_low\\"
  end
  set below = 1
end
let decision_low_ns = $decision_low * 1e9
echo \\"decision_low_ns = $&decision_low_ns\\"
alterparam lowest = 0
alterparam ramp_low = 1m
alterparam ramp_high = 1m

* timing from the decision time
* The noise grid is a twelfth of the decision time, about a seventh of the
* integration time. Reset is long enough for mid_p - mid_n to settle below
* 10 uV, 1 uV at the input.
let quantum = $decision_time / 12
let eval_quanta = 20
let reset_quanta = 20
let cycle_quanta = eval_quanta + reset_quanta + 1
let level_quanta = eval_quanta + 1 + floor(reset_quanta / 2)
let cycle = cycle_quanta * quantum
let first_sample = (reset_quanta + eval_quanta + 0.5) * quantum
let lead = eval_quanta * quantum - 0.3 * $decision_time
let noise_rms = $density * sqrt(1 / (2 * quantum))
set quantum = \\"$&quantum\\"
set cycle = \\"$&cycle\\"
set first_sample = \\"$&first_sample\\"
set lead = \\"$&lead\\"
alterparam quantum = $&quantum
alterparam cycle_quanta = $&cycle_quanta
alterparam eval_quanta = $&eval_quanta
alterparam start_quanta = $&reset_quanta
alterparam level_quanta = $&level_quanta
alterparam noise_rms = $&noise_rms

* pilot: a ramp over four guessed sigmas either side
* The guess integrates the white density over half the decision time.
let guess = $density * sqrt(1 / $decision_time)
let ramp_low = -4 * guess
let ramp_high = 4 * guess
let pilot_stop = $first_sample + ($pilot_count - 1) * $cycle
let ramp_stop = pilot_stop + $cycle
let slope = (ramp_high - ramp_low) / ramp_stop
set ramp_low = \\"$&ramp_low\\"
set slope = \\"$&slope\\"
alterparam ramp_low = $&ramp_low
alterparam ramp_high = $&ramp_high
alterparam ramp_stop = $&ramp_stop
alterparam level_mid = 0
alterparam level_half = 0
reset
save outp outn
tran $cycle $&pilot_stop $first_sample $quantum
linearize
let input = $ramp_low + $slope * (time - $lead)
let decision = v(outp) gt v(outn)
set wr_singlescale
set appendwrite
wrdata decisions.txt input decision

* rough offset and sigma from the pilot
* Decisions that disagree with an ideal step at the offset add up to
* 0.8 sigma / step, because the mean of |z| for a unit normal z is 0.8.
let step = $slope * $cycle
let ones = mean(decision) * length(decision)
let offset = input[length(input) - 1] - (ones - 0.5) * step
let ideal = input gt offset
let wrong = mean(abs(decision - ideal)) * length(decision)
let spread = wrong * step / 0.798
if spread < step
  let spread = step
end
echo \\"comparator_noise: pilot offset $&offset V, sigma $&spread V\\"

* main run: two levels at 1.57 sigma either side of the offset, where a
* probit fit learns most about sigma
let level_half = 1.57 * spread
let main_stop = $first_sample + ($main_count - 1) * $cycle
alterparam ramp_low = 0
alterparam ramp_high = 0
alterparam level_mid = $&offset
alterparam level_half = $&level_half
reset
save outp outn level
tran $cycle $&main_stop $first_sample $quantum
linearize
let input = v(level)
let decision = v(outp) gt v(outn)
wrdata decisions.txt input decision
.endc"}
