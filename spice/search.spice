* turnsense search logic, co-simulated in Icarus through d_cosim

.subckt search_logic vdd vss clk rst_n cal_start comp trim0 trim1 trim2 trim3 trim4 trim5 search short int_reset
+ dac_enable ready bitstream

* Inputs
* The comparator's output y is slow, with the DAC gates on it. A kit buffer stands for the logic's
* input cell and gives the bridge a sharp edge.
xbcomp bcomp comp vdd vss sg13g2_buf_1
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(cal_start vss) %vd(bcomp vss)] [dclk drst_n dcal_start dcomp] search_in

* Logic
* d_cosim takes the module's inputs and outputs each in declaration order, a vector MSB first.
alogic [dclk drst_n dcal_start dcomp]
+ [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dsearch dshort dint_reset ddac_enable dready dbitstream] search_rtl

* Outputs
aoutputs [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dsearch dshort dint_reset ddac_enable dready dbitstream]
+ [ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lsearch lshort lint_reset ldac_enable lready lbitstream] search_out

* Output buffers
xbtrim0 trim0 ltrim0 vdd vss sg13g2_buf_1 $ a few switch gates of the trim array
xbtrim1 trim1 ltrim1 vdd vss sg13g2_buf_1 $ a few switch gates of the trim array
xbtrim2 trim2 ltrim2 vdd vss sg13g2_buf_1 $ a few switch gates of the trim array
xbtrim3 trim3 ltrim3 vdd vss sg13g2_buf_1 $ a few switch gates of the trim array
xbtrim4 trim4 ltrim4 vdd vss sg13g2_buf_1 $ a few switch gates of the trim array
xbtrim5 trim5 ltrim5 vdd vss sg13g2_buf_1 $ a few switch gates of the trim array
xbsearch search lsearch vdd vss sg13g2_buf_1 $ half-step switches only
xbshort short lshort vdd vss sg13g2_buf_2 $ input shorting switches of the first integrator
xbint_reset int_reset lint_reset vdd vss sg13g2_buf_2 $ reset switches of both integrators
xbdac_enable dac_enable ldac_enable vdd vss sg13g2_buf_2 $ DAC switches of both integrators
xbready ready lready vdd vss sg13g2_buf_1 $ IP pin only
xbbitstream bitstream lbitstream vdd vss sg13g2_buf_1 $ IP pin only

* Bridges follow the corner's supply, set by the deck's vdd parameter.
.model search_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model search_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* The bench runner replaces $ROOT with the project root. A deck run by hand must do the same.
* The outputs follow the clock by 2 ns, the clock-to-output delay of the logic. With 100 ps they
* switched inside the time step that ngspice was taking at the clock edge, and a rejected step
* then sent Icarus back in time.
.model search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/search.vvp"] delay=2n

.ends search_logic
