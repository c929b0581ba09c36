v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=v1p}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=v1n}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vref}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=vcmi2}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=sump}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=sumn}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=outp}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=outn}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=ph1e}
C {ipin.sym} -200 -180 0 0 {name=p12 lab=ph2e}
C {ipin.sym} -200 -160 0 0 {name=p13 lab=g_in}
C {ipin.sym} -200 -140 0 0 {name=p14 lab=g_inb}
C {ipin.sym} -200 -120 0 0 {name=p15 lab=g_mid}
C {ipin.sym} -200 -100 0 0 {name=p16 lab=g_midb}
C {ipin.sym} -200 -80 0 0 {name=p17 lab=g_rref}
C {ipin.sym} -200 -60 0 0 {name=p18 lab=g_rrefb}
C {ipin.sym} -200 -40 0 0 {name=p19 lab=g_rout}
C {ipin.sym} -200 -20 0 0 {name=p20 lab=g_routb}
C {ipin.sym} -200 0 0 0 {name=p21 lab=sel_p}
C {ipin.sym} -200 20 0 0 {name=p22 lab=nsel_p}
C {ipin.sym} -200 40 0 0 {name=p23 lab=sel_n}
C {ipin.sym} -200 60 0 0 {name=p24 lab=nsel_n}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CS1 model=cap_cmim w=10.49u l=10.49u m=3 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=bp}
T {Cs2 = 3 units of 167 fF} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CS2 model=cap_cmim w=10.49u l=10.49u m=3 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 620 30 0 0 {name=l4 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CI1 model=cap_cmim w=10.49u l=10.49u m=6 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 lab=cap}
C {lab_pin.sym} 1040 30 0 0 {name=l6 lab=cbp}
T {Ci2 = 6 units, a2 = 1/2} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=CI2 model=cap_cmim w=10.49u l=10.49u m=6 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l7 lab=can}
C {lab_pin.sym} 1460 30 0 0 {name=l8 lab=cbn}
C {sg13g2_pr/cap_cmim.sym} 1880 0 0 0 {name=CD1 model=cap_cmim w=10.49u l=10.49u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 0 {name=l9 lab=tp}
C {lab_pin.sym} 1880 30 0 0 {name=l10 lab=dp}
T {Cd2 = Cs2/3, 400 mV inner DAC} 1940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CD2 model=cap_cmim w=10.49u l=10.49u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l11 lab=tn}
C {lab_pin.sym} 2300 30 0 0 {name=l12 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=tp}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=ph1e}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=vcmi2}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=vss}
T {0.67 pF to vcmi2} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l17 lab=tn}
C {lab_pin.sym} 600 200 0 0 {name=l18 lab=ph1e}
C {lab_pin.sym} 640 230 0 1 {name=l19 lab=vcmi2}
C {lab_pin.sym} 640 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MN3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l21 lab=tp}
C {lab_pin.sym} 1020 200 0 0 {name=l22 lab=ph2e}
C {lab_pin.sym} 1060 230 0 1 {name=l23 lab=sump}
C {lab_pin.sym} 1060 200 0 1 {name=l24 lab=vss}
T {0.67 pF into the summing node} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 200 0 0 {name=MN4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l25 lab=tn}
C {lab_pin.sym} 1440 200 0 0 {name=l26 lab=ph2e}
C {lab_pin.sym} 1480 230 0 1 {name=l27 lab=sumn}
C {lab_pin.sym} 1480 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MN12 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l85 lab=bp}
C {lab_pin.sym} 180 800 0 0 {name=l86 lab=g_in}
C {lab_pin.sym} 220 830 0 1 {name=l87 lab=v1p}
C {lab_pin.sym} 220 800 0 1 {name=l88 lab=vss}
T {samples v1 near 0.6 V} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 800 0 0 {name=MP8 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l89 lab=bp}
C {lab_pin.sym} 600 800 0 0 {name=l90 lab=g_inb}
C {lab_pin.sym} 640 770 0 1 {name=l91 lab=v1p}
C {lab_pin.sym} 640 800 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MN13 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l93 lab=bn}
C {lab_pin.sym} 1020 800 0 0 {name=l94 lab=g_in}
C {lab_pin.sym} 1060 830 0 1 {name=l95 lab=v1n}
C {lab_pin.sym} 1060 800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 800 0 0 {name=MP9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 1 {name=l97 lab=bn}
C {lab_pin.sym} 1440 800 0 0 {name=l98 lab=g_inb}
C {lab_pin.sym} 1480 770 0 1 {name=l99 lab=v1n}
C {lab_pin.sym} 1480 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=MN14 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l101 lab=bp}
C {lab_pin.sym} 1860 800 0 0 {name=l102 lab=g_mid}
C {lab_pin.sym} 1900 830 0 1 {name=l103 lab=bn}
C {lab_pin.sym} 1900 800 0 1 {name=l104 lab=vss}
T {plates shorted in ph2} 1940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=MP10 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 830 0 1 {name=l105 lab=bp}
C {lab_pin.sym} 2280 800 0 0 {name=l106 lab=g_midb}
C {lab_pin.sym} 2320 770 0 1 {name=l107 lab=bn}
C {lab_pin.sym} 2320 800 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MN21 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l157 lab=cap}
C {lab_pin.sym} 180 1400 0 0 {name=l158 lab=g_rrefb}
C {lab_pin.sym} 220 1430 0 1 {name=l159 lab=sump}
C {lab_pin.sym} 220 1400 0 1 {name=l160 lab=vss}
T {in the loop, 80 Ohm at 0.3 V} 260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1400 0 0 {name=MN22 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l161 lab=can}
C {lab_pin.sym} 600 1400 0 0 {name=l162 lab=g_rrefb}
C {lab_pin.sym} 640 1430 0 1 {name=l163 lab=sumn}
C {lab_pin.sym} 640 1400 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MN23 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l165 lab=cbp}
C {lab_pin.sym} 1020 1400 0 0 {name=l166 lab=g_rrefb}
C {lab_pin.sym} 1060 1430 0 1 {name=l167 lab=outp}
C {lab_pin.sym} 1060 1400 0 1 {name=l168 lab=vss}
T {in the loop, output swing at 1.08 V} 1100 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1400 0 0 {name=MP17 w=4u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1430 0 1 {name=l169 lab=cbp}
C {lab_pin.sym} 1440 1400 0 0 {name=l170 lab=g_rref}
C {lab_pin.sym} 1480 1370 0 1 {name=l171 lab=outp}
C {lab_pin.sym} 1480 1400 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1400 0 0 {name=MN24 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 1 {name=l173 lab=cbn}
C {lab_pin.sym} 1860 1400 0 0 {name=l174 lab=g_rrefb}
C {lab_pin.sym} 1900 1430 0 1 {name=l175 lab=outn}
C {lab_pin.sym} 1900 1400 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1400 0 0 {name=MP18 w=4u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1430 0 1 {name=l177 lab=cbn}
C {lab_pin.sym} 2280 1400 0 0 {name=l178 lab=g_rref}
C {lab_pin.sym} 2320 1370 0 1 {name=l179 lab=outn}
C {lab_pin.sym} 2320 1400 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MN25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l181 lab=cap}
C {lab_pin.sym} 180 1600 0 0 {name=l182 lab=g_rref}
C {lab_pin.sym} 220 1630 0 1 {name=l183 lab=vcmi2}
C {lab_pin.sym} 220 1600 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1600 0 0 {name=MN26 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l185 lab=can}
C {lab_pin.sym} 600 1600 0 0 {name=l186 lab=g_rref}
C {lab_pin.sym} 640 1630 0 1 {name=l187 lab=vcmi2}
C {lab_pin.sym} 640 1600 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MN27 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l189 lab=cbp}
C {lab_pin.sym} 1020 1600 0 0 {name=l190 lab=g_rref}
C {lab_pin.sym} 1060 1630 0 1 {name=l191 lab=vref}
C {lab_pin.sym} 1060 1600 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1600 0 0 {name=MP19 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 1 {name=l193 lab=cbp}
C {lab_pin.sym} 1440 1600 0 0 {name=l194 lab=g_rrefb}
C {lab_pin.sym} 1480 1570 0 1 {name=l195 lab=vref}
C {lab_pin.sym} 1480 1600 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1600 0 0 {name=MN28 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l197 lab=cbn}
C {lab_pin.sym} 1860 1600 0 0 {name=l198 lab=g_rref}
C {lab_pin.sym} 1900 1630 0 1 {name=l199 lab=vref}
C {lab_pin.sym} 1900 1600 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1600 0 0 {name=MP20 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1630 0 1 {name=l201 lab=cbn}
C {lab_pin.sym} 2280 1600 0 0 {name=l202 lab=g_rrefb}
C {lab_pin.sym} 2320 1570 0 1 {name=l203 lab=vref}
C {lab_pin.sym} 2320 1600 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MN29 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l205 lab=bp}
C {lab_pin.sym} 180 1800 0 0 {name=l206 lab=g_rref}
C {lab_pin.sym} 220 1830 0 1 {name=l207 lab=vref}
C {lab_pin.sym} 220 1800 0 1 {name=l208 lab=vss}
T {unity-gain reset, stores the OTA offset} 260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1800 0 0 {name=MP21 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 1 {name=l209 lab=bp}
C {lab_pin.sym} 600 1800 0 0 {name=l210 lab=g_rrefb}
C {lab_pin.sym} 640 1770 0 1 {name=l211 lab=vref}
C {lab_pin.sym} 640 1800 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MN30 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l213 lab=bn}
C {lab_pin.sym} 1020 1800 0 0 {name=l214 lab=g_rref}
C {lab_pin.sym} 1060 1830 0 1 {name=l215 lab=vref}
C {lab_pin.sym} 1060 1800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1800 0 0 {name=MP22 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 1 {name=l217 lab=bn}
C {lab_pin.sym} 1440 1800 0 0 {name=l218 lab=g_rrefb}
C {lab_pin.sym} 1480 1770 0 1 {name=l219 lab=vref}
C {lab_pin.sym} 1480 1800 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1800 0 0 {name=MN31 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 1 {name=l221 lab=bp}
C {lab_pin.sym} 1860 1800 0 0 {name=l222 lab=g_rout}
C {lab_pin.sym} 1900 1830 0 1 {name=l223 lab=outp}
C {lab_pin.sym} 1900 1800 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1800 0 0 {name=MP23 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 1 {name=l225 lab=bp}
C {lab_pin.sym} 2280 1800 0 0 {name=l226 lab=g_routb}
C {lab_pin.sym} 2320 1770 0 1 {name=l227 lab=outp}
C {lab_pin.sym} 2320 1800 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MN32 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l229 lab=bn}
C {lab_pin.sym} 180 2000 0 0 {name=l230 lab=g_rout}
C {lab_pin.sym} 220 2030 0 1 {name=l231 lab=outn}
C {lab_pin.sym} 220 2000 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2000 0 0 {name=MP24 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2030 0 1 {name=l233 lab=bn}
C {lab_pin.sym} 600 2000 0 0 {name=l234 lab=g_routb}
C {lab_pin.sym} 640 1970 0 1 {name=l235 lab=outn}
C {lab_pin.sym} 640 2000 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=MN50 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 1 {name=l373 lab=dp}
C {lab_pin.sym} 180 3200 0 0 {name=l374 lab=nsel_n}
C {lab_pin.sym} 220 3230 0 1 {name=l375 lab=vref}
C {lab_pin.sym} 220 3200 0 1 {name=l376 lab=vss}
T {167 fF from vref} 260 3140 0 0 0.2 0.2 {}
T {Each DAC plate goes to vss only while the other side's select is high, and rests on vref between the phases. Resting on vss pulled a floating top plate about 0.5 V down, below ground at slow.} 200 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3200 0 0 {name=MP42 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3230 0 1 {name=l377 lab=dp}
C {lab_pin.sym} 600 3200 0 0 {name=l378 lab=sel_n}
C {lab_pin.sym} 640 3170 0 1 {name=l379 lab=vref}
C {lab_pin.sym} 640 3200 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3200 0 0 {name=MN51 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 1 {name=l381 lab=dp}
C {lab_pin.sym} 1020 3200 0 0 {name=l382 lab=sel_n}
C {lab_pin.sym} 1060 3230 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 1060 3200 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3200 0 0 {name=MN52 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3170 0 1 {name=l385 lab=dn}
C {lab_pin.sym} 1440 3200 0 0 {name=l386 lab=nsel_p}
C {lab_pin.sym} 1480 3230 0 1 {name=l387 lab=vref}
C {lab_pin.sym} 1480 3200 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 3200 0 0 {name=MP43 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 3230 0 1 {name=l389 lab=dn}
C {lab_pin.sym} 1860 3200 0 0 {name=l390 lab=sel_p}
C {lab_pin.sym} 1900 3170 0 1 {name=l391 lab=vref}
C {lab_pin.sym} 1900 3200 0 1 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3200 0 0 {name=MN53 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3170 0 1 {name=l393 lab=dn}
C {lab_pin.sym} 2280 3200 0 0 {name=l394 lab=sel_p}
C {lab_pin.sym} 2320 3230 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 2320 3200 0 1 {name=l396 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 3370 0 0 {name=l397 lab=sump}
C {lab_pin.sym} 200 3430 0 0 {name=l398 lab=vss}
T {summing node wiring} 260 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 3400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=l399 lab=sumn}
C {lab_pin.sym} 620 3430 0 0 {name=l400 lab=vss}
T {estimated wire load} 680 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3400 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 3370 0 0 {name=l401 lab=outp}
C {lab_pin.sym} 1040 3430 0 0 {name=l402 lab=vss}
T {output wiring to the comparator} 1100 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 3400 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1460 3370 0 0 {name=l403 lab=outn}
C {lab_pin.sym} 1460 3430 0 0 {name=l404 lab=vss}
T {estimated wire load} 1520 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 3400 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1880 3370 0 0 {name=l405 lab=bp}
C {lab_pin.sym} 1880 3430 0 0 {name=l406 lab=vss}
T {input plate wiring} 1940 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 3400 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 3370 0 0 {name=l407 lab=bn}
C {lab_pin.sym} 2300 3430 0 0 {name=l408 lab=vss}
T {estimated wire load} 2360 3340 0 0 0.2 0.2 {}
