* turnsense modulator: both integrators, comparator, clocks and reference divider

.include int1.spice
.include int2.spice

.subckt modulator vdd vss ibias vinp vinn vref clk ph1 y
+ short int_reset dac_enable search code0 code1 code2 code3 code4 code5

xclk vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe clkgen
xdiv vref vss vcmi vcmi2 trimh triml refdiv

* The search logic runs on ph1 (port ph1), so its controls change early in ph1, when the top
* plates sit on vcmi. Clocked by clk, they changed a few ns before ph2 ended and moved plates that
* were still on the summing nodes.

xint1 vdd vss ibias ibias2 vinp vinn vref vcmi trimh triml v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e y short reset_q dac_enable search
+ code0 code1 code2 code3 code4 code5
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int1
xint2 vdd vss ibias2 v1p v1n vref vcmi2 v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int2

xcomp vdd vss v2p v2n strobe y yb comp

* The integrators' reset is retimed to the end of ph2, in the non-overlap before ph1, so that a
* reset covers whole cycles. Taken straight from the logic, it fell 20 ns into ph1, and the first
* 20 ns of every release cycle were a reset ph1 again: Ci1 was charged to vcmi - vref once more and
* lost what the unity-gain ph2 had stored, which left v1 4 mV from zero at a release (block runs of
* the model testbench, typical, first integrator extracted). The logic raises int_reset one cycle
* ahead to make up for the flop.
* Drive 2: the flop alone drives the reset gates of sc1 and the trim array. It comes last, so
* that the blocks draw their mismatch in the same order as in the model testbench's block runs.
xreset reset_q ph2b int_reset vdd vdd vss sg13g2_dfrbpq_2
.ends modulator
