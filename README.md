# AQUAS

AQUAS is an ADC quick auto-sizer written in Tcl. From a short specification it sweeps gm/ID tables in
ngspice, works out an error budget, sizes a StrongARM comparator, a bootstrapped switch and a
split-monotonic CDAC, writes a sizes file and builds the converter from it: netlists, Magic layouts,
xschem testbenches and a CACE datasheet. The first design is `sar10`, a 10 bit, 1 MS/s duty-cycled SAR ADC
on SKY130 at 1.2 V for a sensor-node microcontroller.

Today the gm/ID tables are swept, and the comparator is built from a sizes file through netlist,
layout, extraction and its noise testbench. The sizer steps, the other cells and the converter are listed as open in `signoff/pending`.

## Use

| Command | Does |
|---|---|
| `make` | writes the netlists from `sizes/sar10.tcl` into `build/cells/`, netlists the testbenches from `xschem/` into `build/benches/`, draws the layouts into `build/gds/`, sweeps the gm/ID tables into `build/gmid/` and writes the predicted comparator noise into `build/noise/report.txt` |
| `make gmid` | sweeps the gm/ID tables of both LVT devices at every corner into `build/gmid/` when the models, the corners or the sweep changed, and plots them (`doc/gmid.rst`) |
| `bin/aquas lookup DEVICE CORNER QUANTITY -l L -gm_id X` | one figure from the tables, for example `bin/aquas lookup nfet_01v8_lvt ss id_w -l 0.35 -gm_id 15` |
| `make test` | runs the Tcl unit tests, then `signoff run signoff/sar10.toml` |
| `make check` | the Tcl unit tests alone |
| `make views` | copies the built netlists over the committed ones in `cells/` after a change of the sizes |
| `make wiring` | extracts the comparator layout and renews the mid-node wiring capacitance in `sizes/comparator_wiring.tcl` |

`make test` is the test command, and `.ci/run` runs it after installing what it needs.

## Requirements

The machine image provides ngspice 45, Magic 8.3, netgen, xschem 3.4, KLayout, the sky130A PDK under
`$PDK_ROOT` and the sign-off command `signoff`. `.ci/run` installs Tcl 8.6, tcllib, make, rsync and gnuplot
from Debian and stops with a message when one of the image's tools is missing.

`signoff` is the project's sign-off. It judges the built layouts and benches against the locked limits
in `signoff/sar10.limits.toml`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every failing item is still listed in `signoff/pending`, so nothing is signed off yet.

## Results

Figures of the extracted comparator from `signoff run signoff/sar10.toml`, run by `.ci/run` in a clean
clone at commit c3c659d, with the deck netlisted from the xschem testbench. The noise figure changes by
about its standard error (1.6 %) from run to run, because `trnoise` does not repeat.

| Corner | `comparator_noise.sigma_mv` | Standard error | Limit |
|---|---|---|---|
| tt, 1.20 V, 27 C | 0.180 mV | 1.61 % | 0.5 mV rms |
| ss, 1.14 V, 85 C | 0.204 mV | 1.63 % | 0.5 mV rms |
| ff, 1.26 V, -40 C | 0.145 mV | 1.60 % | 0.5 mV rms |
| ff, 1.26 V, 85 C (project row) | 0.246 mV | | 0.5 mV rms |

`make noise` predicts 0.217, 0.247, 0.176 and 0.310 mV at these corners, 20 % to 30 % above the bench
(`doc/comparator.rst`, section Predicted noise). The proof fault `half_load_caps` is not caught by this
comparator: halving its load capacitors gives 0.236 to 0.250 mV at ss (`doc/design_review.rst`).

The comparator layout is 370.6 um2 and passes drc, lvs and pex in the same run. The verdict is
`SIGNOFF OPEN`, because the rows of the converter benches are still open.

## Layout of the repository

| Path | Contents |
|---|---|
| `aquas/`, `bin/aquas` | the sizer and netlister |
| `sizes/` | sizes of every cell, and the extracted wiring that the noise prediction adds |
| `cells/` | cell netlists written from the sizes (generated, committed) |
| `layout/` | Magic Tcl layout generators |
| `benches/` | Tcl post scripts of the benches and hand-written ngspice decks |
| `xschem/` | xschem testbench schematics and cell symbols, with the `xschemrc` and `netlist.tcl` that `make benches` runs them through |
| `signoff/` | `sar10.toml`, the locked `sar10.limits.toml`, `pending` |
| `tests/` | tcltest unit tests, `cases/`, `fixtures/`, `faults/` |
| `doc/` | design notes, `runtime.rst` |
