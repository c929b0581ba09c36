* turnsense startup: supply ramp from zero, common mode of both integrators at the end of reset

.include $ROOT/benches/models.spice
.include $ROOT/spice/modulator.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
xclock clk 0 bench_clock vhigh={vdd}
xbias ibias vdd bench_bias
xref vref 0 bench_reference
vinp vinp 0 0
vinn vinn 0 0

* logic held in reset through kit buffers
xb_reset int_reset_d vdd vdd 0 sg13g2_buf_2
xb_short short_d vdd vdd 0 sg13g2_buf_2
xb_enable dac_enable_d 0 vdd 0 sg13g2_buf_2
xb_search search_d 0 vdd 0 sg13g2_buf_2
xb_code code_d 0 vdd 0 sg13g2_buf_2

xdut vdd 0 ibias vinp vinn vref clk ph1 y short_d int_reset_d dac_enable_d search_d
+ code_d code_d code_d code_d code_d code_d modulator

.option method=gear reltol=1e-4
.save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vref)
.tran 5n 26.1u 0 25n uic

.control
run

* end of reset: 10 us ramp and the 32-cycle CMFB wait
* A par() measure run from here finds its helper vector dropped by .save, so the common modes are
* formed as vectors first.
let cm1_wave = (v(xdut.v1p)+v(xdut.v1n))/2-v(vref)
let cm2_wave = (v(xdut.v2p)+v(xdut.v2n))/2-v(vref)
meas tran cm1 find cm1_wave at=26.0u
meas tran cm2 find cm2_wave at=26.0u
let cm_error_mv = 1000*max(abs(cm1),abs(cm2))
print cm_error_mv

* ngspice logs its counts by itself only when a batch run ends on its own, so print them here
rusage all
* quit, or batch mode runs the transient again after this block
quit
.endc
.end
