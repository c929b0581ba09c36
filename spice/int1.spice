* turnsense first integrator: OTA, input network and trim array

.subckt int1 vdd vss ibias ibout vinp vinn vref vcmi trimh triml outp outn
+ ph1 ph1b ph1e ph2 ph2b ph2e y short int_reset dac_enable search
+ code0 code1 code2 code3 code4 code5
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n

* sump feeds the inverting input, so Ci1 from outp closes the loop
xota vdd vss ibias ibout sumn sump outp outn vref ph1 ph1b ph2 ph2b ota1
xsc vdd vss vinp vinn vref vcmi sump sumn outp outn ph1 ph1b ph1e ph2 ph2b ph2e
+ y short int_reset dac_enable
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n sc1
xtrim vdd vss sump sumn vcmi trimh triml code0 code1 code2 code3 code4 code5 search
+ ph1 ph1e ph2 ph2b ph2e int_reset trim
.ends int1
