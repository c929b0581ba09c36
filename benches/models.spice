* Bench models around turnsense: clock, bias current, reference and shunt

* 2 MHz clock with 1 ns edges behind 1 kOhm, high half first
.subckt bench_clock clk vss vhigh=1.2 delay=0
vclk raw vss pulse(0 {vhigh} {delay} 1n 1n 249n 500n)
rclk raw clk 1k
.ends bench_clock

* 10 uA bias from the supply, through a cascoded source's 10 MOhm
.subckt bench_bias ibias vdd
ibias vdd ibias 10u
rbias vdd ibias 10meg
.ends bench_bias

* 0.6 V reference buffer: 100 Ohm output with 100 pF of decoupling at the pin
.subckt bench_reference vref vss
vref raw vss 0.6
rref raw vref 100
cref vref vss 100p
.ends bench_reference

* 25 mOhm low-side shunt with its Kelvin sense traces; iload enters the top of the shunt
.subckt bench_shunt vinp vinn top vss
rshunt top vss 25m
rsensep top vinp 2
rsensen vss vinn 2
cpin_p vinp vss 2p
cpin_n vinn vss 2p
.ends bench_shunt
