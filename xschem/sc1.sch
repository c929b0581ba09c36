v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vinp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=vinn}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vref}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=vcmi}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=sump}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=sumn}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=outp}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=outn}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=ph1}
C {ipin.sym} -200 -180 0 0 {name=p12 lab=ph1b}
C {ipin.sym} -200 -160 0 0 {name=p13 lab=ph1e}
C {ipin.sym} -200 -140 0 0 {name=p14 lab=ph2}
C {ipin.sym} -200 -120 0 0 {name=p15 lab=ph2b}
C {ipin.sym} -200 -100 0 0 {name=p16 lab=ph2e}
C {ipin.sym} -200 -80 0 0 {name=p17 lab=y}
C {ipin.sym} -200 -60 0 0 {name=p18 lab=short}
C {ipin.sym} -200 -40 0 0 {name=p19 lab=int_reset}
C {ipin.sym} -200 -20 0 0 {name=p20 lab=dac_enable}
C {opin.sym} -200 0 0 0 {name=p21 lab=g_in}
C {opin.sym} -200 20 0 0 {name=p22 lab=g_inb}
C {opin.sym} -200 40 0 0 {name=p23 lab=g_mid}
C {opin.sym} -200 60 0 0 {name=p24 lab=g_midb}
C {opin.sym} -200 80 0 0 {name=p25 lab=g_rref}
C {opin.sym} -200 100 0 0 {name=p26 lab=g_rrefb}
C {opin.sym} -200 120 0 0 {name=p27 lab=g_rout}
C {opin.sym} -200 140 0 0 {name=p28 lab=g_routb}
C {opin.sym} -200 160 0 0 {name=p29 lab=sel_p}
C {opin.sym} -200 180 0 0 {name=p30 lab=nsel_p}
C {opin.sym} -200 200 0 0 {name=p31 lab=sel_n}
C {opin.sym} -200 220 0 0 {name=p32 lab=nsel_n}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CS1 model=cap_cmim w=14.85u l=14.85u m=12 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=bp}
T {Cs1 = 12 units, 4 pF for kT/C} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CS2 model=cap_cmim w=14.85u l=14.85u m=12 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 620 30 0 0 {name=l4 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CI1 model=cap_cmim w=14.85u l=14.85u m=6 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 lab=cap}
C {lab_pin.sym} 1040 30 0 0 {name=l6 lab=cbp}
T {Ci1 = 6 units, a1 = 2} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=CI2 model=cap_cmim w=14.85u l=14.85u m=6 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l7 lab=can}
C {lab_pin.sym} 1460 30 0 0 {name=l8 lab=cbn}
C {sg13g2_pr/cap_cmim.sym} 1880 0 0 0 {name=CD1 model=cap_cmim w=14.85u l=14.85u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 0 {name=l9 lab=tp}
C {lab_pin.sym} 1880 30 0 0 {name=l10 lab=dp}
T {Cd1 = Cs1/12, 100 mV DAC level} 1940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CD2 model=cap_cmim w=14.85u l=14.85u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l11 lab=tn}
C {lab_pin.sym} 2300 30 0 0 {name=l12 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=tp}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=ph1e}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=vcmi}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=vss}
T {4.3 pF to vcmi in ph1, 300 Ohm at slow} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MN2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l17 lab=tn}
C {lab_pin.sym} 600 200 0 0 {name=l18 lab=ph1e}
C {lab_pin.sym} 640 230 0 1 {name=l19 lab=vcmi}
C {lab_pin.sym} 640 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MN3 w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l21 lab=tp}
C {lab_pin.sym} 1020 200 0 0 {name=l22 lab=ph2e}
C {lab_pin.sym} 1060 230 0 1 {name=l23 lab=sump}
C {lab_pin.sym} 1060 200 0 1 {name=l24 lab=vss}
T {part of the 2 kOhm series budget in ph2} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 200 0 0 {name=MN4 w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l25 lab=tn}
C {lab_pin.sym} 1440 200 0 0 {name=l26 lab=ph2e}
C {lab_pin.sym} 1480 230 0 1 {name=l27 lab=sumn}
C {lab_pin.sym} 1480 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 200 0 0 {name=MP1 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l29 lab=g_inp_x1}
C {lab_pin.sym} 1860 200 0 0 {name=l30 lab=ph1b}
C {lab_pin.sym} 1900 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1900 200 0 1 {name=l32 lab=vdd}
T {NOR3, stacked PMOS tripled} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MP2 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l33 lab=g_inp_x2}
C {lab_pin.sym} 2280 200 0 0 {name=l34 lab=short}
C {lab_pin.sym} 2320 170 0 1 {name=l35 lab=g_inp_x1}
C {lab_pin.sym} 2320 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MP3 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l37 lab=g_inp}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=int_reset}
C {lab_pin.sym} 220 370 0 1 {name=l39 lab=g_inp_x2}
C {lab_pin.sym} 220 400 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=MN5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l41 lab=g_inp}
C {lab_pin.sym} 600 400 0 0 {name=l42 lab=ph1b}
C {lab_pin.sym} 640 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 640 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l45 lab=g_inp}
C {lab_pin.sym} 1020 400 0 0 {name=l46 lab=short}
C {lab_pin.sym} 1060 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 400 0 0 {name=MN7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l49 lab=g_inp}
C {lab_pin.sym} 1440 400 0 0 {name=l50 lab=int_reset}
C {lab_pin.sym} 1480 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1480 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 400 0 0 {name=MP4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 430 0 1 {name=l53 lab=shortb}
C {lab_pin.sym} 1860 400 0 0 {name=l54 lab=short}
C {lab_pin.sym} 1900 370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1900 400 0 1 {name=l56 lab=vdd}
T {minimum inverter} 1940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MN8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l57 lab=shortb}
C {lab_pin.sym} 2280 400 0 0 {name=l58 lab=short}
C {lab_pin.sym} 2320 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2320 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l61 lab=resetb}
C {lab_pin.sym} 180 600 0 0 {name=l62 lab=int_reset}
C {lab_pin.sym} 220 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l64 lab=vdd}
T {minimum inverter} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MN9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l65 lab=resetb}
C {lab_pin.sym} 600 600 0 0 {name=l66 lab=int_reset}
C {lab_pin.sym} 640 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 640 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MP6 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l69 lab=g_shp_x1}
C {lab_pin.sym} 1020 600 0 0 {name=l70 lab=ph1b}
C {lab_pin.sym} 1060 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1060 600 0 1 {name=l72 lab=vdd}
T {NOR3, stacked PMOS tripled} 1100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 600 0 0 {name=MP7 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l73 lab=g_shp_x2}
C {lab_pin.sym} 1440 600 0 0 {name=l74 lab=shortb}
C {lab_pin.sym} 1480 570 0 1 {name=l75 lab=g_shp_x1}
C {lab_pin.sym} 1480 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 600 0 0 {name=MP8 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 630 0 1 {name=l77 lab=g_shp}
C {lab_pin.sym} 1860 600 0 0 {name=l78 lab=int_reset}
C {lab_pin.sym} 1900 570 0 1 {name=l79 lab=g_shp_x2}
C {lab_pin.sym} 1900 600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MN10 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l81 lab=g_shp}
C {lab_pin.sym} 2280 600 0 0 {name=l82 lab=ph1b}
C {lab_pin.sym} 2320 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2320 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MN11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l85 lab=g_shp}
C {lab_pin.sym} 180 800 0 0 {name=l86 lab=shortb}
C {lab_pin.sym} 220 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MN12 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l89 lab=g_shp}
C {lab_pin.sym} 600 800 0 0 {name=l90 lab=int_reset}
C {lab_pin.sym} 640 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 640 800 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MP9 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l93 lab=g_in_x}
C {lab_pin.sym} 1020 800 0 0 {name=l94 lab=ph1b}
C {lab_pin.sym} 1060 770 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l96 lab=vdd}
T {minimum NOR2, stacked PMOS doubled} 1100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 800 0 0 {name=MP10 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 1 {name=l97 lab=g_in}
C {lab_pin.sym} 1440 800 0 0 {name=l98 lab=int_reset}
C {lab_pin.sym} 1480 770 0 1 {name=l99 lab=g_in_x}
C {lab_pin.sym} 1480 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=MN13 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l101 lab=g_in}
C {lab_pin.sym} 1860 800 0 0 {name=l102 lab=ph1b}
C {lab_pin.sym} 1900 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1900 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MN14 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l105 lab=g_in}
C {lab_pin.sym} 2280 800 0 0 {name=l106 lab=int_reset}
C {lab_pin.sym} 2320 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2320 800 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MP11 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l109 lab=g_mid_x}
C {lab_pin.sym} 180 1000 0 0 {name=l110 lab=ph2b}
C {lab_pin.sym} 220 970 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l112 lab=vdd}
T {minimum NOR2, stacked PMOS doubled} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=MP12 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 1 {name=l113 lab=g_mid}
C {lab_pin.sym} 600 1000 0 0 {name=l114 lab=int_reset}
C {lab_pin.sym} 640 970 0 1 {name=l115 lab=g_mid_x}
C {lab_pin.sym} 640 1000 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MN15 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l117 lab=g_mid}
C {lab_pin.sym} 1020 1000 0 0 {name=l118 lab=ph2b}
C {lab_pin.sym} 1060 1030 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1000 0 0 {name=MN16 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 970 0 1 {name=l121 lab=g_mid}
C {lab_pin.sym} 1440 1000 0 0 {name=l122 lab=int_reset}
C {lab_pin.sym} 1480 1030 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1480 1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1000 0 0 {name=MN17 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 1 {name=l125 lab=bp}
C {lab_pin.sym} 1860 1000 0 0 {name=l126 lab=g_inp}
C {lab_pin.sym} 1900 1030 0 1 {name=l127 lab=vinp}
C {lab_pin.sym} 1900 1000 0 1 {name=l128 lab=vss}
T {input near ground, 4 ns sampling constant} 1940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=MN18 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l129 lab=bp}
C {lab_pin.sym} 2280 1000 0 0 {name=l130 lab=g_shp}
C {lab_pin.sym} 2320 1030 0 1 {name=l131 lab=vinn}
C {lab_pin.sym} 2320 1000 0 1 {name=l132 lab=vss}
T {input short during calibration} 2360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MN19 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l133 lab=bn}
C {lab_pin.sym} 180 1200 0 0 {name=l134 lab=g_in}
C {lab_pin.sym} 220 1230 0 1 {name=l135 lab=vinn}
C {lab_pin.sym} 220 1200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MN20 w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l137 lab=bp}
C {lab_pin.sym} 600 1200 0 0 {name=l138 lab=g_mid}
C {lab_pin.sym} 640 1230 0 1 {name=l139 lab=bn}
C {lab_pin.sym} 640 1200 0 1 {name=l140 lab=vss}
T {plates shorted in ph2, rest of the series budget} 680 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MP13 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l141 lab=g_rref_x}
C {lab_pin.sym} 1020 1200 0 0 {name=l142 lab=ph1b}
C {lab_pin.sym} 1060 1170 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1060 1200 0 1 {name=l144 lab=vdd}
T {minimum NOR2, stacked PMOS doubled} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1200 0 0 {name=MP14 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1230 0 1 {name=l145 lab=g_rref}
C {lab_pin.sym} 1440 1200 0 0 {name=l146 lab=resetb}
C {lab_pin.sym} 1480 1170 0 1 {name=l147 lab=g_rref_x}
C {lab_pin.sym} 1480 1200 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1200 0 0 {name=MN21 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l149 lab=g_rref}
C {lab_pin.sym} 1860 1200 0 0 {name=l150 lab=ph1b}
C {lab_pin.sym} 1900 1230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1900 1200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MN22 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l153 lab=g_rref}
C {lab_pin.sym} 2280 1200 0 0 {name=l154 lab=resetb}
C {lab_pin.sym} 2320 1230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2320 1200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MP15 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l157 lab=g_rrefb}
C {lab_pin.sym} 180 1400 0 0 {name=l158 lab=g_rref}
C {lab_pin.sym} 220 1370 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l160 lab=vdd}
T {minimum inverter} 260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1400 0 0 {name=MN23 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l161 lab=g_rrefb}
C {lab_pin.sym} 600 1400 0 0 {name=l162 lab=g_rref}
C {lab_pin.sym} 640 1430 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 640 1400 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MP16 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l165 lab=g_rout_x}
C {lab_pin.sym} 1020 1400 0 0 {name=l166 lab=ph2b}
C {lab_pin.sym} 1060 1370 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l168 lab=vdd}
T {minimum NOR2, stacked PMOS doubled} 1100 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1400 0 0 {name=MP17 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1430 0 1 {name=l169 lab=g_rout}
C {lab_pin.sym} 1440 1400 0 0 {name=l170 lab=resetb}
C {lab_pin.sym} 1480 1370 0 1 {name=l171 lab=g_rout_x}
C {lab_pin.sym} 1480 1400 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1400 0 0 {name=MN24 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 1 {name=l173 lab=g_rout}
C {lab_pin.sym} 1860 1400 0 0 {name=l174 lab=ph2b}
C {lab_pin.sym} 1900 1430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1900 1400 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MN25 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l177 lab=g_rout}
C {lab_pin.sym} 2280 1400 0 0 {name=l178 lab=resetb}
C {lab_pin.sym} 2320 1430 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2320 1400 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MP18 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l181 lab=g_routb}
C {lab_pin.sym} 180 1600 0 0 {name=l182 lab=g_rout}
C {lab_pin.sym} 220 1570 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 220 1600 0 1 {name=l184 lab=vdd}
T {minimum inverter} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1600 0 0 {name=MN26 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l185 lab=g_routb}
C {lab_pin.sym} 600 1600 0 0 {name=l186 lab=g_rout}
C {lab_pin.sym} 640 1630 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 640 1600 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MN27 w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l189 lab=cap}
C {lab_pin.sym} 1020 1600 0 0 {name=l190 lab=g_rrefb}
C {lab_pin.sym} 1060 1630 0 1 {name=l191 lab=sump}
C {lab_pin.sym} 1060 1600 0 1 {name=l192 lab=vss}
T {in the loop, 80 Ohm at 0.3 V} 1100 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1600 0 0 {name=MN28 w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l193 lab=can}
C {lab_pin.sym} 1440 1600 0 0 {name=l194 lab=g_rrefb}
C {lab_pin.sym} 1480 1630 0 1 {name=l195 lab=sumn}
C {lab_pin.sym} 1480 1600 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1600 0 0 {name=MN29 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l197 lab=cbp}
C {lab_pin.sym} 1860 1600 0 0 {name=l198 lab=resetb}
C {lab_pin.sym} 1900 1630 0 1 {name=l199 lab=outp}
C {lab_pin.sym} 1900 1600 0 1 {name=l200 lab=vss}
T {in the loop, output swing at 1.08 V} 1940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1600 0 0 {name=MP19 w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1630 0 1 {name=l201 lab=cbp}
C {lab_pin.sym} 2280 1600 0 0 {name=l202 lab=int_reset}
C {lab_pin.sym} 2320 1570 0 1 {name=l203 lab=outp}
C {lab_pin.sym} 2320 1600 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MN30 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l205 lab=cbn}
C {lab_pin.sym} 180 1800 0 0 {name=l206 lab=resetb}
C {lab_pin.sym} 220 1830 0 1 {name=l207 lab=outn}
C {lab_pin.sym} 220 1800 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1800 0 0 {name=MP20 w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 1 {name=l209 lab=cbn}
C {lab_pin.sym} 600 1800 0 0 {name=l210 lab=int_reset}
C {lab_pin.sym} 640 1770 0 1 {name=l211 lab=outn}
C {lab_pin.sym} 640 1800 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MN31 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l213 lab=cap}
C {lab_pin.sym} 1020 1800 0 0 {name=l214 lab=g_rref}
C {lab_pin.sym} 1060 1830 0 1 {name=l215 lab=vcmi}
C {lab_pin.sym} 1060 1800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1800 0 0 {name=MN32 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 1 {name=l217 lab=can}
C {lab_pin.sym} 1440 1800 0 0 {name=l218 lab=g_rref}
C {lab_pin.sym} 1480 1830 0 1 {name=l219 lab=vcmi}
C {lab_pin.sym} 1480 1800 0 1 {name=l220 lab=vss}
T {Ci1 output plate on vref for the whole reset, so Ci1 stores the OTA offset} 1940 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1800 0 0 {name=MN33 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 1 {name=l221 lab=cbp}
C {lab_pin.sym} 1860 1800 0 0 {name=l222 lab=int_reset}
C {lab_pin.sym} 1900 1830 0 1 {name=l223 lab=vref}
C {lab_pin.sym} 1900 1800 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1800 0 0 {name=MP21 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 1 {name=l225 lab=cbp}
C {lab_pin.sym} 2280 1800 0 0 {name=l226 lab=resetb}
C {lab_pin.sym} 2320 1770 0 1 {name=l227 lab=vref}
C {lab_pin.sym} 2320 1800 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MN34 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l229 lab=cbn}
C {lab_pin.sym} 180 2000 0 0 {name=l230 lab=int_reset}
C {lab_pin.sym} 220 2030 0 1 {name=l231 lab=vref}
C {lab_pin.sym} 220 2000 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2000 0 0 {name=MP22 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2030 0 1 {name=l233 lab=cbn}
C {lab_pin.sym} 600 2000 0 0 {name=l234 lab=resetb}
C {lab_pin.sym} 640 1970 0 1 {name=l235 lab=vref}
C {lab_pin.sym} 640 2000 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=MN35 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l237 lab=bp}
C {lab_pin.sym} 1020 2000 0 0 {name=l238 lab=g_rref}
C {lab_pin.sym} 1060 2030 0 1 {name=l239 lab=vref}
C {lab_pin.sym} 1060 2000 0 1 {name=l240 lab=vss}
T {mid-rail at 1.08 V, slow, 0 C} 1100 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2000 0 0 {name=MP23 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2030 0 1 {name=l241 lab=bp}
C {lab_pin.sym} 1440 2000 0 0 {name=l242 lab=g_rrefb}
C {lab_pin.sym} 1480 1970 0 1 {name=l243 lab=vref}
C {lab_pin.sym} 1480 2000 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2000 0 0 {name=MN36 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1970 0 1 {name=l245 lab=bn}
C {lab_pin.sym} 1860 2000 0 0 {name=l246 lab=g_rref}
C {lab_pin.sym} 1900 2030 0 1 {name=l247 lab=vref}
C {lab_pin.sym} 1900 2000 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2000 0 0 {name=MP24 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2030 0 1 {name=l249 lab=bn}
C {lab_pin.sym} 2280 2000 0 0 {name=l250 lab=g_rrefb}
C {lab_pin.sym} 2320 1970 0 1 {name=l251 lab=vref}
C {lab_pin.sym} 2320 2000 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MN37 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l253 lab=bp}
C {lab_pin.sym} 180 2200 0 0 {name=l254 lab=g_rout}
C {lab_pin.sym} 220 2230 0 1 {name=l255 lab=outp}
C {lab_pin.sym} 220 2200 0 1 {name=l256 lab=vss}
T {unity-gain reset, stores the OTA offset} 260 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2200 0 0 {name=MP25 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2230 0 1 {name=l257 lab=bp}
C {lab_pin.sym} 600 2200 0 0 {name=l258 lab=g_routb}
C {lab_pin.sym} 640 2170 0 1 {name=l259 lab=outp}
C {lab_pin.sym} 640 2200 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MN38 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l261 lab=bn}
C {lab_pin.sym} 1020 2200 0 0 {name=l262 lab=g_rout}
C {lab_pin.sym} 1060 2230 0 1 {name=l263 lab=outn}
C {lab_pin.sym} 1060 2200 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2200 0 0 {name=MP26 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2230 0 1 {name=l265 lab=bn}
C {lab_pin.sym} 1440 2200 0 0 {name=l266 lab=g_routb}
C {lab_pin.sym} 1480 2170 0 1 {name=l267 lab=outn}
C {lab_pin.sym} 1480 2200 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2200 0 0 {name=MP27 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2230 0 1 {name=l269 lab=yb}
C {lab_pin.sym} 1860 2200 0 0 {name=l270 lab=y}
C {lab_pin.sym} 1900 2170 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1900 2200 0 1 {name=l272 lab=vdd}
T {minimum inverter} 1940 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2200 0 0 {name=MN39 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 1 {name=l273 lab=yb}
C {lab_pin.sym} 2280 2200 0 0 {name=l274 lab=y}
C {lab_pin.sym} 2320 2230 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2320 2200 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MP28 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l277 lab=na_p_x}
C {lab_pin.sym} 180 2400 0 0 {name=l278 lab=g_in}
C {lab_pin.sym} 220 2370 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 220 2400 0 1 {name=l280 lab=vdd}
T {AOI22, stacks doubled} 260 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2400 0 0 {name=MP29 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2430 0 1 {name=l281 lab=na_p_x}
C {lab_pin.sym} 600 2400 0 0 {name=l282 lab=yb}
C {lab_pin.sym} 640 2370 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 640 2400 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2400 0 0 {name=MP30 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2430 0 1 {name=l285 lab=na_p}
C {lab_pin.sym} 1020 2400 0 0 {name=l286 lab=g_mid}
C {lab_pin.sym} 1060 2370 0 1 {name=l287 lab=na_p_x}
C {lab_pin.sym} 1060 2400 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2400 0 0 {name=MP31 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2430 0 1 {name=l289 lab=na_p}
C {lab_pin.sym} 1440 2400 0 0 {name=l290 lab=y}
C {lab_pin.sym} 1480 2370 0 1 {name=l291 lab=na_p_x}
C {lab_pin.sym} 1480 2400 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2400 0 0 {name=MN40 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2370 0 1 {name=l293 lab=na_p}
C {lab_pin.sym} 1860 2400 0 0 {name=l294 lab=g_in}
C {lab_pin.sym} 1900 2430 0 1 {name=l295 lab=na_p_u}
C {lab_pin.sym} 1900 2400 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2400 0 0 {name=MN41 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2370 0 1 {name=l297 lab=na_p_u}
C {lab_pin.sym} 2280 2400 0 0 {name=l298 lab=yb}
C {lab_pin.sym} 2320 2430 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2320 2400 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MN42 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l301 lab=na_p}
C {lab_pin.sym} 180 2600 0 0 {name=l302 lab=g_mid}
C {lab_pin.sym} 220 2630 0 1 {name=l303 lab=na_p_v}
C {lab_pin.sym} 220 2600 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2600 0 0 {name=MN43 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2570 0 1 {name=l305 lab=na_p_v}
C {lab_pin.sym} 600 2600 0 0 {name=l306 lab=y}
C {lab_pin.sym} 640 2630 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 640 2600 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=MP32 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2630 0 1 {name=l309 lab=a_p}
C {lab_pin.sym} 1020 2600 0 0 {name=l310 lab=na_p}
C {lab_pin.sym} 1060 2570 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1060 2600 0 1 {name=l312 lab=vdd}
T {minimum inverter} 1100 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2600 0 0 {name=MN44 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2570 0 1 {name=l313 lab=a_p}
C {lab_pin.sym} 1440 2600 0 0 {name=l314 lab=na_p}
C {lab_pin.sym} 1480 2630 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1480 2600 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2600 0 0 {name=MP33 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2630 0 1 {name=l317 lab=nsel_p}
C {lab_pin.sym} 1860 2600 0 0 {name=l318 lab=dac_enable}
C {lab_pin.sym} 1900 2570 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 1900 2600 0 1 {name=l320 lab=vdd}
T {minimum NAND2, stacked NMOS doubled} 1940 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2600 0 0 {name=MP34 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2630 0 1 {name=l321 lab=nsel_p}
C {lab_pin.sym} 2280 2600 0 0 {name=l322 lab=a_p}
C {lab_pin.sym} 2320 2570 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 2320 2600 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=MN45 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l325 lab=nsel_p}
C {lab_pin.sym} 180 2800 0 0 {name=l326 lab=dac_enable}
C {lab_pin.sym} 220 2830 0 1 {name=l327 lab=nsel_p_x}
C {lab_pin.sym} 220 2800 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2800 0 0 {name=MN46 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2770 0 1 {name=l329 lab=nsel_p_x}
C {lab_pin.sym} 600 2800 0 0 {name=l330 lab=a_p}
C {lab_pin.sym} 640 2830 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 640 2800 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=MP35 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 1 {name=l333 lab=sel_p}
C {lab_pin.sym} 1020 2800 0 0 {name=l334 lab=nsel_p}
C {lab_pin.sym} 1060 2770 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 1060 2800 0 1 {name=l336 lab=vdd}
T {minimum inverter} 1100 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2800 0 0 {name=MN47 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2770 0 1 {name=l337 lab=sel_p}
C {lab_pin.sym} 1440 2800 0 0 {name=l338 lab=nsel_p}
C {lab_pin.sym} 1480 2830 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1480 2800 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2800 0 0 {name=MP36 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2830 0 1 {name=l341 lab=na_n_x}
C {lab_pin.sym} 1860 2800 0 0 {name=l342 lab=g_in}
C {lab_pin.sym} 1900 2770 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 1900 2800 0 1 {name=l344 lab=vdd}
T {AOI22, stacks doubled} 1940 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2800 0 0 {name=MP37 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2830 0 1 {name=l345 lab=na_n_x}
C {lab_pin.sym} 2280 2800 0 0 {name=l346 lab=y}
C {lab_pin.sym} 2320 2770 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 2320 2800 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=MP38 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3030 0 1 {name=l349 lab=na_n}
C {lab_pin.sym} 180 3000 0 0 {name=l350 lab=g_mid}
C {lab_pin.sym} 220 2970 0 1 {name=l351 lab=na_n_x}
C {lab_pin.sym} 220 3000 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3000 0 0 {name=MP39 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3030 0 1 {name=l353 lab=na_n}
C {lab_pin.sym} 600 3000 0 0 {name=l354 lab=yb}
C {lab_pin.sym} 640 2970 0 1 {name=l355 lab=na_n_x}
C {lab_pin.sym} 640 3000 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=MN48 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l357 lab=na_n}
C {lab_pin.sym} 1020 3000 0 0 {name=l358 lab=g_in}
C {lab_pin.sym} 1060 3030 0 1 {name=l359 lab=na_n_u}
C {lab_pin.sym} 1060 3000 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3000 0 0 {name=MN49 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2970 0 1 {name=l361 lab=na_n_u}
C {lab_pin.sym} 1440 3000 0 0 {name=l362 lab=y}
C {lab_pin.sym} 1480 3030 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 1480 3000 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3000 0 0 {name=MN50 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2970 0 1 {name=l365 lab=na_n}
C {lab_pin.sym} 1860 3000 0 0 {name=l366 lab=g_mid}
C {lab_pin.sym} 1900 3030 0 1 {name=l367 lab=na_n_v}
C {lab_pin.sym} 1900 3000 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3000 0 0 {name=MN51 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2970 0 1 {name=l369 lab=na_n_v}
C {lab_pin.sym} 2280 3000 0 0 {name=l370 lab=yb}
C {lab_pin.sym} 2320 3030 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 2320 3000 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MP40 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 1 {name=l373 lab=a_n}
C {lab_pin.sym} 180 3200 0 0 {name=l374 lab=na_n}
C {lab_pin.sym} 220 3170 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 220 3200 0 1 {name=l376 lab=vdd}
T {minimum inverter} 260 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3200 0 0 {name=MN52 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3170 0 1 {name=l377 lab=a_n}
C {lab_pin.sym} 600 3200 0 0 {name=l378 lab=na_n}
C {lab_pin.sym} 640 3230 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 640 3200 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3200 0 0 {name=MP41 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3230 0 1 {name=l381 lab=nsel_n}
C {lab_pin.sym} 1020 3200 0 0 {name=l382 lab=dac_enable}
C {lab_pin.sym} 1060 3170 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 1060 3200 0 1 {name=l384 lab=vdd}
T {minimum NAND2, stacked NMOS doubled} 1100 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3200 0 0 {name=MP42 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3230 0 1 {name=l385 lab=nsel_n}
C {lab_pin.sym} 1440 3200 0 0 {name=l386 lab=a_n}
C {lab_pin.sym} 1480 3170 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 1480 3200 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3200 0 0 {name=MN53 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3170 0 1 {name=l389 lab=nsel_n}
C {lab_pin.sym} 1860 3200 0 0 {name=l390 lab=dac_enable}
C {lab_pin.sym} 1900 3230 0 1 {name=l391 lab=nsel_n_x}
C {lab_pin.sym} 1900 3200 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3200 0 0 {name=MN54 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3170 0 1 {name=l393 lab=nsel_n_x}
C {lab_pin.sym} 2280 3200 0 0 {name=l394 lab=a_n}
C {lab_pin.sym} 2320 3230 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 2320 3200 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3400 0 0 {name=MP43 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3430 0 1 {name=l397 lab=sel_n}
C {lab_pin.sym} 180 3400 0 0 {name=l398 lab=nsel_n}
C {lab_pin.sym} 220 3370 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 220 3400 0 1 {name=l400 lab=vdd}
T {minimum inverter} 260 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3400 0 0 {name=MN55 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3370 0 1 {name=l401 lab=sel_n}
C {lab_pin.sym} 600 3400 0 0 {name=l402 lab=nsel_n}
C {lab_pin.sym} 640 3430 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 640 3400 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3400 0 0 {name=MN56 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3370 0 1 {name=l405 lab=dp}
C {lab_pin.sym} 1020 3400 0 0 {name=l406 lab=sel_p}
C {lab_pin.sym} 1060 3430 0 1 {name=l407 lab=vref}
C {lab_pin.sym} 1060 3400 0 1 {name=l408 lab=vss}
T {333 fF from vref, settles in 10 ns} 1100 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3400 0 0 {name=MP44 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3430 0 1 {name=l409 lab=dp}
C {lab_pin.sym} 1440 3400 0 0 {name=l410 lab=nsel_p}
C {lab_pin.sym} 1480 3370 0 1 {name=l411 lab=vref}
C {lab_pin.sym} 1480 3400 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3400 0 0 {name=MN57 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3370 0 1 {name=l413 lab=dp}
C {lab_pin.sym} 1860 3400 0 0 {name=l414 lab=nsel_p}
C {lab_pin.sym} 1900 3430 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 1900 3400 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3400 0 0 {name=MN58 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3370 0 1 {name=l417 lab=dn}
C {lab_pin.sym} 2280 3400 0 0 {name=l418 lab=sel_n}
C {lab_pin.sym} 2320 3430 0 1 {name=l419 lab=vref}
C {lab_pin.sym} 2320 3400 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=MP45 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 1 {name=l421 lab=dn}
C {lab_pin.sym} 180 3600 0 0 {name=l422 lab=nsel_n}
C {lab_pin.sym} 220 3570 0 1 {name=l423 lab=vref}
C {lab_pin.sym} 220 3600 0 1 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3600 0 0 {name=MN59 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3570 0 1 {name=l425 lab=dn}
C {lab_pin.sym} 600 3600 0 0 {name=l426 lab=nsel_n}
C {lab_pin.sym} 640 3630 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 640 3600 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4000 0 0 {name=MP46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4000 0 0 {name=l445 lab=g_in}
C {lab_pin.sym} 320 4030 0 0 {name=l446 lab=g_inb}
C {lab_pin.sym} 320 3970 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 320 4000 0 0 {name=l448 lab=vdd}
T {complement for the second integrator} 340 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4000 0 0 {name=MN60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 4000 0 0 {name=l449 lab=g_in}
C {lab_pin.sym} 740 3970 0 0 {name=l450 lab=g_inb}
C {lab_pin.sym} 740 4030 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 740 4000 0 0 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 4000 0 0 {name=MP47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 4000 0 0 {name=l453 lab=g_mid}
C {lab_pin.sym} 1160 4030 0 0 {name=l454 lab=g_midb}
C {lab_pin.sym} 1160 3970 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 1160 4000 0 0 {name=l456 lab=vdd}
T {complement for the second integrator} 1180 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4000 0 0 {name=MN61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4000 0 0 {name=l457 lab=g_mid}
C {lab_pin.sym} 1580 3970 0 0 {name=l458 lab=g_midb}
C {lab_pin.sym} 1580 4030 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 1580 4000 0 0 {name=l460 lab=vss}
T {gated phases and DAC selects, shared with the second integrator} -160 -20 0 0 0.2 0.2 {}
