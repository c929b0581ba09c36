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
* 32 reset cycles, then fifteen measurements of two cycles each (reset, one integration):
* code 0 four times while the reference taps settle from the long reset, code 0, code 0 at +4 mV,
* codes 1 2 4 8 16 32 31 63, and code 0 again. Right after the long reset a reading is up to 10 uV
* low, and it settles within a few measurements.
vreset reset_src 0 pwl(0 {vdd} 16520n {vdd} 16520.2n 0 17020n 0 17020.2n {vdd} 17520n {vdd} 17520.2n 0
+ 18020n 0 18020.2n {vdd} 18520n {vdd} 18520.2n 0 19020n 0 19020.2n {vdd}
+ 19520n {vdd} 19520.2n 0 20020n 0 20020.2n {vdd} 20520n {vdd} 20520.2n 0
+ 21020n 0 21020.2n {vdd} 21520n {vdd} 21520.2n 0 22020n 0 22020.2n {vdd}
+ 22520n {vdd} 22520.2n 0 23020n 0 23020.2n {vdd} 23520n {vdd} 23520.2n 0
+ 24020n 0 24020.2n {vdd} 24520n {vdd} 24520.2n 0 25020n 0 25020.2n {vdd}
+ 25520n {vdd} 25520.2n 0 26020n 0 26020.2n {vdd} 26520n {vdd} 26520.2n 0
+ 27020n 0 27020.2n {vdd} 27520n {vdd} 27520.2n 0 28020n 0 28020.2n {vdd}
+ 28520n {vdd} 28520.2n 0 29020n 0 29020.2n {vdd} 29520n {vdd} 29520.2n 0
+ 30020n 0 30020.2n {vdd} 30520n {vdd} 30520.2n 0 31020n 0 31020.2n {vdd})
vshort short_src 0 pwl(0 {vdd} 21020n {vdd} 21020.2n 0 22020n 0 22020.2n {vdd})
vcode0 code0_src 0 pwl(0 0 22020n 0 22020.2n {vdd} 23020n {vdd} 23020.2n 0 28020n 0 28020.2n {vdd}
+ 30020n {vdd} 30020.2n 0)
vcode1 code1_src 0 pwl(0 0 23020n 0 23020.2n {vdd} 24020n {vdd} 24020.2n 0 28020n 0 28020.2n {vdd}
+ 30020n {vdd} 30020.2n 0)
vcode2 code2_src 0 pwl(0 0 24020n 0 24020.2n {vdd} 25020n {vdd} 25020.2n 0 28020n 0 28020.2n {vdd}
+ 30020n {vdd} 30020.2n 0)
vcode3 code3_src 0 pwl(0 0 25020n 0 25020.2n {vdd} 26020n {vdd} 26020.2n 0 28020n 0 28020.2n {vdd}
+ 30020n {vdd} 30020.2n 0)
vcode4 code4_src 0 pwl(0 0 26020n 0 26020.2n {vdd} 27020n {vdd} 27020.2n 0 28020n 0 28020.2n {vdd}
+ 30020n {vdd} 30020.2n 0)
vcode5 code5_src 0 pwl(0 0 27020n 0 27020.2n {vdd} 28020n {vdd} 28020.2n 0 29020n 0 29020.2n {vdd}
+ 30020n {vdd} 30020.2n 0)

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
.tran 5n 31.5u 0 25n uic

