* turnsense trim: every bit weight from one-cycle charge steps, against a known +4 mV input

.include $ROOT/benches/models.spice
.include $ROOT/spice/modulator.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
xclock clk 0 bench_clock vhigh={vdd}
xbias ibias vdd bench_bias
xref vref 0 bench_reference
vknown vinp_src 0 4m
rknown vinp_src vinp 2
vground vinn_src 0 0
rground vinn_src vinn 2

* Controls through kit buffers, changed 20 ns after the clock edge, early in ph1, where the logic
* changes them on its ph1 clock.
* 8 reset cycles from power-up, then one integration a cycle with no reset between them: codes 32
* and 31 in turn for six cycles while vcmi, the trim taps and the summing nodes recover from the
* reset release, then codes 31 32 30 34 27, 23 at +4 mV, 23, 15 at +4 mV, 63 and 0.
* The measured codes lie near the middle of the array, so v1 stays within a few mV and the
* integrator's leak does not move the steps. Codes 63 and 0 come last and only check superposition.
* int_reset falls a cycle ahead, as the logic drops it: the modulator's retiming flop ends the
* integrators' reset as ph2 of cycle 7 ends.
vreset reset_src 0 pwl(0n {vdd} 3520n {vdd} 3520.2n 0)
vshort short_src 0 pwl(0n {vdd} 9520n {vdd} 9520.2n 0 10020n 0 10020.2n {vdd} 10520n {vdd}
+ 10520.2n 0 11020n 0 11020.2n {vdd})
vcode0 code0_src 0 pwl(0n {vdd} 4020n {vdd} 4020.2n 0 4520n 0 4520.2n {vdd} 5020n {vdd} 5020.2n 0
+ 5520n 0 5520.2n {vdd} 6020n {vdd} 6020.2n 0 6520n 0 6520.2n {vdd} 7520n {vdd} 7520.2n 0 9020n 0
+ 9020.2n {vdd} 11520n {vdd} 11520.2n 0)
vcode1 code1_src 0 pwl(0n {vdd} 4020n {vdd} 4020.2n 0 4520n 0 4520.2n {vdd} 5020n {vdd} 5020.2n 0
+ 5520n 0 5520.2n {vdd} 6020n {vdd} 6020.2n 0 6520n 0 6520.2n {vdd} 7520n {vdd} 7520.2n 0 8020n 0
+ 8020.2n {vdd} 11520n {vdd} 11520.2n 0)
vcode2 code2_src 0 pwl(0n {vdd} 4020n {vdd} 4020.2n 0 4520n 0 4520.2n {vdd} 5020n {vdd} 5020.2n 0
+ 5520n 0 5520.2n {vdd} 6020n {vdd} 6020.2n 0 6520n 0 6520.2n {vdd} 7520n {vdd} 7520.2n 0 8020n 0
+ 8020.2n {vdd} 8520n {vdd} 8520.2n 0 9520n 0 9520.2n {vdd} 11520n {vdd} 11520.2n 0)
vcode3 code3_src 0 pwl(0n {vdd} 4020n {vdd} 4020.2n 0 4520n 0 4520.2n {vdd} 5020n {vdd} 5020.2n 0
+ 5520n 0 5520.2n {vdd} 6020n {vdd} 6020.2n 0 6520n 0 6520.2n {vdd} 7520n {vdd} 7520.2n 0 8020n 0
+ 8020.2n {vdd} 8520n {vdd} 8520.2n 0 9020n 0 9020.2n {vdd} 9520n {vdd} 9520.2n 0 10520n 0
+ 10520.2n {vdd} 11520n {vdd} 11520.2n 0)
vcode4 code4_src 0 pwl(0n {vdd} 4020n {vdd} 4020.2n 0 4520n 0 4520.2n {vdd} 5020n {vdd} 5020.2n 0
+ 5520n 0 5520.2n {vdd} 6020n {vdd} 6020.2n 0 6520n 0 6520.2n {vdd} 7520n {vdd} 7520.2n 0 8020n 0
+ 8020.2n {vdd} 8520n {vdd} 8520.2n 0 9020n 0 9020.2n {vdd} 10520n {vdd} 10520.2n 0 11020n 0
+ 11020.2n {vdd} 11520n {vdd} 11520.2n 0)
vcode5 code5_src 0 pwl(0n 0 4020n 0 4020.2n {vdd} 4520n {vdd} 4520.2n 0 5020n 0 5020.2n {vdd}
+ 5520n {vdd} 5520.2n 0 6020n 0 6020.2n {vdd} 6520n {vdd} 6520.2n 0 7520n 0 7520.2n {vdd}
+ 8020n {vdd} 8020.2n 0 8520n 0 8520.2n {vdd} 9020n {vdd} 9020.2n 0 11020n 0 11020.2n {vdd}
+ 11520n {vdd} 11520.2n 0)

xb_reset int_reset reset_src vdd 0 sg13g2_buf_2
xb_short short short_src vdd 0 sg13g2_buf_2
xb_enable dac_enable 0 vdd 0 sg13g2_buf_2
xb_search search 0 vdd 0 sg13g2_buf_2
xb_code0 code0 code0_src vdd 0 sg13g2_buf_2
xb_code1 code1 code1_src vdd 0 sg13g2_buf_2
xb_code2 code2 code2_src vdd 0 sg13g2_buf_2
xb_code3 code3 code3_src vdd 0 sg13g2_buf_2
xb_code4 code4 code4_src vdd 0 sg13g2_buf_2
xb_code5 code5 code5_src vdd 0 sg13g2_buf_2

xdut vdd 0 ibias vinp vinn vref clk ph1 y short int_reset dac_enable search
+ code0 code1 code2 code3 code4 code5 modulator

.option method=gear reltol=1e-4
.save v(xdut.v1p) v(xdut.v1n)
.tran 5n 12000n 0 25n uic

.control
run
let v1 = v(xdut.v1p)-v(xdut.v1n)

* v1 in ph1 of each cycle, and late in its ph2
meas tran settle32_before find v1 at=6100n
meas tran settle32_after find v1 at=6480n
meas tran settle31_before find v1 at=6600n
meas tran settle31_after find v1 at=6980n
meas tran code31_before find v1 at=7100n
meas tran code31_after find v1 at=7480n
meas tran code32_before find v1 at=7600n
meas tran code32_after find v1 at=7980n
meas tran code30_before find v1 at=8100n
meas tran code30_after find v1 at=8480n
meas tran code34_before find v1 at=8600n
meas tran code34_after find v1 at=8980n
meas tran code27_before find v1 at=9100n
meas tran code27_after find v1 at=9480n
meas tran known23_before find v1 at=9600n
meas tran known23_after find v1 at=9980n
meas tran code23_before find v1 at=10100n
meas tran code23_after find v1 at=10480n
meas tran known15_before find v1 at=10600n
meas tran known15_after find v1 at=10980n
meas tran code63_before find v1 at=11100n
meas tran code63_after find v1 at=11480n
meas tran code0_before find v1 at=11600n
meas tran code0_after find v1 at=11980n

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
* The MSB carry once more, two cycles earlier. Its change shows what is left of the reset
* release when the measurements start.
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
