* turnsense int1_step: settling of the first integrator for its largest step, and a reset release

.include $ROOT/benches/models.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

* The supply ramps from zero while the clock stays low (ph2) for 1.2 us, and the holds below set
* the charges that the common-mode loops would otherwise take some 30 cycles to reach. The clock
* then starts with one reset cycle (cycle 0), the reset opens at the end of its ph2, and cycles 1
* to 6 follow.
vsupply vdd 0 pwl(0 0 50n {vdd})
xclock clk 0 bench_clock vhigh={vdd} delay=1.2u
xbias ibias vdd bench_bias
xref vref 0 bench_reference

* From cycle 1: x = +0.5 -0.5 alternating with y set against it, so that cycles 2 to 6 each step
* v1 by a full 0.3 V (x - y = +-1.5 DAC levels).
* The input changes in the middle of ph2, after it was sampled. y changes 20 ns after the edge,
* early in ph1, where the comparator decides; int_reset goes through the modulator's retiming flop.
vinput vinp_src 0 pwl(0 50m 2575n 50m 2576n -50m 3075n -50m 3076n 50m
+ 3575n 50m 3576n -50m 4075n -50m 4076n 50m)
rinput vinp_src vinp 2
vground vinn_src 0 0
rground vinn_src vinn 2
vy y_src 0 pwl(0 0 1720n 0 1720.2n {vdd} 2220n {vdd} 2220.2n 0 2720n 0 2720.2n {vdd}
+ 3220n {vdd} 3220.2n 0 3720n 0 3720.2n {vdd} 4220n {vdd} 4220.2n 0)
* int_reset falls a cycle ahead, and the modulator's retiming flop, here too, ends the reset as
* ph2 of cycle 0 ends.
vreset reset_src 0 pwl(0 {vdd} 1220n {vdd} 1220.2n 0)

xb_y y y_src vdd 0 sg13g2_buf_2
xb_reset int_reset_d reset_src vdd 0 sg13g2_buf_2
xreset int_reset ph2b int_reset_d vdd vdd 0 sg13g2_dfrbpq_2

* static controls: short, search and code 0 to 4 low, dac_enable and code 5 high
xb_low low 0 vdd 0 sg13g2_buf_2
xb_high high vdd vdd 0 sg13g2_buf_2

xclk vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe clkgen
xdiv vref 0 vcmi vcmi2 trimh triml refdiv
xint1 vdd 0 ibias ibias2 vinp vinn vref vcmi trimh triml v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e y low int_reset high low
+ low low low low low high
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int1

* the second integrator and the comparator load the first as in the modulator
xint2 vdd 0 ibias2 v1p v1n vref vcmi2 v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int2
xcomp vdd 0 v2p v2n strobe q qb comp

* Start-up holds, off 20 ns before the clock starts
* Each CMFB node is held where its switched-capacitor loop settles, with the outputs' common mode
* vref - vbp above cm, each summing node about its common-mode tap with the OTA in unity gain, and
* the retiming flop's slave node high, so that the hold is a reset ph2 at every corner. The CMFB
* holds must be 10 mS or more: a weaker hold integrates on the large cm node, and with the output
* node's own integration the output common mode rang through the whole 1.2 us.
vhold hold 0 pwl(0 1 1170n 1 1180n 0)
bhold1 xint1.sump 0 i='1m*v(hold)*(v(xint1.sump)-v(vcmi)-0.5*(v(v1p)-v(v1n)))'
bhold2 xint1.sumn 0 i='1m*v(hold)*(v(xint1.sumn)-v(vcmi)+0.5*(v(v1p)-v(v1n)))'
bhold3 xint1.xota.cm 0 i='10m*v(hold)*(v(xint1.xota.cm)-v(xint1.xota.vbp)+v(vref)-0.5*(v(v1p)+v(v1n)))'
bhold4 xint2.sump 0 i='1m*v(hold)*(v(xint2.sump)-v(vcmi2)-0.5*(v(v2p)-v(v2n)))'
bhold5 xint2.sumn 0 i='1m*v(hold)*(v(xint2.sumn)-v(vcmi2)+0.5*(v(v2p)-v(v2n)))'
bhold6 xint2.xota.cm 0 i='10m*v(hold)*(v(xint2.xota.cm)-v(xint2.xota.vbp)+v(vref)-0.5*(v(v2p)+v(v2n)))'
bhold7 xreset.net5 0 i='10m*v(hold)*(v(xreset.net5)-v(vdd))'

.option method=gear reltol=1e-4
.save v(v1p) v(v1n) v(ph2) v(vdd) v(xint1.sump) v(xint1.sumn) v(xint1.xsc.dp) v(xint1.xsc.dn)
.tran 1n 4.7u 0 2n uic


.control
run
let v1 = v(v1p)-v(v1n)
let half = 0.5*vecmax(v(vdd))

* reset release: summing-node common mode and v1 as the first cycle after it starts
let sum_cm = (v(xint1.sump)+v(xint1.sumn))/2
meas tran sum_cm_release find sum_cm at=1900n
meas tran v1_release find v1 at=1900n
let sum_cm_mv = 1000*sum_cm_release
let v1_release_uv = 1e6*v1_release
print sum_cm_mv
print v1_release_uv

* largest step: the positive steps in cycles 4 and 6, the negative ones in 3 and 5
let settle_ns = 0
let worst_step = 0
foreach cycle 3 4 5 6
  let start = 1.2u+$cycle*500n+250n
  let stop = 1.2u+$cycle*500n+480n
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

* sc1's DAC plates, over every clocked cycle
meas tran dp_min min v(xint1.xsc.dp) from=1.2u to=4.7u
meas tran dn_min min v(xint1.xsc.dn) from=1.2u to=4.7u
let dac_plate_min_mv = 1000*min(dp_min,dn_min)
print dac_plate_min_mv

* The CPU time of the run, which ngspice logs by itself only when it ends the batch run.
rusage all
* ngspice in batch mode runs the analysis once more after this block unless it quits here.
quit
.endc
.end
