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
* 8 reset cycles from power-up, then seventeen measurements of two cycles each (reset, one
* integration): code 0 seven times while the common-mode loops settle, code 0, code 0 at +4 mV,
* codes 1 2 4 8 16 32 31 63.
vreset reset_src 0 pwl(0 {vdd} 4020n {vdd} 4020.2n 0 4520n 0 4520.2n {vdd} 5020n {vdd} 5020.2n 0
+ 5520n 0 5520.2n {vdd} 6020n {vdd} 6020.2n 0 6520n 0 6520.2n {vdd} 7020n {vdd} 7020.2n 0 7520n
+ 0 7520.2n {vdd} 8020n {vdd} 8020.2n 0 8520n 0 8520.2n {vdd} 9020n {vdd} 9020.2n 0 9520n 0
+ 9520.2n {vdd} 10020n {vdd} 10020.2n 0 10520n 0 10520.2n {vdd} 11020n {vdd} 11020.2n 0 11520n 0
+ 11520.2n {vdd} 12020n {vdd} 12020.2n 0 12520n 0 12520.2n {vdd} 13020n {vdd} 13020.2n 0 13520n
+ 0 13520.2n {vdd} 14020n {vdd} 14020.2n 0 14520n 0 14520.2n {vdd} 15020n {vdd} 15020.2n 0
+ 15520n 0 15520.2n {vdd} 16020n {vdd} 16020.2n 0 16520n 0 16520.2n {vdd} 17020n {vdd} 17020.2n
+ 0 17520n 0 17520.2n {vdd} 18020n {vdd} 18020.2n 0 18520n 0 18520.2n {vdd} 19020n {vdd}
+ 19020.2n 0 19520n 0 19520.2n {vdd} 20020n {vdd} 20020.2n 0 20520n 0 20520.2n {vdd})
vshort short_src 0 pwl(0 {vdd} 11520n {vdd} 11520.2n 0 12520n 0 12520.2n {vdd})
vcode0 code0_src 0 pwl(0 0 12520n 0 12520.2n {vdd} 13520n {vdd} 13520.2n 0 18520n 0 18520.2n
+ {vdd} 20520n {vdd} 20520.2n 0)
vcode1 code1_src 0 pwl(0 0 13520n 0 13520.2n {vdd} 14520n {vdd} 14520.2n 0 18520n 0 18520.2n
+ {vdd} 20520n {vdd} 20520.2n 0)
vcode2 code2_src 0 pwl(0 0 14520n 0 14520.2n {vdd} 15520n {vdd} 15520.2n 0 18520n 0 18520.2n
+ {vdd} 20520n {vdd} 20520.2n 0)
vcode3 code3_src 0 pwl(0 0 15520n 0 15520.2n {vdd} 16520n {vdd} 16520.2n 0 18520n 0 18520.2n
+ {vdd} 20520n {vdd} 20520.2n 0)
vcode4 code4_src 0 pwl(0 0 16520n 0 16520.2n {vdd} 17520n {vdd} 17520.2n 0 18520n 0 18520.2n
+ {vdd} 20520n {vdd} 20520.2n 0)
vcode5 code5_src 0 pwl(0 0 17520n 0 17520.2n {vdd} 18520n {vdd} 18520.2n 0 19520n 0 19520.2n
+ {vdd} 20520n {vdd} 20520.2n 0)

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
.tran 5n 20500n 0 25n uic

.control
run
let v1 = v(xdut.v1p)-v(xdut.v1n)

* v1 in ph1 after the reset opens, and late in ph2 of the one integration
* (the next reset takes Ci out of the loop in its ph1, so v1 is not held there)
meas tran settle_before find v1 at=10100n
meas tran settle_after find v1 at=10480n
meas tran zero_before find v1 at=11100n
meas tran zero_after find v1 at=11480n
meas tran known_before find v1 at=12100n
meas tran known_after find v1 at=12480n
meas tran code1_before find v1 at=13100n
meas tran code1_after find v1 at=13480n
meas tran code2_before find v1 at=14100n
meas tran code2_after find v1 at=14480n
meas tran code4_before find v1 at=15100n
meas tran code4_after find v1 at=15480n
meas tran code8_before find v1 at=16100n
meas tran code8_after find v1 at=16480n
meas tran code16_before find v1 at=17100n
meas tran code16_after find v1 at=17480n
meas tran code32_before find v1 at=18100n
meas tran code32_after find v1 at=18480n
meas tran code31_before find v1 at=19100n
meas tran code31_after find v1 at=19480n
meas tran code63_before find v1 at=20100n
meas tran code63_after find v1 at=20480n

* integrator gain per volt of input, from the +4 mV cycle
let zero = zero_after-zero_before
let gain = ((known_after-known_before)-zero)/4m

* input-referred level of code 0 and the bit weights, in volts
let level0 = zero/gain
let weight0 = (code1_after-code1_before)/gain-level0
let weight1 = (code2_after-code2_before)/gain-level0
let weight2 = (code4_after-code4_before)/gain-level0
let weight3 = (code8_after-code8_before)/gain-level0
let weight4 = (code16_after-code16_before)/gain-level0
let weight5 = (code32_after-code32_before)/gain-level0

* A carry through t ones steps by weight t less the t weights below it.
let carry0 = abs(weight0)
let carry1 = abs(weight1-weight0)
let carry2 = abs(weight2-weight1-weight0)
let carry3 = abs(weight3-weight2-weight1-weight0)
let carry4 = abs(weight4-weight3-weight2-weight1-weight0)
let carry5 = abs(weight5-weight4-weight3-weight2-weight1-weight0)
let step = 0
foreach carry carry0 carry1 carry2 carry3 carry4 carry5
  if $carry gt step
    let step = $carry
  end
end
let step_uv = 1e6*step

* levels about the midpoint of codes 31 and 32, where the array adds no charge
let level31 = level0+weight0+weight1+weight2+weight3+weight4
let level32 = level0+weight5
let level63 = level31+weight5
let midpoint = (level31+level32)/2
let systematic_uv = 1e6*midpoint
let reach = level63-midpoint
if midpoint-level0 lt reach
  let reach = midpoint-level0
end
let reach_mv = 1e3*reach
let span_mv = reach_mv+0.2

* codes 31 and 63 measured directly, as a check on superposition
let direct31_uv = 1e6*((code31_after-code31_before)/gain-level31)
let direct63_uv = 1e6*((code63_after-code63_before)/gain-level63)
* code 0 one measurement earlier, to check that the start has settled. level0 enters the MSB carry
* four times, so it must hold to about 0.01 uV.
let settle_uv = 1e6*((settle_after-settle_before)-zero)/gain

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
print direct31_uv
print direct63_uv
print settle_uv
rusage all
* ngspice in batch mode runs the analysis once more after this block unless it quits here.
quit
.endc
.end