* v1 in ph1 after the reset opens, and late in ph2 of the one integration
* (the next reset takes Ci out of the loop in its ph1, so v1 is not held there)
.meas tran before0 find par('v(xdut.v1p)-v(xdut.v1n)') at=16600n
.meas tran after0 find par('v(xdut.v1p)-v(xdut.v1n)') at=16980n
.meas tran before1 find par('v(xdut.v1p)-v(xdut.v1n)') at=17600n
.meas tran after1 find par('v(xdut.v1p)-v(xdut.v1n)') at=17980n
.meas tran before2 find par('v(xdut.v1p)-v(xdut.v1n)') at=18600n
.meas tran after2 find par('v(xdut.v1p)-v(xdut.v1n)') at=18980n
.meas tran before3 find par('v(xdut.v1p)-v(xdut.v1n)') at=19600n
.meas tran after3 find par('v(xdut.v1p)-v(xdut.v1n)') at=19980n
.meas tran before4 find par('v(xdut.v1p)-v(xdut.v1n)') at=20600n
.meas tran after4 find par('v(xdut.v1p)-v(xdut.v1n)') at=20980n
.meas tran before5 find par('v(xdut.v1p)-v(xdut.v1n)') at=21600n
.meas tran after5 find par('v(xdut.v1p)-v(xdut.v1n)') at=21980n
.meas tran before6 find par('v(xdut.v1p)-v(xdut.v1n)') at=22600n
.meas tran after6 find par('v(xdut.v1p)-v(xdut.v1n)') at=22980n
.meas tran before7 find par('v(xdut.v1p)-v(xdut.v1n)') at=23600n
.meas tran after7 find par('v(xdut.v1p)-v(xdut.v1n)') at=23980n
.meas tran before8 find par('v(xdut.v1p)-v(xdut.v1n)') at=24600n
.meas tran after8 find par('v(xdut.v1p)-v(xdut.v1n)') at=24980n
.meas tran before9 find par('v(xdut.v1p)-v(xdut.v1n)') at=25600n
.meas tran after9 find par('v(xdut.v1p)-v(xdut.v1n)') at=25980n
.meas tran before10 find par('v(xdut.v1p)-v(xdut.v1n)') at=26600n
.meas tran after10 find par('v(xdut.v1p)-v(xdut.v1n)') at=26980n
.meas tran before11 find par('v(xdut.v1p)-v(xdut.v1n)') at=27600n
.meas tran after11 find par('v(xdut.v1p)-v(xdut.v1n)') at=27980n
.meas tran before12 find par('v(xdut.v1p)-v(xdut.v1n)') at=28600n
.meas tran after12 find par('v(xdut.v1p)-v(xdut.v1n)') at=28980n
.meas tran before13 find par('v(xdut.v1p)-v(xdut.v1n)') at=29600n
.meas tran after13 find par('v(xdut.v1p)-v(xdut.v1n)') at=29980n
.meas tran before14 find par('v(xdut.v1p)-v(xdut.v1n)') at=30600n
.meas tran after14 find par('v(xdut.v1p)-v(xdut.v1n)') at=30980n

* integrator gain per volt of input, from the +4 mV cycle
.meas tran gain param='((after5-before5)-(after4-before4))/4m'

* input-referred level of code 0 and the bit weights, in volts
.meas tran level0 param='(after4-before4)/gain'
.meas tran weight0 param='(after6-before6)/gain-level0'
.meas tran weight1 param='(after7-before7)/gain-level0'
.meas tran weight2 param='(after8-before8)/gain-level0'
.meas tran weight3 param='(after9-before9)/gain-level0'
.meas tran weight4 param='(after10-before10)/gain-level0'
.meas tran weight5 param='(after11-before11)/gain-level0'

* A carry through t ones steps by weight t less the t weights below it.
.meas tran carry0 param='abs(weight0)'
.meas tran carry1 param='abs(weight1-weight0)'
.meas tran carry2 param='abs(weight2-weight1-weight0)'
.meas tran carry3 param='abs(weight3-weight2-weight1-weight0)'
.meas tran carry4 param='abs(weight4-weight3-weight2-weight1-weight0)'
.meas tran carry5 param='abs(weight5-weight4-weight3-weight2-weight1-weight0)'
.meas tran step_uv param='1e6*max(max(max(carry0,carry1),max(carry2,carry3)),max(carry4,carry5))'

* levels about the midpoint of codes 31 and 32, where the array adds no charge
.meas tran level31 param='level0+weight0+weight1+weight2+weight3+weight4'
.meas tran level32 param='level0+weight5'
.meas tran level63 param='level31+weight5'
.meas tran midpoint param='(level31+level32)/2'
.meas tran systematic_uv param='1e6*midpoint'
.meas tran reach_mv param='1e3*min(level63-midpoint,midpoint-level0)'
.meas tran span_mv param='reach_mv+0.2'

* codes 31 and 63 measured directly, as a check on superposition
.meas tran direct31_uv param='1e6*((after12-before12)/gain-level31)'
* repeatability: code 0 at the start and at the end
.meas tran repeat_uv param='1e6*((after14-before14)-(after4-before4))/gain'
.meas tran direct63_uv param='1e6*((after13-before13)/gain-level63)'
.end
