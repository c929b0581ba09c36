* turnsense trim: every bit weight from one-cycle charge steps, against a known +4 mV input

.include $ROOT/benches/models.spice
.include $ROOT/spice/modulator.spice

vsupply vdd 0 {vdd}
xclock clk 0 bench_clock vhigh={vdd}
xbias ibias vdd bench_bias
xref vref 0 bench_reference
vknown vinp_src 0 4m
rknown vinp_src vinp 2
vground vinn_src 0 0
rground vinn_src vinn 2

xdut vdd 0 ibias vinp vinn vref clk ph1 y short int_reset dac_enable search
+ code0 code1 code2 code3 code4 code5 modulator

* Controls
* The run starts from an operating point in ph2 of an integration at code 31, with the supply up
* and no reset. Codes 32 and 31 take turns for six cycles while the summing nodes' common mode
* settles, then come codes 31 32 30 34 27, 23 at +4 mV, 23, 15 at +4 mV, 63 and 0, one a cycle.
* The measured codes lie near the middle of the array, so v1 stays within a few mV and the
* integrator's leak does not move the steps. Codes 63 and 0 come last and only check superposition.
* The controls change 20 ns after the clock edge, early in ph1, as the logic changes them on its
* ph1 clock. Sources behind 1 kOhm stand in for the logic's kit buffers, which cost a tenth of
* the run and moved the steps by under 0.1 uV.
vreset int_reset_src 0 0
venable dac_enable_src 0 0
vsearch search_src 0 0
vshort short_src 0 pwl(0n {vdd} 5520n {vdd} 5520.2n 0 6020n 0 6020.2n {vdd} 6520n {vdd} 6520.2n 0
+ 7020n 0 7020.2n {vdd})
vcode0 code0_src 0 pwl(0n {vdd} 20n {vdd} 20.2n 0 520n 0 520.2n {vdd} 1020n {vdd} 1020.2n 0 1520n 0
+ 1520.2n {vdd} 2020n {vdd} 2020.2n 0 2520n 0 2520.2n {vdd} 3520n {vdd} 3520.2n 0 5020n 0
+ 5020.2n {vdd} 7520n {vdd} 7520.2n 0)
vcode1 code1_src 0 pwl(0n {vdd} 20n {vdd} 20.2n 0 520n 0 520.2n {vdd} 1020n {vdd} 1020.2n 0 1520n 0
+ 1520.2n {vdd} 2020n {vdd} 2020.2n 0 2520n 0 2520.2n {vdd} 3520n {vdd} 3520.2n 0 4020n 0
+ 4020.2n {vdd} 7520n {vdd} 7520.2n 0)
vcode2 code2_src 0 pwl(0n {vdd} 20n {vdd} 20.2n 0 520n 0 520.2n {vdd} 1020n {vdd} 1020.2n 0 1520n 0
+ 1520.2n {vdd} 2020n {vdd} 2020.2n 0 2520n 0 2520.2n {vdd} 3520n {vdd} 3520.2n 0 4020n 0
+ 4020.2n {vdd} 4520n {vdd} 4520.2n 0 5520n 0 5520.2n {vdd} 7520n {vdd} 7520.2n 0)
vcode3 code3_src 0 pwl(0n {vdd} 20n {vdd} 20.2n 0 520n 0 520.2n {vdd} 1020n {vdd} 1020.2n 0 1520n 0
+ 1520.2n {vdd} 2020n {vdd} 2020.2n 0 2520n 0 2520.2n {vdd} 3520n {vdd} 3520.2n 0 4020n 0
+ 4020.2n {vdd} 4520n {vdd} 4520.2n 0 5020n 0 5020.2n {vdd} 5520n {vdd} 5520.2n 0 6520n 0
+ 6520.2n {vdd} 7520n {vdd} 7520.2n 0)
vcode4 code4_src 0 pwl(0n {vdd} 20n {vdd} 20.2n 0 520n 0 520.2n {vdd} 1020n {vdd} 1020.2n 0 1520n 0
+ 1520.2n {vdd} 2020n {vdd} 2020.2n 0 2520n 0 2520.2n {vdd} 3520n {vdd} 3520.2n 0 4020n 0
+ 4020.2n {vdd} 4520n {vdd} 4520.2n 0 5020n 0 5020.2n {vdd} 6520n {vdd} 6520.2n 0 7020n 0
+ 7020.2n {vdd} 7520n {vdd} 7520.2n 0)
vcode5 code5_src 0 pwl(0n 0 20n 0 20.2n {vdd} 520n {vdd} 520.2n 0 1020n 0 1020.2n {vdd} 1520n {vdd}
+ 1520.2n 0 2020n 0 2020.2n {vdd} 2520n {vdd} 2520.2n 0 3520n 0 3520.2n {vdd} 4020n {vdd} 4020.2n 0
+ 4520n 0 4520.2n {vdd} 5020n {vdd} 5020.2n 0 7020n 0 7020.2n {vdd} 7520n {vdd} 7520.2n 0)

