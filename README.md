# AQUAS

AQUAS is an ADC quick auto-sizer written in Tcl. From a short specification it sweeps gm/ID tables in
ngspice, works out an error budget, sizes a StrongARM comparator, a bootstrapped switch and a
split-monotonic CDAC, writes a sizes file and builds the converter from it: netlists, Magic layouts,
xschem testbenches and a CACE datasheet. The first design is `sar10`, a 10 bit, 1 MS/s duty-cycled SAR ADC
on SKY130 at 1.2 V for a sensor-node microcontroller.

Today the gm/ID tables are swept, the error budget is worked out, and the comparator, the
bootstrapped sampling switch and the capacitor array are sized from their own equations and built
from the sizes through netlist, layout, extraction and their testbenches. The asynchronous SAR logic
and the bottom-plate drivers are sized and written as transistor netlists, and `sar10` is assembled
from the cell netlists and converts on its `conversion` and `powerdown` benches. The logic, the
drivers and the whole converter are not laid out yet. What is still open is listed in
`signoff/pending`.

## Use

| Command | Does |
|---|---|
| `make` | sweeps the gm/ID tables into `build/gmid/`, sizes `specs/sar10.tcl` into `build/sizes/` with its report, writes the error budget into `build/budget/`, writes the netlists from `sizes/sar10.tcl` into `build/cells/`, netlists the testbenches from `xschem/` into `build/benches/`, draws the layouts into `build/gds/`, extracts them into `build/extracted/` and reads their wiring tables into `build/wiring/`, and writes the plain-formula comparator noise into `build/noise/report.txt` |
| `bin/aquas budget specs/sar10.tcl` | prints the error budget and writes it as a Tcl dict (`doc/budget.rst`) |
| `bin/aquas size specs/sar10.tcl` | sizes the comparator, the capacitor array, the bootstrapped switch and the SAR logic from the specification, the tables and the extracted wiring, writes `sizes/sar10.tcl` and prints the sizing report (`doc/comparator.rst`, `doc/cdac.rst`, `doc/bootstrap_switch.rst`, `doc/sar_logic.rst`) |
| `bin/aquas ramp sizes/sar10.tcl`, `make ramp` | converts a slow ramp with the ideal model of the sized array and its switching scheme, and fails unless every code comes once and in order (`doc/cdac.rst`) |
| `make resize` | sizes into `build/sizes/` and copies the sizes over the committed `sizes/sar10.tcl` |
| `make gmid` | sweeps the gm/ID tables of both LVT devices at every corner into `build/gmid/` when the models, the corners or the sweep changed, and plots them (`doc/gmid.rst`) |
| `bin/aquas lookup DEVICE CORNER QUANTITY -l L -w W -gm_id X` | one figure from the tables at a length and finger width, for example `bin/aquas lookup nfet_01v8_lvt ss id_w -l 0.35 -w 1.64 -gm_id 15` |
| `make test` | runs the Tcl unit tests, then `signoff run signoff/sar10.toml` |
| `make check` | the Tcl unit tests alone |
| `make views` | copies the built netlists over the committed ones in `cells/` after a change of the sizes |
| `make wiring` | copies the wiring tables that `make` reads from the extracted layouts (`build/wiring/`) into `sizes/`: the comparator's mid and latch nodes in `sizes/comparator_wiring.tcl`, the switch's boosted node in `sizes/switch_wiring.tcl` and the array's plates and wires in `sizes/cdac_wiring.tcl`. `signoff run` holds each committed table equal to the one just extracted |

`make test` is the test command, and `.ci/run` runs it after installing what it needs.

## Requirements

The machine image provides ngspice 45, Magic 8.3, netgen, xschem 3.4, KLayout, the sky130A PDK under
`$PDK_ROOT` and the sign-off command `signoff`. `.ci/run` installs Tcl 8.6, tcllib, make, rsync and gnuplot
from Debian and stops with a message when one of the image's tools is missing.

`signoff` is the project's sign-off. It judges the built layouts and benches against the locked limits
in `signoff/sar10.limits.toml`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every failing item is still listed in `signoff/pending`, so nothing is signed off yet.

## Results

The comparator is a StrongARM latch with a pMOS input pair, sized for 0.45 mV rms at the noisier of
ss and of ff at 1.26 V and 85 C, and for a decision on half an LSB within 0.85 of 15 ns at the slower
of ss at 85 C and ss at -40 C (both at 1.14 V), at the input common mode and at the lowest one of a
conversion, 0.877 of vdd/2, where the monotonic steps of the array leave the last decisions. The
pair is pMOS because an nMOS pair is barely on at that common mode at ss, 1.14 V and -40 C. The
prediction is the sizing report of `make sized`, and the bench figures are the mean of three runs of
`signoff sim signoff/sar10.toml comparator_noise --corner C` on the extracted layout, in the work tree
of the change to the pMOS pair on top of commit addcda5 (comparator note, Predicted and measured).
The decision times are the same in every run.

