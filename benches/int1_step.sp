* turnsense int1_step: settling of the first integrator for its largest step, and a reset release

.include $ROOT/benches/models.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
xclock clk 0 bench_clock vhigh={vdd}
xbias ibias vdd bench_bias
xref vref 0 bench_reference

* Reset for 33 cycles, then from cycle 33: x = +0.5 -0.5 alternating with y set against it, so
* that cycles 34 to 38 each step v1 by a full 0.3 V (x - y = +-1.5 DAC levels).
* The input changes in the middle of ph2, after it was sampled. y changes 20 ns after the edge,
* early in ph1, where the comparator decides; int_reset goes through the modulator's retiming flop.
vinput vinp_src 0 pwl(0 50m 17375n 50m 17376n -50m 17875n -50m 17876n 50m
+ 18375n 50m 18376n -50m 18875n -50m 18876n 50m)
rinput vinp_src vinp 2
vground vinn_src 0 0
rground vinn_src vinn 2
vy y_src 0 pwl(0 0 16520n 0 16520.2n {vdd} 17020n {vdd} 17020.2n 0 17520n 0 17520.2n {vdd}
+ 18020n {vdd} 18020.2n 0 18520n 0 18520.2n {vdd} 19020n {vdd} 19020.2n 0)
* int_reset falls a cycle ahead, and the modulator's retiming flop, here too, ends the reset as
* ph2 of cycle 32 ends.
vreset reset_src 0 pwl(0 {vdd} 16020n {vdd} 16020.2n 0)

xb_y y y_src vdd 0 sg13g2_buf_2
xb_reset int_reset_d reset_src vdd 0 sg13g2_buf_2
xreset int_reset ph2b int_reset_d vdd vdd 0 sg13g2_dfrbpq_2
xb_short short 0 vdd 0 sg13g2_buf_2
xb_enable dac_enable vdd vdd 0 sg13g2_buf_2
xb_search search 0 vdd 0 sg13g2_buf_2
xb_code0 code0 0 vdd 0 sg13g2_buf_1
xb_code1 code1 0 vdd 0 sg13g2_buf_1
xb_code2 code2 0 vdd 0 sg13g2_buf_1
xb_code3 code3 0 vdd 0 sg13g2_buf_1
xb_code4 code4 0 vdd 0 sg13g2_buf_1
xb_code5 code5 vdd vdd 0 sg13g2_buf_1

xclk vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe clkgen
xdiv vref 0 vcmi vcmi2 trimh triml refdiv
xint1 vdd 0 ibias ibias2 vinp vinn vref vcmi trimh triml v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e y short int_reset dac_enable search
+ code0 code1 code2 code3 code4 code5
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int1

* the second integrator and the comparator load the first as in the modulator
xint2 vdd 0 ibias2 v1p v1n vref vcmi2 v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int2
xcomp vdd 0 v2p v2n strobe q qb comp

.option method=gear reltol=1e-4
.save v(v1p) v(v1n) v(ph2) v(vdd) v(xint1.sump) v(xint1.sumn)
.tran 1n 19.5u 0 2n uic


.control
run
let v1 = v(v1p)-v(v1n)
let half = 0.5*vecmax(v(vdd))

* reset release: summing-node common mode and v1 as the first cycle after it starts
let sum_cm = (v(xint1.sump)+v(xint1.sumn))/2
meas tran sum_cm_release find sum_cm at=16700n
meas tran v1_release find v1 at=16700n
let sum_cm_mv = 1000*sum_cm_release
let v1_release_uv = 1e6*v1_release
print sum_cm_mv
print v1_release_uv
let settle_ns = 0
let worst_step = 0
* the positive steps in cycles 36 and 38, the negative ones in 35 and 37
foreach cycle 35 36 37 38
  let start = $cycle*500n+250n
  let stop = $cycle*500n+480n
  meas tran phase_start when v(ph2)=$&half rise=1 from=$&start
  meas tran initial find v1 at=$&phase_start
  meas tran final find v1 at=$&stop
  let tolerance = 1m*abs(final-initial)
  let outside = (abs(v1-final) gt tolerance) and (time ge phase_start) and (time le stop)
  let last = vecmax(outside*time)
  let settle = 1e9*(last-phase_start)
  if settle gt settle_ns
    let settle_ns = settle
  end
  if abs(final-initial) gt worst_step
    let worst_step = abs(final-initial)
  end
end
let step_mv = 1000*worst_step
print settle_ns
print step_mv
* The CPU time of the run, which ngspice logs by itself only when it ends the batch run.
rusage all
* ngspice in batch mode runs the analysis once more after this block unless it quits here.
quit
.endc
.end