rcontrol_int_reset int_reset_src int_reset 1k
rcontrol_dac_enable dac_enable_src dac_enable 1k
rcontrol_search search_src search 1k
rcontrol_short short_src short 1k
rcontrol_code0 code0_src code0 1k
rcontrol_code1 code1_src code1 1k
rcontrol_code2 code2_src code2 1k
rcontrol_code3 code3_src code3 1k
rcontrol_code4 code4_src code4 1k
rcontrol_code5 code5_src code5 1k

* Operating point
* The holds act only in the operating point and are gone after 0.2 ns. The summing nodes sit about
* their common-mode tap with v1 across them, and Cs1's input plates, which float in ph2, on their
* input. Each CMFB node sits as far from its bias as the outputs' common mode lies from vref,
* which is where the switched-capacitor CMFB leaves it. A hold that pushed the CMFB node until the
* outputs reached vref found a dead solution with the node above the supply. The retiming flop
* holds no reset, and the comparator's latch holds y low, so neither sits at its balance point.
* rshunt gives the nodes behind open switches a path for the operating point. At 1 TOhm it is far
* too little to move a step.
* Direct Newton and gmin stepping fail here at every corner, so the operating point goes straight
* to source stepping. At slow and reltol=1e-4 source stepping needed itl2=200. Should it still fail,
* ngspice falls back on a transient operating point, and the bench's post step voids the run.
vhold hold 0 pwl(0 10m 0.2n 0)
bhold1 xdut.xint1.sump 0 i='v(hold)*(v(xdut.xint1.sump)-v(xdut.vcmi)-0.5*(v(xdut.v1p)-v(xdut.v1n)))'
bhold2 xdut.xint1.sumn 0 i='v(hold)*(v(xdut.xint1.sumn)-v(xdut.vcmi)+0.5*(v(xdut.v1p)-v(xdut.v1n)))'
bhold3 xdut.xint1.xota.cm 0 i='v(hold)*(v(xdut.xint1.xota.cm)-v(xdut.xint1.xota.vbp)-0.5*(v(xdut.v1p)+v(xdut.v1n))+v(vref))'
bhold4 xdut.xint1.xsc.bp 0 i='v(hold)*(v(xdut.xint1.xsc.bp)-v(vinn))'
bhold5 xdut.xint1.xsc.bn 0 i='v(hold)*(v(xdut.xint1.xsc.bn)-v(vinn))'
bhold6 xdut.xint2.sump 0 i='v(hold)*(v(xdut.xint2.sump)-v(xdut.vcmi2)-0.5*(v(xdut.v2p)-v(xdut.v2n)))'
bhold7 xdut.xint2.sumn 0 i='v(hold)*(v(xdut.xint2.sumn)-v(xdut.vcmi2)+0.5*(v(xdut.v2p)-v(xdut.v2n)))'
bhold8 xdut.xint2.xota.cm 0 i='v(hold)*(v(xdut.xint2.xota.cm)-v(xdut.xint2.xota.vbp)-0.5*(v(xdut.v2p)+v(xdut.v2n))+v(vref))'
bhold9 xdut.xint2.xsc.bp 0 i='v(hold)*(v(xdut.xint2.xsc.bp)-0.5*(v(xdut.v1p)+v(xdut.v1n)))'
bhold10 xdut.xint2.xsc.bn 0 i='v(hold)*(v(xdut.xint2.xsc.bn)-0.5*(v(xdut.v1p)+v(xdut.v1n)))'
bhold11 xdut.xreset.net5 0 i='v(hold)*v(xdut.xreset.net5)'
bhold12 y 0 i='v(hold)*v(y)'
.option rshunt=1e12 noopiter gminsteps=0 itl2=200

