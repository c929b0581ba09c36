* turnsense int1_step: settling of the first integrator for its largest step, and a reset release

.include $ROOT/benches/models.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

vsupply vdd 0 {vdd}
xclock clk 0 bench_clock vhigh={vdd}
xbias ibias vdd bench_bias
xref vref 0 bench_reference

* Reset for 2 cycles from an operating point in ph2 of a reset, then from cycle 2: x = +0.5 -0.5
* alternating with y set against it, so that cycles 3 to 7 each step v1 by a full 0.3 V
* (x - y = +-1.5 DAC levels).
* The input changes in the middle of ph2, after it was sampled. y changes 20 ns after the edge,
* early in ph1, where the comparator decides; int_reset goes through the modulator's retiming flop.
vinput vinp_src 0 pwl(0 50m 1875n 50m 1876n -50m 2375n -50m 2376n 50m
+ 2875n 50m 2876n -50m 3375n -50m 3376n 50m)
rinput vinp_src vinp 2
vground vinn_src 0 0
rground vinn_src vinn 2
vy y_src 0 pwl(0 0 1020n 0 1020.2n {vdd} 1520n {vdd} 1520.2n 0 2020n 0 2020.2n {vdd}
+ 2520n {vdd} 2520.2n 0 3020n 0 3020.2n {vdd} 3520n {vdd} 3520.2n 0)
* int_reset falls a cycle ahead, and the modulator's retiming flop, here too, ends the reset as
* ph2 of cycle 1 ends.
vreset reset_src 0 pwl(0 {vdd} 520n {vdd} 520.2n 0)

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

* Initial conditions of a settled reset, held only for the operating point, which lies in ph2.
* Both OTAs sit in unity gain through Ci and the Cs level shifter, with their summing nodes
* about their common-mode tap and each CMFB node where its outputs sit at vref. The retiming
* flop's slave latch holds its state in ph2, so its stored node is held asserted.
* The CMFB holds push only 1 uA per volt. At 1 A per volt the operating point at fast landed on
* a state with no current in the OTAs and cm at 9 V.
vhold hold 0 pwl(0 1 0.2n 0)
bhold1 xint1.sump 0 i='v(hold)*(v(xint1.sump)-v(vcmi)-0.5*(v(v1p)-v(v1n)))'
bhold2 xint1.sumn 0 i='v(hold)*(v(xint1.sumn)-v(vcmi)+0.5*(v(v1p)-v(v1n)))'
bhold3 xint1.xota.cm 0 i='1e-6*v(hold)*(v(vref)-0.5*(v(v1p)+v(v1n)))'
bhold4 xint2.sump 0 i='v(hold)*(v(xint2.sump)-v(vcmi2)-0.5*(v(v2p)-v(v2n)))'
bhold5 xint2.sumn 0 i='v(hold)*(v(xint2.sumn)-v(vcmi2)+0.5*(v(v2p)-v(v2n)))'
bhold6 xint2.xota.cm 0 i='1e-6*v(hold)*(v(vref)-0.5*(v(v2p)+v(v2n)))'
bhold7 xreset.net5 0 i='v(hold)*(v(xreset.net5)-v(vdd))'

* Without rshunt, and with the CMFB holds at 1 A per volt, the operating point failed at typical.
* 1 TOhm from every node moves a held 4 pF plate by under 0.1 uV in a cycle. At slow it still
* fails, and ngspice falls back on a transient operating point with the holds in place.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(v1p) v(v1n) v(ph2) v(vdd) v(xint1.sump) v(xint1.sumn)
.tran 1n 4u 0 2n


.control
run
let v1 = v(v1p)-v(v1n)
let half = 0.5*vecmax(v(vdd))

* reset release: summing-node common mode and v1 as the first cycle after it starts
let sum_cm = (v(xint1.sump)+v(xint1.sumn))/2
meas tran sum_cm_release find sum_cm at=1200n
meas tran v1_release find v1 at=1200n
let sum_cm_mv = 1000*sum_cm_release
let v1_release_uv = 1e6*v1_release
print sum_cm_mv
print v1_release_uv
let settle_ns = 0
let worst_step = 0
* the positive steps in cycles 5 and 7, the negative ones in 4 and 6
foreach cycle 4 5 6 7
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
