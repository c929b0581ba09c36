* turnsense calibration: power-up, the offset search and the verify ramp, logic co-simulated

.include $ROOT/benches/models.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/search.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
xclock clk 0 bench_clock vhigh={vdd}
xbias ibias vdd bench_bias
xref vref 0 bench_reference

* Reset is released 100 ns before the clock edge at 3 us, which is cycle 0 of the sequence, as in
* the loop testbench. The shunt carries the loop testbench's first load, which the shorted input
* keeps out of the calibration.
vreset rst_n 0 pwl(0 0 2.9u 0 2.902u {vdd})
vcal cal_start 0 0
iload 0 top 0.8
xshunt vinp vinn top 0 bench_shunt

* Modulator
* The blocks stand at the top level in exactly the order and under the names of the block runs,
* so that the kit draws the same mismatch for them as in the block runs of the same sample. The
* modulator subcircuit would put the clock generator first. The clock generator and the logic,
* which the block runs replace with bench sources, come last.
xdiv vref 0 vcmi vcmi2 trimh triml refdiv
xint1 vdd 0 ibias ibias2 vinp vinn vref vcmi trimh triml v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e y short reset_q dac_enable search
+ trim0 trim1 trim2 trim3 trim4 trim5
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int1
xint2 vdd 0 ibias2 v1p v1n vref vcmi2 v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int2
xcomp vdd 0 v2p v2n strobe y yb comp
xreset reset_q ph2b int_reset vdd vdd 0 sg13g2_dfrbpq_2
xclk vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe clkgen

xlogic vdd 0 ph1 rst_n cal_start y trim0 trim1 trim2 trim3 trim4 trim5
+ search short int_reset dac_enable ready bitstream search_logic

* the loop testbench's options, which keep the supply ramp converging
.option method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(bitstream) v(ready) v(reset_q) v(vinp) v(vinn) v(vdd)
+ v(v1p) v(v1n) v(v2p) v(v2n)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vsupply)

.control
* XSPICE devices lower trtol to 1 for the whole circuit; xtrtol keeps the default of 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let bitstream = v(bitstream)
let ready = v(ready)
* the integrators' reset as the retiming flop gives it, one cycle after the logic's
let int_reset = v(reset_q)
let vin = v(vinp)-v(vinn)
let v1 = v(v1p)-v(v1n)
let v2 = v(v2p)-v(v2n)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
wrdata calibration_wave.txt clk bitstream ready int_reset vin v1 v2 trim0 trim1 trim2 trim3 trim4 trim5
* The CPU time of the run, which ngspice logs by itself only when it ends the batch run.
rusage all
* ngspice in batch mode runs the analysis once more after this block unless it quits here.
quit
.endc

* ready rises at the clock edge of 82.5 us, and the record ends three cycles later
.tran 10n 84u 0 25n uic
.end
