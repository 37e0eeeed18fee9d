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

The comparator is sized for 0.45 mV rms at the noisier of ss and of ff at 1.26 V and 85 C, and for a
decision on half an LSB within 0.85 of 15 ns at ss and at the lowest input common mode of a
conversion, 0.877 of vdd/2, where the monotonic steps of the array leave the last decision. The
prediction is the sizing report of `make sized`, with every device read at its own finger width.
The bench figures are from one run of `signoff run signoff/sar10.toml --only spec` on the extracted
layout of the sizes of commit 10138c0. The noise figure changes by about its standard error (1.7 %)
from run to run, because `trnoise` does not repeat, and the decision times do not change. Read at its
own widths the comparator moved from a 2.05 um tail and a 1.47 um pair to a 1.15 um tail (ratio 0.35)
and a 1.64 um pair; the seven tail ratios lie within 6 % in energy a decision.

| Corner | Predicted noise | `sigma_mv` | Predicted decision, mid supply and lowest common mode | `decision_ns` (1 mV, mid supply) | `decision_low_ns` (half an LSB from the threshold, lowest common mode) | Limit |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.333 mV | 0.304 mV | 3.24 ns, 8.39 ns | 3.64 ns | 9.40 ns | 0.5 mV rms, 15 ns |
| ss, 1.14 V, 85 C | 0.377 mV | 0.340 mV | 5.42 ns, 12.9 ns | 5.64 ns | 13.64 ns | 0.5 mV rms, 15 ns |
| ff, 1.26 V, -40 C | 0.276 mV | 0.243 mV | 2.03 ns, 6.07 ns | 2.40 ns | 7.0 ns | 0.5 mV rms, 15 ns |
| ff, 1.26 V, 85 C (project row) | 0.444 mV | 0.384 mV | 1.35 ns, 2.19 ns | not run | not run | 0.5 mV rms, 15 ns |

The noise prediction reads 9 % to 16 % above the bench. At the lowest common mode the decision
prediction reads 5 % to 13 % below the bench at tt, ss and ff, and at ss the bench leaves 1.4 ns of
the window. The comparator of commit 34b0125, extracted, had an offset of about -0.6 mV at mid
supply, and its threshold moved by up to 0.25 mV over a conversion at ff and 85 C (comparator note,
section Predicted and measured). The comparator layout is 304.55 um2 (299.1 um2 at commit 34b0125,
370.6 um2 before it was sized), and it passes drc, lvs and pex in the same run. The proof fault `half_load_caps` is not caught. The added capacitance is
already below what the least load device gives, so the faulted sizer keeps the load, picks a wider
tail, and the noise moves by -1 % to +3 %, to 0.349 mV at ss (comparator note, section Proof fault).
The error budget of the allocations gives 9.00 bit against the 8.5 bit row, and 9.06 bit with the
sized array's own kT/C and CDAC error (`doc/budget.rst`).

The capacitor array is sized from a 1.0 x 1.0 um MIM unit of 2.645 fF, set by the kit's least MIM
width, with 512 units a side (1.354 pF). Its matching Monte Carlo of 16 arrays gives a largest
abs(DNL) of 0.231 LSB and a CDAC error of 0.056 LSB rms, and its switching, split-monotonic on the
three MSBs, takes 423 C_u Vref^2 a conversion without wiring. The sizer reads the array's extracted
wiring (`sizes/cdac_wiring.tcl`), which adds 111 fF from each top plate to its own bottom plates,
74 fF to `vss`, 450 fF from the bottom-plate wires to `vss` and 156 fF between those wires on each side. With it, the
comparator's input in reset and the switch's drain, the predicted gain is 0.9448, 0.9564 and 0.9295
at tt, ss and ff against 0.9447, 0.9563 and 0.9292 on the `cdac_weights` bench, every step agrees
within 0.06 unit, and the project row `cdac_gain` (at least 0.9215) is met at every corner. The switching
energy is 2.80 pJ a conversion at tt with the wiring against 1.61 pJ without it, 2.8 uW at 1 MS/s
(`make sized` and `signoff sim signoff/sar10.toml cdac_weights` in the work tree of the array wiring
change on top of commit 8b0d632, `doc/cdac.rst`). `bin/aquas ramp` gives every code of its ideal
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
so the converter has 508 with the comparator and both switches. Its settling delay is sized so that
the array gets the 25 ns it needs at ss from a decision to the next comparator clock, and every pMOS
that power-down leaves off across the supply is drawn at 0.5 um, which holds the leakage sum to
324 nA at ff and 27 C against 0.5 uA. The figures below are from `signoff sim signoff/sar10.toml
conversion --corner C` and `signoff sim signoff/sar10.toml powerdown --corner C` (`--at temp=27` at
ff) on the schematic netlists, in the work tree of the logic change on top of commit 3ebbfb4:

| Corner | `conversion_error` | `conversion_time` | Power-down states | Standby current, measured and summed |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.47 LSB | 214 ns | all held | 19.7 nA, 19.8 nA |
| ss, 1.14 V, 85 C | 0.53 LSB | 314 ns | all held | 38.6 nA (no sum at 85 C) |
| ff, 1.26 V, -40 C | 0.86 LSB | 141 ns | all held | 4.4 nA (no sum at -40 C) |
| ff, 1.26 V, 27 C | not run | not run | all held | 311 nA, 324 nA |
| Limit | 1 LSB | 500 ns | | 1 uA (`standby` row, not built) |

The rows are met on the schematic and stay open in `signoff/pending` until `sar10` is laid out; the
locked pending list takes only `tool:` rows, so they stand there as such, and the items met on the
schematic gate CI. At ff and 85 C, outside the rows' corners, the conversion reads 0.78 LSB. A
conversion costs 10.0 CPU-s at ss (7.9 with `bypass=1`), eleven to fourteen times the plan's
0.7 CPU-s, mostly because the benches hold the step to 0.35 ns (`doc/runtime.rst`). The fault `inverted_bit` makes bit 5 take the inverted decision and is caught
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
