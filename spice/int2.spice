* turnsense second integrator

.subckt int2 vdd vss ibias v1p v1n vref vcmi2 outp outn
+ ph1 ph1b ph1e ph2 ph2b ph2e y int_reset dac_enable

xota vdd vss ibias sumn sump outp outn vref ph1 ph1b ph2 ph2b ota2
xsc vdd vss v1p v1n vref vcmi2 sump sumn outp outn ph1 ph1b ph1e ph2 ph2b ph2e
+ y int_reset dac_enable sc2
.ends int2