| Corner | Predicted noise | `sigma_mv`, mean of three | Predicted decision, mid supply and lowest common mode | `decision_ns` (1 mV, mid supply) | `decision_low_ns` (half an LSB from the threshold, lowest common mode) | Limit |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.336 mV | 0.298 mV | 2.77 ns, 2.40 ns | 3.0 ns | 2.64 ns | 0.5 mV rms, 15 ns |
| ss, 1.14 V, 85 C | 0.373 mV | 0.321 mV | 4.00 ns, 3.47 ns | 4.2 ns | 3.8 ns | 0.5 mV rms, 15 ns |
| ff, 1.26 V, -40 C | 0.285 mV | 0.262 mV | 1.96 ns, 1.67 ns | 2.2 ns | 2.0 ns | 0.5 mV rms, 15 ns |
| ff, 1.26 V, 85 C (project row) | 0.447 mV | 0.396 mV | 1.66 ns, 1.54 ns | 2.0 ns | 2.0 ns | 0.5 mV rms, 15 ns |
| ss, 1.14 V, -40 C (`_cold` rows) | 0.196 mV | 0.151 mV | 12.75 ns, 8.08 ns | 11.0 ns | 7.0 ns | 0.5 mV rms, 15 ns |

The noise
prediction reads 8 % to 30 % above the bench and the decision model 5 % to 23 % below it at tt, ss
and ff, at either temperature of ff, and 15 % to 16 % above it at ss and -40 C, outside the 5 % and 10 % asked of them, so both stand
in `signoff/pending`. The extracted offset is -0.01 to -0.08 mV. The comparator layout is
359.51 um2 (304.55 um2 for the nMOS comparator of commit 10138c0), with 25 transistors, and it passes
drc, lvs and pex (`signoff run signoff/sar10.toml --only drc,lvs,pex`, same work tree). The proof
fault `half_load_caps` is not caught: the added capacitance is below what the least load device
gives, so the faulted sizer writes the same sizes (comparator note, section Proof fault).
The error budget of the allocations gives 9.00 bit against the 8.5 bit row, and 9.06 bit with the
sized array's own kT/C and CDAC error (`doc/budget.rst`).

The capacitor array is sized from a 1.0 x 1.0 um MIM unit of 2.645 fF, set by the kit's least MIM
width, with 512 units a side (1.354 pF). Its matching Monte Carlo of 16 arrays gives a largest
abs(DNL) of 0.231 LSB and a CDAC error of 0.056 LSB rms, and its switching, split-monotonic on the
three MSBs, takes 423 C_u Vref^2 a conversion without wiring. The sizer reads the array's extracted
wiring (`sizes/cdac_wiring.tcl`), which adds 111 fF from each top plate to its own bottom plates,
74 fF to `vss`, 450 fF from the bottom-plate wires to `vss` and 156 fF between those wires on each side. With it, the
comparator's input in reset and the switch's drain, the predicted gain is 0.9459, 0.9572 and 0.9309
at tt, ss and ff against 0.9458, 0.9572 and 0.9307 on the `cdac_weights` bench, every step agrees
within 0.06 unit, and the project row `cdac_gain` (at least 0.9215) is met at every corner. The switching
energy is 2.80 pJ a conversion at tt with the wiring against 1.61 pJ without it, 2.8 uW at 1 MS/s
(`make sized` and `signoff run signoff/sar10.toml` in the work tree of the change to the pMOS
pair on top of commit addcda5, `doc/cdac.rst`). `bin/aquas ramp` gives every code of its ideal
model once, and the fault `swapped_weights` is caught in `signoff run`.

The bootstrapped switch is sized to drive one side of the sized array, 512 units of 2.645 fF (a
1.0 x 1.0 um MIM unit), 1.354 pF, for a tracking error of a 0.484 MHz sine at 0.9 of full scale within
the 0.25 LSB rms allocation and a full-swing step within a quarter LSB. Its boost model conserves the
charge of the boosted island with every extracted coupling, the junctions at the drawn areas and each
corner's MIM density, and no factor fitted to the bench stays in it. The main device is 2 x 1.42 um at
L 0.35 um and the boost capacitor 67.7 fF at tt. The prediction is the sizing report of `make sized`,
the bench figures are from `signoff run signoff/sar10.toml --only spec` on the extracted switch, and
the top-of-swing gate-source voltage (at 0.95 vdd) is from a transient of the extracted switch with a
DC input, all on the sizes of commit 10138c0 (`doc/bootstrap_switch.rst`, Predicted and measured):

