* comparator start of evaluation operating point, tt, schematic netlist
* Run from the project root: ngspice -b benches/comparator_start_op.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include cells/comparator.spice
.param vdd=1.2
xdut clk inp inn outp outn vdd 0 comparator
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
rhold_p xdut.mid_p 0 10 noisy=0
rhold_n xdut.mid_n 0 10 noisy=0
.control
set num_threads=1
op
let gm = @m.xdut.xinput_p1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xinput_p2.msky130_fd_pr__pfet_01v8_lvt[gm]
let id = abs(@m.xdut.xinput_p1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput_p2.msky130_fd_pr__pfet_01v8_lvt[id])
let gm_over_id = gm / id
let load = @m.xdut.xload_p1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let vth = @m.xdut.xlatch_p_p1.msky130_fd_pr__pfet_01v8_lvt[vth]
let kt = 1.380649e-23 * 300.15
let density = sqrt(2 * 4 * kt * (2 / 3) / gm)
print gm id gm_over_id load vth density
.endc
.end
