* turnsense top cell: the modulator and its start-up search logic

.include modulator.spice
.include search.spice

* The logic runs on ph1 from the clock generator, so its outputs change only early in ph1.
.subckt turnsense vdd vss vinp vinn vref ibias clk rst_n cal_start bitstream ready
+ trim0 trim1 trim2 trim3 trim4 trim5

xmod vdd vss ibias vinp vinn vref clk ph1 y short int_reset dac_enable search
+ trim0 trim1 trim2 trim3 trim4 trim5 modulator
xlogic vdd vss ph1 rst_n cal_start y trim0 trim1 trim2 trim3 trim4 trim5
+ search short int_reset dac_enable ready bitstream search_logic
.ends turnsense