| Corner | Predicted error | `error_lsb` | Predicted HD3 | `hd3_dbc` | Predicted Vgs at top | Extracted Vgs at top |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.192 LSB | 0.167 LSB | -64.6 dBc | -65.8 dBc | 0.8428 V | 0.8427 V |
| ss, 1.14 V, 85 C | 0.247 LSB | 0.220 LSB | -62.4 dBc | -63.4 dBc | 0.8306 V | 0.8302 V |
| ff, 1.26 V, -40 C | 0.176 LSB | 0.139 LSB | -65.4 dBc | -67.4 dBc | 0.8490 V | 0.8485 V |
| ff, 1.26 V, 85 C | 0.158 LSB | 0.142 LSB | -66.3 dBc | -67.3 dBc | 0.8185 V | 0.8249 V |

The error is predicted within 15 % at tt, ss and ff at 85 C and 26 % high at ff, which stays open in
`signoff/pending`. HD3 is within 2.0 dB and the gate within 7 mV at every corner. The first
tracking phase after power-down boosts 1.1 % to 1.7 % more than the later ones (`switch_first_boost`).
The switch passes drc, lvs and pex in `signoff run signoff/sar10.toml`.

The asynchronous SAR logic (`doc/sar_logic.rst`) has 401 transistors and the bottom-plate drivers 60,
so the converter has 514 with the comparator and both switches. Its settling delay is sized so that
the array gets the 25 ns it needs at ss and at ss, 1.14 V, -40 C from a decision to the next
comparator clock, and every pMOS that power-down leaves off across the supply is drawn at 0.5 um,
which holds the leakage sum to 324 nA at ff and 27 C against 0.5 uA. The figures below are from
`signoff sim signoff/sar10.toml conversion --corner C` and `signoff sim signoff/sar10.toml powerdown
--corner C` (`--at` for the other temperatures) on the schematic netlists, in the work tree of the
change to the pMOS pair on top of commit addcda5:

| Corner | `conversion_error` | `conversion_time` | Power-down states | Standby current, measured and summed |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.85 LSB | 204 ns | all held | 22.4 nA, 19.8 nA |
| ss, 1.14 V, 85 C | 0.82 LSB | 300 ns | all held | 43.8 nA (no sum at 85 C) |
| ss, 1.14 V, -40 C (`_cold` rows) | 0.50 LSB | 305 ns | not run | not run |
| ff, 1.26 V, -40 C | 0.87 LSB | 135 ns | all held | 4.9 nA (no sum at -40 C) |
| ff, 1.26 V, 27 C | not run | not run | all held | 341 nA, 324 nA |
| Limit | 1 LSB | 500 ns | | 1 uA (`standby` row, not built) |

The rows are met on the schematic and stay open in `signoff/pending` until `sar10` is laid out; the
locked pending list takes only `tool:` rows, so they stand there as such, and the items met on the
schematic gate CI. The deck runs with reltol 1e-4, since with the default the comparator decided
2 mV the wrong way at tt. The error at tt and ss is larger than with the nMOS comparator (0.47 and
0.53 LSB), and the last decisions at tt and ff see the comparator's threshold at about -0.7 mV in the
converter against -0.06 mV on its own bench; the cause is not traced (`doc/sar_logic.rst`,
Conversion bench). On the
extracted comparator, switches and array (`benches/crossing.tcl`, outside CI) every conversion ends
at every crossing of tt, ss and ff with 1.14 V and 1.26 V and -40 C and 85 C, at most 370
ns at ss, 1.14 V, -40 C. The error reads up to 0.99 LSB at ss, because a held bottom plate that
its neighbour's wire kicks returns slowly through its least-width driver, which the schematic does
not show (1.43 LSB at ss, 1.14 V, 85 C with the comparator of commit addcda5). A conversion of the first assembled converter cost
10.0 CPU-s at ss (7.9 with `bypass=1`), eleven to fourteen times the plan's 0.7 CPU-s, mostly
because the benches hold the step to 0.35 ns, and reltol 1e-4 adds about 15 % (`doc/runtime.rst`). The fault `inverted_bit` makes bit 5 take the inverted decision and is caught
by the `conversion_error` item. The verdict is `SIGNOFF OPEN`, because the rows of the converter's
layout and of its dynamic, standby and wakeup benches are still open.

## Layout of the repository

| Path | Contents |
|---|---|
| `aquas/`, `bin/aquas` | the sizer and netlister |
| `specs/` | the converter specifications that the sizer reads |
| `sizes/` | sizes written by the sizer, and the extracted wiring that it adds to the nodes |
| `cells/` | cell netlists written from the sizes (generated, committed) |
| `layout/` | Magic Tcl layout generators |
| `benches/` | Tcl post scripts of the benches and hand-written ngspice decks |
| `xschem/` | xschem testbench schematics and cell symbols, with the `xschemrc` and `netlist.tcl` that `make benches` runs them through |
| `signoff/` | `sar10.toml`, the locked `sar10.limits.toml`, `pending` |
| `tests/` | tcltest unit tests, `cases/`, `fixtures/`, `faults/` |
| `doc/` | design notes, `runtime.rst` |
