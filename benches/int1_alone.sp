* turnsense int1_alone: loop gain of the drawn first integrator alone in each clock phase

.include $ROOT/benches/models.spice

.param clock_phase=1
.param ph1_level='clock_phase == 1 ? vdd : 0'
.param ph2_level='clock_phase == 2 ? vdd : 0'
.param probe_v=1 probe_i=0

vsupply vdd 0 {vdd}
xbias ibias vdd bench_bias
xref vref 0 bench_reference
xshunt vinp vinn shunt_top 0 bench_shunt

* vcmi at the divider's nominal tap (0.30 V) and its output resistance, with no capacitor
vcmi vcmi_raw 0 0.3
rcmi vcmi_raw vcmi 4.7k

* clock phases and controls held for the phase under test
vph1 ph1 0 {ph1_level}
vph1b ph1b 0 {vdd-ph1_level}
vph1e ph1e 0 {ph1_level}
vph2 ph2 0 {ph2_level}
vph2b ph2b 0 {vdd-ph2_level}
vph2e ph2e 0 {ph2_level}
vy y 0 0
vshort short 0 0
vreset int_reset 0 0
venable dac_enable 0 {vdd}

* first integrator
xota1 vdd 0 ibias ibout inp1 inn1 v1p v1n vref ph1 ph1b ph2 ph2b ota1
* the bias output feeds the second OTA's diode, about 0.5 V
rout ibout 0 50k
xsc1 vdd 0 vinp vinn vref vcmi sump1 sumn1 v1p v1n ph1 ph1b ph1e ph2 ph2b ph2e
+ y short int_reset dac_enable
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n sc1

* The trim array's 64 unit caps a side reach the summing nodes in ph2, the second
* integrator's sampling caps (3 units of 10.49 um) load v1 in ph1. Their switches
* are 1 Ohm on and 1 TOhm off.
.param trim_switch='clock_phase == 2 ? 1 : 1e12'
.param sample_switch='clock_phase == 1 ? 1 : 1e12'
rtrimp sump1 trimp {trim_switch}
rtrimn sumn1 trimn {trim_switch}
xtrimp trimp 0 cap_cmim w=4.4u l=4.4u m=64
xtrimn trimn 0 cap_cmim w=4.4u l=4.4u m=64
rsamplep v1p samplep {sample_switch}
rsamplen v1n samplen {sample_switch}
xsamplep 0 samplep cap_cmim w=10.49u l=10.49u m=3
xsamplen 0 samplen cap_cmim w=10.49u l=10.49u m=3

* Tian probes between each summing node and its OTA input, differential injection
vprobep1 inp1 sumn1 dc 0 ac {probe_v}
vproben1 inn1 sump1 dc 0 ac {-probe_v}
iprobep1 0 inp1 dc 0 ac {probe_i}
iproben1 0 inn1 dc 0 ac {-probe_i}

* These B-sources and resistors stand for the steady charge on the switched capacitors, which
* holds each summing node at its common mode with unity DC feedback and the CMFB node at its
* settled level.
bfix1p fix1p 0 v='v(vcmi)+0.5*(v(v1p)-v(v1n))'
bfix1n fix1n 0 v='v(vcmi)+0.5*(v(v1n)-v(v1p))'
rfix1p fix1p sump1 10meg
rfix1n fix1n sumn1 10meg
bcm1 cm1 0 v='v(xota1.vbp)+0.5*(v(v1p)+v(v1n))-v(vref)'
rcm1 cm1 xota1.cm 1meg

.nodeset v(v1p)=0.6 v(v1n)=0.6

.control
set num_threads=1
foreach phase 1 2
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
  meas ac fc_hz_ph$phase when tdb=0 fall=1
  meas ac pm_deg_ph$phase find margin when tdb=0 fall=1
  meas ac dc_gain_db_ph$phase find adb at=1
  set current_plot = $curplot
  setplot const
  let pm_ph$phase = {$current_plot}.pm_deg_ph$phase
  destroy $current_plot
end

* the worse phase
setplot const
let pm_deg = pm_ph1
if pm_ph2 < pm_ph1
  let pm_deg = pm_ph2
end
echo "pm_deg = $&pm_deg"
* counts of the last circuit; each reset restarts them, so they are also printed before every reset
rusage all
* ngspice in batch mode runs the analysis once more after this block unless it quits here.
quit
.endc
.end
