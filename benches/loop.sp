* turnsense loop: power-up, calibration, verify ramp, then 128 cycles at +20 mV and 128 at +40 mV

.include $ROOT/benches/models.spice
.include $ROOT/spice/turnsense.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
xclock clk 0 bench_clock vhigh={vdd}
xbias ibias vdd bench_bias
xref vref 0 bench_reference

* Reset is released 100 ns before the clock edge at 3 us, which is cycle 0 of the sequence.
* The loop runs from cycle 159 (82.5 us). The load steps from 0.8 A to 1.6 A in the second half
* of loop cycle 127, after that cycle's sample and before the next.
vreset rst_n 0 pwl(0 0 2.9u 0 2.902u {vdd})
vcal cal_start 0 0
iload 0 top pwl(0 0.8 146.35u 0.8 146.36u 1.6)
xshunt vinp vinn top 0 bench_shunt

xdut vdd 0 vinp vinn vref ibias clk rst_n cal_start bitstream ready
+ trim0 trim1 trim2 trim3 trim4 trim5 turnsense

* rshunt adds 1 TOhm from each node to ground (under 0.1 uV on a held 4 pF plate in a phase); it
* and reltol=1e-4 keep the supply ramp converging. At reltol=1e-3 the run stopped with a time step
* too small at points that moved with every change of the deck, in the ramp at slow and in the
* loop at typical and fast. Looser abstol and chgtol stopped the run in the same way.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(bitstream) v(ready) v(xdut.xmod.reset_q) v(vinp) v(vinn) v(vdd)
+ v(xdut.xmod.v1p) v(xdut.xmod.v1n) v(xdut.xmod.v2p) v(xdut.xmod.v2n)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vsupply)

* output swing during the +40 mV run
.meas tran v1p_low min v(xdut.xmod.v1p) from=146.5u to=210.5u
.meas tran v1n_low min v(xdut.xmod.v1n) from=146.5u to=210.5u
.meas tran v1p_high max v(xdut.xmod.v1p) from=146.5u to=210.5u
.meas tran v1n_high max v(xdut.xmod.v1n) from=146.5u to=210.5u
.meas tran v2p_low min v(xdut.xmod.v2p) from=146.5u to=210.5u
.meas tran v2n_low min v(xdut.xmod.v2n) from=146.5u to=210.5u
.meas tran v2p_high max v(xdut.xmod.v2p) from=146.5u to=210.5u
.meas tran v2n_high max v(xdut.xmod.v2n) from=146.5u to=210.5u
.meas tran int1_headroom_mv param='1000*min(min(v1p_low,v1n_low),vdd-max(v1p_high,v1n_high))'
.meas tran int2_headroom_mv param='1000*min(min(v2p_low,v2n_low),vdd-max(v2p_high,v2n_high))'

* Supply power in normal operation, over the +20 mV run. It counts the logic's output buffers
* but not the search logic itself, which comes from the flow's report.
.meas tran supply_current avg i(vsupply) from=82.5u to=146.5u
.meas tran analog_power_uw param='-1e6*vdd*supply_current'

.control
* XSPICE devices lower trtol to 1 for the whole circuit; xtrtol keeps the default of 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let bitstream = v(bitstream)
let ready = v(ready)
* the integrators' reset as the modulator's retiming flop gives it, one cycle after the logic's
let int_reset = v(xdut.xmod.reset_q)
let vin = v(vinp)-v(vinn)
let v1 = v(xdut.xmod.v1p)-v(xdut.xmod.v1n)
let v2 = v(xdut.xmod.v2p)-v(xdut.xmod.v2n)

* common mode and swing of both integrators over the +40 mV run
let v1_cm = 1000*(v(xdut.xmod.v1p)+v(xdut.xmod.v1n))/2
let v2_cm = 1000*(v(xdut.xmod.v2p)+v(xdut.xmod.v2n))/2
let v1_abs = 1000*abs(v1)
let v2_abs = 1000*abs(v2)
meas tran v1_cm_avg_mv avg v1_cm from=146.5u to=210.5u
meas tran v1_cm_min_mv min v1_cm from=146.5u to=210.5u
meas tran v1_cm_max_mv max v1_cm from=146.5u to=210.5u
meas tran v2_cm_avg_mv avg v2_cm from=146.5u to=210.5u
meas tran v2_cm_min_mv min v2_cm from=146.5u to=210.5u
meas tran v2_cm_max_mv max v2_cm from=146.5u to=210.5u
meas tran v1_swing_mv max v1_abs from=146.5u to=210.5u
meas tran v2_swing_mv max v2_abs from=146.5u to=210.5u
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
wrdata loop_wave.txt clk bitstream ready int_reset vin v1 v2 trim0 trim1 trim2 trim3 trim4 trim5
* The CPU time of the run, which ngspice logs by itself only when it ends the batch run.
rusage all
* ngspice in batch mode runs the analysis once more after this block unless it quits here.
quit
.endc

.tran 10n 211u 0 25n uic
.end