* reltol=5e-4 costs 0.65 times as much as 1e-4 and moved trim_step by at most 0.12 uV and
* trim_span by at most 0.4 uV. 1e-3 moved trim_step by 1.4 uV at fast.
.option method=gear reltol=5e-4
.save v(xdut.v1p) v(xdut.v1n)
.tran 5n 8000n 0 25n

.control
run
let v1 = v(xdut.v1p)-v(xdut.v1n)

* v1 in ph1 of each cycle, and late in its ph2
meas tran settle32_before find v1 at=2100n
meas tran settle32_after find v1 at=2480n
meas tran settle31_before find v1 at=2600n
meas tran settle31_after find v1 at=2980n
meas tran code31_before find v1 at=3100n
meas tran code31_after find v1 at=3480n
meas tran code32_before find v1 at=3600n
meas tran code32_after find v1 at=3980n
meas tran code30_before find v1 at=4100n
meas tran code30_after find v1 at=4480n
meas tran code34_before find v1 at=4600n
meas tran code34_after find v1 at=4980n
meas tran code27_before find v1 at=5100n
meas tran code27_after find v1 at=5480n
meas tran known23_before find v1 at=5600n
meas tran known23_after find v1 at=5980n
meas tran code23_before find v1 at=6100n
meas tran code23_after find v1 at=6480n
meas tran known15_before find v1 at=6600n
meas tran known15_after find v1 at=6980n
meas tran code63_before find v1 at=7100n
meas tran code63_after find v1 at=7480n
meas tran code0_before find v1 at=7600n
meas tran code0_after find v1 at=7980n

* integrator gain per volt of input, from the +4 mV cycle at code 23
let gain = ((known23_after-known23_before)-(code23_after-code23_before))/4m

* input-referred levels, in volts
let level31 = (code31_after-code31_before)/gain
let level32 = (code32_after-code32_before)/gain
let level30 = (code30_after-code30_before)/gain
let level34 = (code34_after-code34_before)/gain
let level27 = (code27_after-code27_before)/gain
let level23 = (code23_after-code23_before)/gain
let level15 = (known15_after-known15_before)/gain-4m

* each weight from two codes that differ in its bit alone, the MSB from the carry at 31 to 32
let weight0 = level31-level30
let weight1 = level34-level32
let weight2 = level31-level27
let weight3 = level31-level23
let weight4 = level31-level15
let lower = weight0+weight1+weight2+weight3+weight4
let weight5 = level32-level31+lower

* A carry through t ones steps by weight t less the t weights below it.
let carry0 = abs(weight0)
let carry1 = abs(weight1-weight0)
let carry2 = abs(weight2-weight1-weight0)
let carry3 = abs(weight3-weight2-weight1-weight0)
let carry4 = abs(weight4-weight3-weight2-weight1-weight0)
let carry5 = abs(weight5-lower)
let step = 0
foreach carry carry0 carry1 carry2 carry3 carry4 carry5
  if $carry gt step
    let step = $carry
  end
end
let step_uv = 1e6*step

* levels about the midpoint of codes 31 and 32, where the array adds no charge
let level0 = level31-lower
let level63 = level32+lower
let midpoint = (level31+level32)/2
let systematic_uv = 1e6*midpoint
let reach = level63-midpoint
if midpoint-level0 lt reach
  let reach = midpoint-level0
end
let reach_mv = 1e3*reach
let span_mv = reach_mv+0.2

* codes 63 and 0 measured directly, as a check on superposition
let direct63_uv = 1e6*((code63_after-code63_before)/gain-level63)
let direct0_uv = 1e6*((code0_after-code0_before)/gain-level0)
* The MSB carry once more, two cycles earlier. Its change shows what is left of the start from
* the operating point when the measurements begin.
let settle_uv = 1e6*(abs(level32-level31)-abs((settle32_after-settle32_before)-(settle31_after-settle31_before))/gain)

let weight0_uv = 1e6*weight0
let weight1_uv = 1e6*weight1
let weight2_uv = 1e6*weight2
let weight3_uv = 1e6*weight3
let weight4_uv = 1e6*weight4
let weight5_uv = 1e6*weight5
let level0_mv = 1e3*level0
print gain
print level0_mv
print weight0_uv
print weight1_uv
print weight2_uv
print weight3_uv
print weight4_uv
print weight5_uv
print step_uv
print systematic_uv
print reach_mv
print span_mv
print direct63_uv
print direct0_uv
print settle_uv
rusage all
* ngspice in batch mode runs the analysis once more after this block unless it quits here.
quit
.endc
.end
