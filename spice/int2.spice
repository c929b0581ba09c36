* turnsense second integrator

.subckt int2 vdd vss ibias v1p v1n vref vcmi2 outp outn
+ ph1 ph1b ph1e ph2 ph2b ph2e
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n

xota vdd vss ibias sumn sump outp outn vref ph1 ph1b ph2 ph2b ota2
* switch gates come from the first integrator's network
xsc vdd vss v1p v1n vref vcmi2 sump sumn outp outn ph1e ph2e
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n sc2
.ends int2
