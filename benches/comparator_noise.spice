* comparator_noise: input-referred noise of the StrongARM comparator
.options klu

* input program and clock, reset by the control section for each run
.param quantum=200p cycle_quanta=120 eval_quanta=60 start_quanta=60
.param noise_rms=0 ramp_low=1m ramp_high=1m ramp_stop=100n
.param level_mid=0 level_half=0 level_quanta=90

* start of evaluation for .noise
* The clock sits at vdd in DC, and two noiseless resistors hold mid_p and mid_n
* at vdd, as they are when evaluation begins. Without them the DC solution is
* the balanced latch, whose conducting latch and inverter devices read several
* times the density of the integrating input pair. The transients open them.
.param hold=10
rhold_p xdut.mid_p vdd {hold} noisy=0
rhold_n xdut.mid_n vdd {hold} noisy=0

xdut clk inp inn outp outn vdd 0 comparator
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* Every edge sits a quarter quantum off the trnoise grid. An edge that lands on
* a noise sample point stalls the time step.
vclk clk 0 dc {vdd} pulse(0 {vdd} {(start_quanta+0.25)*quantum} {quantum/2} {quantum/2}
+ {eval_quanta*quantum} {cycle_quanta*quantum})

* differential input: ramp + two-level pattern + noise, split about the common mode
vramp ramp 0 dc 0 ac 1 pwl(0 {ramp_low} {ramp_stop} {ramp_high})
vlevel level ramp dc 0 pulse({level_mid-level_half} {level_mid+level_half}
+ {(start_quanta+level_quanta+0.25)*quantum} {quantum/2} {quantum/2}
+ {(cycle_quanta-1)*quantum} {2*cycle_quanta*quantum})
vnoise diff level dc 0 trnoise({noise_rms} {quantum} 0 0)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

.control
set num_threads=1
set pilot_count = 600
set main_count = 6200
let record_count = $pilot_count + $main_count
echo "# comparator_noise decisions $&record_count" > decisions.txt

* white density at the start of evaluation
* We read it at 30 MHz, above the flicker corner of the input pair and far
* below the pole of the held mid nodes. The noise analysis needs the sparse
* solver, because ngspice has no noise analysis with KLU.
option sparse
op
let half = v(vdd) / 2
set half = "$&half"
let drop = v(vdd) - min(v(xdut.mid_p), v(xdut.mid_n))
if drop > 0.05
  echo "comparator_noise: the held mid nodes are $&drop V below vdd"
  quit 1
end
noise v(xdut.mid_p,xdut.mid_n) vramp lin 1 30meg 30meg
let density = inoise_spectrum
set density = "$&density"
let density_nv = density * 1e9
echo "density_nv = $&density_nv"

* decision time at 1 mV without noise, from the second cycle
option klu
alterparam hold = 1e15
reset
tran 200p 50n 0 200p
let rise_at = 180.5 * 200p
let settled = (time gt rise_at) * (v(outp) gt $half)
let decision_time = vecmin(time + 1 - settled) - rise_at
set decision_time = "$&decision_time"
echo "comparator_noise: decision time $decision_time s at 1 mV"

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
set quantum = "$&quantum"
set cycle = "$&cycle"
set first_sample = "$&first_sample"
set lead = "$&lead"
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
set ramp_low = "$&ramp_low"
set slope = "$&slope"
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
echo "comparator_noise: pilot offset $&offset V, sigma $&spread V"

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
.endc
.end
