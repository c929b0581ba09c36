* turnsense modulator: both integrators, comparator, clocks and reference divider

.include int1.spice
.include int2.spice

.subckt modulator vdd vss ibias vinp vinn vref clk y
+ short int_reset dac_enable search code0 code1 code2 code3 code4 code5

xclk vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe clkgen
xdiv vref vss vcmi vcmi2 trimh triml refdiv

* Controls that gate ph2 switches are latched open in ph1. The logic changes them at the rising
* clock edge, a few ns before ph2 ends, and a change there moves plates while the top plates are
* still on the summing node. short gates ph1 switches only and needs no latch.
xl_reset int_reset_l int_reset ph1 vdd vss sg13g2_dlhq_1
xl_enable dac_enable_l dac_enable ph1 vdd vss sg13g2_dlhq_1
xl_search search_l search ph1 vdd vss sg13g2_dlhq_1
xl_code0 code0_l code0 ph1 vdd vss sg13g2_dlhq_1
xl_code1 code1_l code1 ph1 vdd vss sg13g2_dlhq_1
xl_code2 code2_l code2 ph1 vdd vss sg13g2_dlhq_1
xl_code3 code3_l code3 ph1 vdd vss sg13g2_dlhq_1
xl_code4 code4_l code4 ph1 vdd vss sg13g2_dlhq_1
xl_code5 code5_l code5 ph1 vdd vss sg13g2_dlhq_1

xint1 vdd vss ibias ibias2 vinp vinn vref vcmi trimh triml v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e y short int_reset_l dac_enable_l search_l
+ code0_l code1_l code2_l code3_l code4_l code5_l int1
xint2 vdd vss ibias2 v1p v1n vref vcmi2 v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e y int_reset_l dac_enable_l int2

xcomp vdd vss v2p v2n strobe y yb comp
.ends modulator
