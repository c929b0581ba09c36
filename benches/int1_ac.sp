* turnsense int1_ac: loop gain of the first integrator in each clock phase and in the reset's ph2, with its real loads

.include $ROOT/benches/models.spice

.param clock_phase=1
.param ph1_level='clock_phase == 1 ? vdd : 0'
.param ph2_level='clock_phase >= 2 ? vdd : 0'
* phase 3 is the reset's ph2, where Cs1 closes OTA1 in unity gain while Ci1 stores its offset
.param reset_level='clock_phase == 3 ? vdd : 0'
.param probe_v=1 probe_i=0

vsupply vdd 0 {vdd}
xbias ibias vdd bench_bias
xref vref 0 bench_reference
xshunt vinp vinn shunt_top 0 bench_shunt
xdiv vref 0 vcmi vcmi2 trimh triml refdiv

* clock phases and controls held for the phase under test
vph1 ph1 0 {ph1_level}
vph1b ph1b 0 {vdd-ph1_level}
vph1e ph1e 0 {ph1_level}
vph2 ph2 0 {ph2_level}
vph2b ph2b 0 {vdd-ph2_level}
vph2e ph2e 0 {ph2_level}
vstrobe strobe 0 {ph1_level}
vy y 0 0
vshort short 0 {reset_level}
vreset int_reset 0 {reset_level}
venable dac_enable 0 {vdd-reset_level}
vsearch search 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* first integrator
xota1 vdd 0 ibias ibias2 inp1 inn1 v1p v1n vref ph1 ph1b ph2 ph2b ota1
xsc1 vdd 0 vinp vinn vref vcmi sump1 sumn1 v1p v1n ph1 ph1b ph1e ph2 ph2b ph2e
+ y short int_reset dac_enable
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n sc1
xtrim vdd 0 sump1 sumn1 vcmi trimh triml code0 code1 code2 code3 code4 code5 search
+ ph1 ph1e ph2 ph2b ph2e int_reset trim

* second integrator and comparator, which load v1 in ph1
xota2 vdd 0 ibias2 inp2 inn2 v2p v2n vref ph1 ph1b ph2 ph2b ota2
xsc2 vdd 0 v1p v1n vref vcmi2 sump2 sumn2 v2p v2n ph1e ph2e
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n sc2
xcomp vdd 0 v2p v2n strobe q qb comp

* Tian probes between each summing node and its OTA input, differential injection
vprobep1 inp1 sumn1 dc 0 ac {probe_v}
vproben1 inn1 sump1 dc 0 ac {-probe_v}
iprobep1 0 inp1 dc 0 ac {probe_i}
iproben1 0 inn1 dc 0 ac {-probe_i}
vprobep2 inp2 sumn2 dc 0
vproben2 inn2 sump2 dc 0

* These B-sources and resistors stand for the steady charge on the switched capacitors, which holds each summing node at its common mode with unity DC feedback and each CMFB node at its settled level.
bfix1p fix1p 0 v='v(vcmi)+0.5*(v(v1p)-v(v1n))'
bfix1n fix1n 0 v='v(vcmi)+0.5*(v(v1n)-v(v1p))'
rfix1p fix1p sump1 10meg
rfix1n fix1n sumn1 10meg
bcm1 cm1 0 v='v(xota1.vbp)+0.5*(v(v1p)+v(v1n))-v(vref)'
rcm1 cm1 xota1.cm 1meg
bfix2p fix2p 0 v='v(vcmi2)+0.5*(v(v2p)-v(v2n))'
bfix2n fix2n 0 v='v(vcmi2)+0.5*(v(v2n)-v(v2p))'
rfix2p fix2p sump2 10meg
rfix2n fix2n sumn2 10meg
bcm2 cm2 0 v='v(xota2.vbp)+0.5*(v(v2p)+v(v2n))-v(vref)'
rcm2 cm2 xota2.cm 1meg

.nodeset v(v1p)=0.6 v(v1n)=0.6 v(v2p)=0.6 v(v2n)=0.6

* The operating point lands the comparator's latches on their balanced solution. A sink on ln in ph1
* and one on q, each acting only above 0.1 V, put them in the decided state (q low, as y), where they
* carry no current and add no load.
.param latch_sink='clock_phase == 1 ? 1m : 0'
bdecide xcomp.ln 0 i='latch_sink*uramp(v(xcomp.ln)-0.1)'
bhold q 0 i='1m*uramp(v(q)-0.1)'

.control
set num_threads=1
foreach phase 1 2 3
  alterparam clock_phase=$phase

  * voltage injection
  alterparam probe_v=1
  alterparam probe_i=0
  rusage all
  reset
  ac dec 40 1 1g
  let tv = -(v(sumn1)-v(sump1))/(v(inp1)-v(inn1))
  let aol = (v(v1p)-v(v1n))/(v(inp1)-v(inn1))
  set voltage_plot = $curplot
  setplot const
  let tv_saved = {$voltage_plot}.tv
  let aol_saved = {$voltage_plot}.aol

  * current injection, then Tian's loop gain
  alterparam probe_v=0
  alterparam probe_i=1
  rusage all
  reset
  ac dec 40 1 1g
  let ti = i(vprobep1)/(1-i(vprobep1))
  let t = (tv_saved*ti-1)/(tv_saved+ti+2)
  let tdb = vdb(t)
  let margin = 180+180/pi*cph(t)
  let adb = vdb(aol_saved)
  meas ac fc_hz when tdb=0 fall=1
  meas ac pm_deg find margin when tdb=0 fall=1
  meas ac dc_gain_db find adb at=1
  destroy all
end
* counts of the last circuit; each reset restarts them, so they are also printed before every reset
rusage all
* ngspice in batch mode runs the analysis once more after this block unless it quits here.
quit
.endc
.end
