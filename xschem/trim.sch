v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=sump}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=sumn}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vcmi}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=trimh}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=triml}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=code0}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=code1}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=code2}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=code3}
C {ipin.sym} -200 -180 0 0 {name=p12 lab=code4}
C {ipin.sym} -200 -160 0 0 {name=p13 lab=code5}
C {ipin.sym} -200 -140 0 0 {name=p14 lab=search}
C {ipin.sym} -200 -120 0 0 {name=p15 lab=ph1}
C {ipin.sym} -200 -100 0 0 {name=p16 lab=ph1e}
C {ipin.sym} -200 -80 0 0 {name=p17 lab=ph2}
C {ipin.sym} -200 -60 0 0 {name=p18 lab=ph2b}
C {ipin.sym} -200 -40 0 0 {name=p19 lab=ph2e}
C {ipin.sym} -200 -20 0 0 {name=p20 lab=int_reset}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ttp}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ph1e}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vcmi}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {0.49 pF array to vcmi} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=ttn}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=ph1e}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=vcmi}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=ttp}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=ph2e}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=sump}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {0.49 pF array into the summing node} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 lab=ttn}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=ph2e}
C {lab_pin.sym} 1480 30 0 1 {name=l15 lab=sumn}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MP1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l17 lab=ph2t_x}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=ph2b}
C {lab_pin.sym} 1900 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1900 0 0 1 {name=l20 lab=vdd}
T {minimum NOR2, stacked PMOS doubled} 1940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MP2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l21 lab=ph2t}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=int_reset}
C {lab_pin.sym} 2320 -30 0 1 {name=l23 lab=ph2t_x}
C {lab_pin.sym} 2320 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=ph2t}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=ph2b}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MN6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l29 lab=ph2t}
C {lab_pin.sym} 600 200 0 0 {name=l30 lab=int_reset}
C {lab_pin.sym} 640 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CT1 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l33 lab=ttp}
C {lab_pin.sym} 1040 230 0 0 {name=l34 lab=bp0}
T {unit 7.6 fF, 63 units under Cs1/8} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 200 0 0 {name=CT2 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l35 lab=ttn}
C {lab_pin.sym} 1460 230 0 0 {name=l36 lab=bn0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 200 0 0 {name=MP3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l37 lab=codeb0}
C {lab_pin.sym} 1860 200 0 0 {name=l38 lab=code0}
C {lab_pin.sym} 1900 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1900 200 0 1 {name=l40 lab=vdd}
T {minimum inverter} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MN7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l41 lab=codeb0}
C {lab_pin.sym} 2280 200 0 0 {name=l42 lab=code0}
C {lab_pin.sym} 2320 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2320 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l45 lab=bp0_h1}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=ph1}
C {lab_pin.sym} 220 430 0 1 {name=l47 lab=trimh}
C {lab_pin.sym} 220 400 0 1 {name=l48 lab=vss}
T {plates near 0.3 V, NMOS is enough} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=MN9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l49 lab=bp0}
C {lab_pin.sym} 600 400 0 0 {name=l50 lab=code0}
C {lab_pin.sym} 640 430 0 1 {name=l51 lab=bp0_h1}
C {lab_pin.sym} 640 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l53 lab=bp0_h2}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=ph2t}
C {lab_pin.sym} 1060 430 0 1 {name=l55 lab=trimh}
C {lab_pin.sym} 1060 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 400 0 0 {name=MN11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l57 lab=bp0}
C {lab_pin.sym} 1440 400 0 0 {name=l58 lab=codeb0}
C {lab_pin.sym} 1480 430 0 1 {name=l59 lab=bp0_h2}
C {lab_pin.sym} 1480 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 400 0 0 {name=MN12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l61 lab=bp0_l1}
C {lab_pin.sym} 1860 400 0 0 {name=l62 lab=ph1}
C {lab_pin.sym} 1900 430 0 1 {name=l63 lab=triml}
C {lab_pin.sym} 1900 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MN13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l65 lab=bp0}
C {lab_pin.sym} 2280 400 0 0 {name=l66 lab=codeb0}
C {lab_pin.sym} 2320 430 0 1 {name=l67 lab=bp0_l1}
C {lab_pin.sym} 2320 400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l69 lab=bp0_l2}
C {lab_pin.sym} 180 600 0 0 {name=l70 lab=ph2t}
C {lab_pin.sym} 220 630 0 1 {name=l71 lab=triml}
C {lab_pin.sym} 220 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MN15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l73 lab=bp0}
C {lab_pin.sym} 600 600 0 0 {name=l74 lab=code0}
C {lab_pin.sym} 640 630 0 1 {name=l75 lab=bp0_l2}
C {lab_pin.sym} 640 600 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MN16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l77 lab=bn0_l1}
C {lab_pin.sym} 1020 600 0 0 {name=l78 lab=ph1}
C {lab_pin.sym} 1060 630 0 1 {name=l79 lab=triml}
C {lab_pin.sym} 1060 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=MN17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l81 lab=bn0}
C {lab_pin.sym} 1440 600 0 0 {name=l82 lab=code0}
C {lab_pin.sym} 1480 630 0 1 {name=l83 lab=bn0_l1}
C {lab_pin.sym} 1480 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 600 0 0 {name=MN18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l85 lab=bn0_l2}
C {lab_pin.sym} 1860 600 0 0 {name=l86 lab=ph2t}
C {lab_pin.sym} 1900 630 0 1 {name=l87 lab=triml}
C {lab_pin.sym} 1900 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MN19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l89 lab=bn0}
C {lab_pin.sym} 2280 600 0 0 {name=l90 lab=codeb0}
C {lab_pin.sym} 2320 630 0 1 {name=l91 lab=bn0_l2}
C {lab_pin.sym} 2320 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MN20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l93 lab=bn0_h1}
C {lab_pin.sym} 180 800 0 0 {name=l94 lab=ph1}
C {lab_pin.sym} 220 830 0 1 {name=l95 lab=trimh}
C {lab_pin.sym} 220 800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MN21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l97 lab=bn0}
C {lab_pin.sym} 600 800 0 0 {name=l98 lab=codeb0}
C {lab_pin.sym} 640 830 0 1 {name=l99 lab=bn0_h1}
C {lab_pin.sym} 640 800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MN22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l101 lab=bn0_h2}
C {lab_pin.sym} 1020 800 0 0 {name=l102 lab=ph2t}
C {lab_pin.sym} 1060 830 0 1 {name=l103 lab=trimh}
C {lab_pin.sym} 1060 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 800 0 0 {name=MN23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l105 lab=bn0}
C {lab_pin.sym} 1440 800 0 0 {name=l106 lab=code0}
C {lab_pin.sym} 1480 830 0 1 {name=l107 lab=bn0_h2}
C {lab_pin.sym} 1480 800 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1880 800 0 0 {name=CT3 model=cap_cmim w=2.2u l=2.2u m=2 spiceprefix=X}
C {lab_pin.sym} 1880 770 0 0 {name=l109 lab=ttp}
C {lab_pin.sym} 1880 830 0 0 {name=l110 lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 2300 800 0 0 {name=CT4 model=cap_cmim w=2.2u l=2.2u m=2 spiceprefix=X}
C {lab_pin.sym} 2300 770 0 0 {name=l111 lab=ttn}
C {lab_pin.sym} 2300 830 0 0 {name=l112 lab=bn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MP4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l113 lab=codeb1}
C {lab_pin.sym} 180 1000 0 0 {name=l114 lab=code1}
C {lab_pin.sym} 220 970 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l116 lab=vdd}
T {minimum inverter} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1000 0 0 {name=MN24 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l117 lab=codeb1}
C {lab_pin.sym} 600 1000 0 0 {name=l118 lab=code1}
C {lab_pin.sym} 640 1030 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 640 1000 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MN25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l121 lab=bp1_h1}
C {lab_pin.sym} 1020 1000 0 0 {name=l122 lab=ph1}
C {lab_pin.sym} 1060 1030 0 1 {name=l123 lab=trimh}
C {lab_pin.sym} 1060 1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1000 0 0 {name=MN26 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 970 0 1 {name=l125 lab=bp1}
C {lab_pin.sym} 1440 1000 0 0 {name=l126 lab=code1}
C {lab_pin.sym} 1480 1030 0 1 {name=l127 lab=bp1_h1}
C {lab_pin.sym} 1480 1000 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1000 0 0 {name=MN27 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 1 {name=l129 lab=bp1_h2}
C {lab_pin.sym} 1860 1000 0 0 {name=l130 lab=ph2t}
C {lab_pin.sym} 1900 1030 0 1 {name=l131 lab=trimh}
C {lab_pin.sym} 1900 1000 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=MN28 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l133 lab=bp1}
C {lab_pin.sym} 2280 1000 0 0 {name=l134 lab=codeb1}
C {lab_pin.sym} 2320 1030 0 1 {name=l135 lab=bp1_h2}
C {lab_pin.sym} 2320 1000 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MN29 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l137 lab=bp1_l1}
C {lab_pin.sym} 180 1200 0 0 {name=l138 lab=ph1}
C {lab_pin.sym} 220 1230 0 1 {name=l139 lab=triml}
C {lab_pin.sym} 220 1200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MN30 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l141 lab=bp1}
C {lab_pin.sym} 600 1200 0 0 {name=l142 lab=codeb1}
C {lab_pin.sym} 640 1230 0 1 {name=l143 lab=bp1_l1}
C {lab_pin.sym} 640 1200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MN31 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l145 lab=bp1_l2}
C {lab_pin.sym} 1020 1200 0 0 {name=l146 lab=ph2t}
C {lab_pin.sym} 1060 1230 0 1 {name=l147 lab=triml}
C {lab_pin.sym} 1060 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=MN32 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l149 lab=bp1}
C {lab_pin.sym} 1440 1200 0 0 {name=l150 lab=code1}
C {lab_pin.sym} 1480 1230 0 1 {name=l151 lab=bp1_l2}
C {lab_pin.sym} 1480 1200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1200 0 0 {name=MN33 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l153 lab=bn1_l1}
C {lab_pin.sym} 1860 1200 0 0 {name=l154 lab=ph1}
C {lab_pin.sym} 1900 1230 0 1 {name=l155 lab=triml}
C {lab_pin.sym} 1900 1200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MN34 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l157 lab=bn1}
C {lab_pin.sym} 2280 1200 0 0 {name=l158 lab=code1}
C {lab_pin.sym} 2320 1230 0 1 {name=l159 lab=bn1_l1}
C {lab_pin.sym} 2320 1200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MN35 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l161 lab=bn1_l2}
C {lab_pin.sym} 180 1400 0 0 {name=l162 lab=ph2t}
C {lab_pin.sym} 220 1430 0 1 {name=l163 lab=triml}
C {lab_pin.sym} 220 1400 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1400 0 0 {name=MN36 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l165 lab=bn1}
C {lab_pin.sym} 600 1400 0 0 {name=l166 lab=codeb1}
C {lab_pin.sym} 640 1430 0 1 {name=l167 lab=bn1_l2}
C {lab_pin.sym} 640 1400 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MN37 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l169 lab=bn1_h1}
C {lab_pin.sym} 1020 1400 0 0 {name=l170 lab=ph1}
C {lab_pin.sym} 1060 1430 0 1 {name=l171 lab=trimh}
C {lab_pin.sym} 1060 1400 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1400 0 0 {name=MN38 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1370 0 1 {name=l173 lab=bn1}
C {lab_pin.sym} 1440 1400 0 0 {name=l174 lab=codeb1}
C {lab_pin.sym} 1480 1430 0 1 {name=l175 lab=bn1_h1}
C {lab_pin.sym} 1480 1400 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1400 0 0 {name=MN39 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 1 {name=l177 lab=bn1_h2}
C {lab_pin.sym} 1860 1400 0 0 {name=l178 lab=ph2t}
C {lab_pin.sym} 1900 1430 0 1 {name=l179 lab=trimh}
C {lab_pin.sym} 1900 1400 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MN40 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l181 lab=bn1}
C {lab_pin.sym} 2280 1400 0 0 {name=l182 lab=code1}
C {lab_pin.sym} 2320 1430 0 1 {name=l183 lab=bn1_h2}
C {lab_pin.sym} 2320 1400 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CT5 model=cap_cmim w=2.2u l=2.2u m=4 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l185 lab=ttp}
C {lab_pin.sym} 200 1630 0 0 {name=l186 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 620 1600 0 0 {name=CT6 model=cap_cmim w=2.2u l=2.2u m=4 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l187 lab=ttn}
C {lab_pin.sym} 620 1630 0 0 {name=l188 lab=bn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1600 0 0 {name=MP5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l189 lab=codeb2}
C {lab_pin.sym} 1020 1600 0 0 {name=l190 lab=code2}
C {lab_pin.sym} 1060 1570 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1060 1600 0 1 {name=l192 lab=vdd}
T {minimum inverter} 1100 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1600 0 0 {name=MN41 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l193 lab=codeb2}
C {lab_pin.sym} 1440 1600 0 0 {name=l194 lab=code2}
C {lab_pin.sym} 1480 1630 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1480 1600 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1600 0 0 {name=MN42 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l197 lab=bp2_h1}
C {lab_pin.sym} 1860 1600 0 0 {name=l198 lab=ph1}
C {lab_pin.sym} 1900 1630 0 1 {name=l199 lab=trimh}
C {lab_pin.sym} 1900 1600 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=MN43 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l201 lab=bp2}
C {lab_pin.sym} 2280 1600 0 0 {name=l202 lab=code2}
C {lab_pin.sym} 2320 1630 0 1 {name=l203 lab=bp2_h1}
C {lab_pin.sym} 2320 1600 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MN44 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l205 lab=bp2_h2}
C {lab_pin.sym} 180 1800 0 0 {name=l206 lab=ph2t}
C {lab_pin.sym} 220 1830 0 1 {name=l207 lab=trimh}
C {lab_pin.sym} 220 1800 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1800 0 0 {name=MN45 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1770 0 1 {name=l209 lab=bp2}
C {lab_pin.sym} 600 1800 0 0 {name=l210 lab=codeb2}
C {lab_pin.sym} 640 1830 0 1 {name=l211 lab=bp2_h2}
C {lab_pin.sym} 640 1800 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MN46 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l213 lab=bp2_l1}
C {lab_pin.sym} 1020 1800 0 0 {name=l214 lab=ph1}
C {lab_pin.sym} 1060 1830 0 1 {name=l215 lab=triml}
C {lab_pin.sym} 1060 1800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1800 0 0 {name=MN47 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 1 {name=l217 lab=bp2}
C {lab_pin.sym} 1440 1800 0 0 {name=l218 lab=codeb2}
C {lab_pin.sym} 1480 1830 0 1 {name=l219 lab=bp2_l1}
C {lab_pin.sym} 1480 1800 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1800 0 0 {name=MN48 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 1 {name=l221 lab=bp2_l2}
C {lab_pin.sym} 1860 1800 0 0 {name=l222 lab=ph2t}
C {lab_pin.sym} 1900 1830 0 1 {name=l223 lab=triml}
C {lab_pin.sym} 1900 1800 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1800 0 0 {name=MN49 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 1 {name=l225 lab=bp2}
C {lab_pin.sym} 2280 1800 0 0 {name=l226 lab=code2}
C {lab_pin.sym} 2320 1830 0 1 {name=l227 lab=bp2_l2}
C {lab_pin.sym} 2320 1800 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MN50 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l229 lab=bn2_l1}
C {lab_pin.sym} 180 2000 0 0 {name=l230 lab=ph1}
C {lab_pin.sym} 220 2030 0 1 {name=l231 lab=triml}
C {lab_pin.sym} 220 2000 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2000 0 0 {name=MN51 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1970 0 1 {name=l233 lab=bn2}
C {lab_pin.sym} 600 2000 0 0 {name=l234 lab=code2}
C {lab_pin.sym} 640 2030 0 1 {name=l235 lab=bn2_l1}
C {lab_pin.sym} 640 2000 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=MN52 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l237 lab=bn2_l2}
C {lab_pin.sym} 1020 2000 0 0 {name=l238 lab=ph2t}
C {lab_pin.sym} 1060 2030 0 1 {name=l239 lab=triml}
C {lab_pin.sym} 1060 2000 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2000 0 0 {name=MN53 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1970 0 1 {name=l241 lab=bn2}
C {lab_pin.sym} 1440 2000 0 0 {name=l242 lab=codeb2}
C {lab_pin.sym} 1480 2030 0 1 {name=l243 lab=bn2_l2}
C {lab_pin.sym} 1480 2000 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2000 0 0 {name=MN54 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1970 0 1 {name=l245 lab=bn2_h1}
C {lab_pin.sym} 1860 2000 0 0 {name=l246 lab=ph1}
C {lab_pin.sym} 1900 2030 0 1 {name=l247 lab=trimh}
C {lab_pin.sym} 1900 2000 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2000 0 0 {name=MN55 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1970 0 1 {name=l249 lab=bn2}
C {lab_pin.sym} 2280 2000 0 0 {name=l250 lab=codeb2}
C {lab_pin.sym} 2320 2030 0 1 {name=l251 lab=bn2_h1}
C {lab_pin.sym} 2320 2000 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MN56 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l253 lab=bn2_h2}
C {lab_pin.sym} 180 2200 0 0 {name=l254 lab=ph2t}
C {lab_pin.sym} 220 2230 0 1 {name=l255 lab=trimh}
C {lab_pin.sym} 220 2200 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2200 0 0 {name=MN57 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2170 0 1 {name=l257 lab=bn2}
C {lab_pin.sym} 600 2200 0 0 {name=l258 lab=code2}
C {lab_pin.sym} 640 2230 0 1 {name=l259 lab=bn2_h2}
C {lab_pin.sym} 640 2200 0 1 {name=l260 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 2200 0 0 {name=CT7 model=cap_cmim w=2.2u l=2.2u m=8 spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 0 {name=l261 lab=ttp}
C {lab_pin.sym} 1040 2230 0 0 {name=l262 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1460 2200 0 0 {name=CT8 model=cap_cmim w=2.2u l=2.2u m=8 spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 0 {name=l263 lab=ttn}
C {lab_pin.sym} 1460 2230 0 0 {name=l264 lab=bn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2200 0 0 {name=MP6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2230 0 1 {name=l265 lab=codeb3}
C {lab_pin.sym} 1860 2200 0 0 {name=l266 lab=code3}
C {lab_pin.sym} 1900 2170 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1900 2200 0 1 {name=l268 lab=vdd}
T {minimum inverter} 1940 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2200 0 0 {name=MN58 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 1 {name=l269 lab=codeb3}
C {lab_pin.sym} 2280 2200 0 0 {name=l270 lab=code3}
C {lab_pin.sym} 2320 2230 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2320 2200 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MN59 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l273 lab=bp3_h1}
C {lab_pin.sym} 180 2400 0 0 {name=l274 lab=ph1}
C {lab_pin.sym} 220 2430 0 1 {name=l275 lab=trimh}
C {lab_pin.sym} 220 2400 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2400 0 0 {name=MN60 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 1 {name=l277 lab=bp3}
C {lab_pin.sym} 600 2400 0 0 {name=l278 lab=code3}
C {lab_pin.sym} 640 2430 0 1 {name=l279 lab=bp3_h1}
C {lab_pin.sym} 640 2400 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MN61 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l281 lab=bp3_h2}
C {lab_pin.sym} 1020 2400 0 0 {name=l282 lab=ph2t}
C {lab_pin.sym} 1060 2430 0 1 {name=l283 lab=trimh}
C {lab_pin.sym} 1060 2400 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2400 0 0 {name=MN62 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2370 0 1 {name=l285 lab=bp3}
C {lab_pin.sym} 1440 2400 0 0 {name=l286 lab=codeb3}
C {lab_pin.sym} 1480 2430 0 1 {name=l287 lab=bp3_h2}
C {lab_pin.sym} 1480 2400 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2400 0 0 {name=MN63 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2370 0 1 {name=l289 lab=bp3_l1}
C {lab_pin.sym} 1860 2400 0 0 {name=l290 lab=ph1}
C {lab_pin.sym} 1900 2430 0 1 {name=l291 lab=triml}
C {lab_pin.sym} 1900 2400 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2400 0 0 {name=MN64 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2370 0 1 {name=l293 lab=bp3}
C {lab_pin.sym} 2280 2400 0 0 {name=l294 lab=codeb3}
C {lab_pin.sym} 2320 2430 0 1 {name=l295 lab=bp3_l1}
C {lab_pin.sym} 2320 2400 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MN65 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l297 lab=bp3_l2}
C {lab_pin.sym} 180 2600 0 0 {name=l298 lab=ph2t}
C {lab_pin.sym} 220 2630 0 1 {name=l299 lab=triml}
C {lab_pin.sym} 220 2600 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2600 0 0 {name=MN66 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2570 0 1 {name=l301 lab=bp3}
C {lab_pin.sym} 600 2600 0 0 {name=l302 lab=code3}
C {lab_pin.sym} 640 2630 0 1 {name=l303 lab=bp3_l2}
C {lab_pin.sym} 640 2600 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MN67 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l305 lab=bn3_l1}
C {lab_pin.sym} 1020 2600 0 0 {name=l306 lab=ph1}
C {lab_pin.sym} 1060 2630 0 1 {name=l307 lab=triml}
C {lab_pin.sym} 1060 2600 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2600 0 0 {name=MN68 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2570 0 1 {name=l309 lab=bn3}
C {lab_pin.sym} 1440 2600 0 0 {name=l310 lab=code3}
C {lab_pin.sym} 1480 2630 0 1 {name=l311 lab=bn3_l1}
C {lab_pin.sym} 1480 2600 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2600 0 0 {name=MN69 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2570 0 1 {name=l313 lab=bn3_l2}
C {lab_pin.sym} 1860 2600 0 0 {name=l314 lab=ph2t}
C {lab_pin.sym} 1900 2630 0 1 {name=l315 lab=triml}
C {lab_pin.sym} 1900 2600 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2600 0 0 {name=MN70 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2570 0 1 {name=l317 lab=bn3}
C {lab_pin.sym} 2280 2600 0 0 {name=l318 lab=codeb3}
C {lab_pin.sym} 2320 2630 0 1 {name=l319 lab=bn3_l2}
C {lab_pin.sym} 2320 2600 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=MN71 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l321 lab=bn3_h1}
C {lab_pin.sym} 180 2800 0 0 {name=l322 lab=ph1}
C {lab_pin.sym} 220 2830 0 1 {name=l323 lab=trimh}
C {lab_pin.sym} 220 2800 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2800 0 0 {name=MN72 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2770 0 1 {name=l325 lab=bn3}
C {lab_pin.sym} 600 2800 0 0 {name=l326 lab=codeb3}
C {lab_pin.sym} 640 2830 0 1 {name=l327 lab=bn3_h1}
C {lab_pin.sym} 640 2800 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2800 0 0 {name=MN73 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 1 {name=l329 lab=bn3_h2}
C {lab_pin.sym} 1020 2800 0 0 {name=l330 lab=ph2t}
C {lab_pin.sym} 1060 2830 0 1 {name=l331 lab=trimh}
C {lab_pin.sym} 1060 2800 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2800 0 0 {name=MN74 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2770 0 1 {name=l333 lab=bn3}
C {lab_pin.sym} 1440 2800 0 0 {name=l334 lab=code3}
C {lab_pin.sym} 1480 2830 0 1 {name=l335 lab=bn3_h2}
C {lab_pin.sym} 1480 2800 0 1 {name=l336 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1880 2800 0 0 {name=CT9 model=cap_cmim w=2.2u l=2.2u m=16 spiceprefix=X}
C {lab_pin.sym} 1880 2770 0 0 {name=l337 lab=ttp}
C {lab_pin.sym} 1880 2830 0 0 {name=l338 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 2300 2800 0 0 {name=CT10 model=cap_cmim w=2.2u l=2.2u m=16 spiceprefix=X}
C {lab_pin.sym} 2300 2770 0 0 {name=l339 lab=ttn}
C {lab_pin.sym} 2300 2830 0 0 {name=l340 lab=bn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=MP7 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3030 0 1 {name=l341 lab=codeb4}
C {lab_pin.sym} 180 3000 0 0 {name=l342 lab=code4}
C {lab_pin.sym} 220 2970 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 220 3000 0 1 {name=l344 lab=vdd}
T {minimum inverter} 260 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3000 0 0 {name=MN75 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2970 0 1 {name=l345 lab=codeb4}
C {lab_pin.sym} 600 3000 0 0 {name=l346 lab=code4}
C {lab_pin.sym} 640 3030 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 640 3000 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=MN76 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l349 lab=bp4_h1}
C {lab_pin.sym} 1020 3000 0 0 {name=l350 lab=ph1}
C {lab_pin.sym} 1060 3030 0 1 {name=l351 lab=trimh}
C {lab_pin.sym} 1060 3000 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3000 0 0 {name=MN77 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2970 0 1 {name=l353 lab=bp4}
C {lab_pin.sym} 1440 3000 0 0 {name=l354 lab=code4}
C {lab_pin.sym} 1480 3030 0 1 {name=l355 lab=bp4_h1}
C {lab_pin.sym} 1480 3000 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3000 0 0 {name=MN78 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2970 0 1 {name=l357 lab=bp4_h2}
C {lab_pin.sym} 1860 3000 0 0 {name=l358 lab=ph2t}
C {lab_pin.sym} 1900 3030 0 1 {name=l359 lab=trimh}
C {lab_pin.sym} 1900 3000 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3000 0 0 {name=MN79 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2970 0 1 {name=l361 lab=bp4}
C {lab_pin.sym} 2280 3000 0 0 {name=l362 lab=codeb4}
C {lab_pin.sym} 2320 3030 0 1 {name=l363 lab=bp4_h2}
C {lab_pin.sym} 2320 3000 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=MN80 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 1 {name=l365 lab=bp4_l1}
C {lab_pin.sym} 180 3200 0 0 {name=l366 lab=ph1}
C {lab_pin.sym} 220 3230 0 1 {name=l367 lab=triml}
C {lab_pin.sym} 220 3200 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3200 0 0 {name=MN81 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3170 0 1 {name=l369 lab=bp4}
C {lab_pin.sym} 600 3200 0 0 {name=l370 lab=codeb4}
C {lab_pin.sym} 640 3230 0 1 {name=l371 lab=bp4_l1}
C {lab_pin.sym} 640 3200 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3200 0 0 {name=MN82 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 1 {name=l373 lab=bp4_l2}
C {lab_pin.sym} 1020 3200 0 0 {name=l374 lab=ph2t}
C {lab_pin.sym} 1060 3230 0 1 {name=l375 lab=triml}
C {lab_pin.sym} 1060 3200 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3200 0 0 {name=MN83 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3170 0 1 {name=l377 lab=bp4}
C {lab_pin.sym} 1440 3200 0 0 {name=l378 lab=code4}
C {lab_pin.sym} 1480 3230 0 1 {name=l379 lab=bp4_l2}
C {lab_pin.sym} 1480 3200 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3200 0 0 {name=MN84 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3170 0 1 {name=l381 lab=bn4_l1}
C {lab_pin.sym} 1860 3200 0 0 {name=l382 lab=ph1}
C {lab_pin.sym} 1900 3230 0 1 {name=l383 lab=triml}
C {lab_pin.sym} 1900 3200 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3200 0 0 {name=MN85 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3170 0 1 {name=l385 lab=bn4}
C {lab_pin.sym} 2280 3200 0 0 {name=l386 lab=code4}
C {lab_pin.sym} 2320 3230 0 1 {name=l387 lab=bn4_l1}
C {lab_pin.sym} 2320 3200 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3400 0 0 {name=MN86 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l389 lab=bn4_l2}
C {lab_pin.sym} 180 3400 0 0 {name=l390 lab=ph2t}
C {lab_pin.sym} 220 3430 0 1 {name=l391 lab=triml}
C {lab_pin.sym} 220 3400 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3400 0 0 {name=MN87 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3370 0 1 {name=l393 lab=bn4}
C {lab_pin.sym} 600 3400 0 0 {name=l394 lab=codeb4}
C {lab_pin.sym} 640 3430 0 1 {name=l395 lab=bn4_l2}
C {lab_pin.sym} 640 3400 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3400 0 0 {name=MN88 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3370 0 1 {name=l397 lab=bn4_h1}
C {lab_pin.sym} 1020 3400 0 0 {name=l398 lab=ph1}
C {lab_pin.sym} 1060 3430 0 1 {name=l399 lab=trimh}
C {lab_pin.sym} 1060 3400 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3400 0 0 {name=MN89 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3370 0 1 {name=l401 lab=bn4}
C {lab_pin.sym} 1440 3400 0 0 {name=l402 lab=codeb4}
C {lab_pin.sym} 1480 3430 0 1 {name=l403 lab=bn4_h1}
C {lab_pin.sym} 1480 3400 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3400 0 0 {name=MN90 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3370 0 1 {name=l405 lab=bn4_h2}
C {lab_pin.sym} 1860 3400 0 0 {name=l406 lab=ph2t}
C {lab_pin.sym} 1900 3430 0 1 {name=l407 lab=trimh}
C {lab_pin.sym} 1900 3400 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3400 0 0 {name=MN91 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3370 0 1 {name=l409 lab=bn4}
C {lab_pin.sym} 2280 3400 0 0 {name=l410 lab=code4}
C {lab_pin.sym} 2320 3430 0 1 {name=l411 lab=bn4_h2}
C {lab_pin.sym} 2320 3400 0 1 {name=l412 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 3600 0 0 {name=CT11 model=cap_cmim w=2.2u l=2.2u m=32 spiceprefix=X}
C {lab_pin.sym} 200 3570 0 0 {name=l413 lab=ttp}
C {lab_pin.sym} 200 3630 0 0 {name=l414 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 620 3600 0 0 {name=CT12 model=cap_cmim w=2.2u l=2.2u m=32 spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l415 lab=ttn}
C {lab_pin.sym} 620 3630 0 0 {name=l416 lab=bn5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3600 0 0 {name=MP8 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3630 0 1 {name=l417 lab=codeb5}
C {lab_pin.sym} 1020 3600 0 0 {name=l418 lab=code5}
C {lab_pin.sym} 1060 3570 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 1060 3600 0 1 {name=l420 lab=vdd}
T {minimum inverter} 1100 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3600 0 0 {name=MN92 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3570 0 1 {name=l421 lab=codeb5}
C {lab_pin.sym} 1440 3600 0 0 {name=l422 lab=code5}
C {lab_pin.sym} 1480 3630 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 1480 3600 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3600 0 0 {name=MN93 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3570 0 1 {name=l425 lab=bp5_h1}
C {lab_pin.sym} 1860 3600 0 0 {name=l426 lab=ph1}
C {lab_pin.sym} 1900 3630 0 1 {name=l427 lab=trimh}
C {lab_pin.sym} 1900 3600 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3600 0 0 {name=MN94 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3570 0 1 {name=l429 lab=bp5}
C {lab_pin.sym} 2280 3600 0 0 {name=l430 lab=code5}
C {lab_pin.sym} 2320 3630 0 1 {name=l431 lab=bp5_h1}
C {lab_pin.sym} 2320 3600 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3800 0 0 {name=MN95 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3770 0 1 {name=l433 lab=bp5_h2}
C {lab_pin.sym} 180 3800 0 0 {name=l434 lab=ph2t}
C {lab_pin.sym} 220 3830 0 1 {name=l435 lab=trimh}
C {lab_pin.sym} 220 3800 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3800 0 0 {name=MN96 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3770 0 1 {name=l437 lab=bp5}
C {lab_pin.sym} 600 3800 0 0 {name=l438 lab=codeb5}
C {lab_pin.sym} 640 3830 0 1 {name=l439 lab=bp5_h2}
C {lab_pin.sym} 640 3800 0 1 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3800 0 0 {name=MN97 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3770 0 1 {name=l441 lab=bp5_l1}
C {lab_pin.sym} 1020 3800 0 0 {name=l442 lab=ph1}
C {lab_pin.sym} 1060 3830 0 1 {name=l443 lab=triml}
C {lab_pin.sym} 1060 3800 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3800 0 0 {name=MN98 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3770 0 1 {name=l445 lab=bp5}
C {lab_pin.sym} 1440 3800 0 0 {name=l446 lab=codeb5}
C {lab_pin.sym} 1480 3830 0 1 {name=l447 lab=bp5_l1}
C {lab_pin.sym} 1480 3800 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3800 0 0 {name=MN99 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3770 0 1 {name=l449 lab=bp5_l2}
C {lab_pin.sym} 1860 3800 0 0 {name=l450 lab=ph2t}
C {lab_pin.sym} 1900 3830 0 1 {name=l451 lab=triml}
C {lab_pin.sym} 1900 3800 0 1 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3800 0 0 {name=MN100 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3770 0 1 {name=l453 lab=bp5}
C {lab_pin.sym} 2280 3800 0 0 {name=l454 lab=code5}
C {lab_pin.sym} 2320 3830 0 1 {name=l455 lab=bp5_l2}
C {lab_pin.sym} 2320 3800 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4000 0 0 {name=MN101 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3970 0 1 {name=l457 lab=bn5_l1}
C {lab_pin.sym} 180 4000 0 0 {name=l458 lab=ph1}
C {lab_pin.sym} 220 4030 0 1 {name=l459 lab=triml}
C {lab_pin.sym} 220 4000 0 1 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4000 0 0 {name=MN102 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3970 0 1 {name=l461 lab=bn5}
C {lab_pin.sym} 600 4000 0 0 {name=l462 lab=code5}
C {lab_pin.sym} 640 4030 0 1 {name=l463 lab=bn5_l1}
C {lab_pin.sym} 640 4000 0 1 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4000 0 0 {name=MN103 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3970 0 1 {name=l465 lab=bn5_l2}
C {lab_pin.sym} 1020 4000 0 0 {name=l466 lab=ph2t}
C {lab_pin.sym} 1060 4030 0 1 {name=l467 lab=triml}
C {lab_pin.sym} 1060 4000 0 1 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 4000 0 0 {name=MN104 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3970 0 1 {name=l469 lab=bn5}
C {lab_pin.sym} 1440 4000 0 0 {name=l470 lab=codeb5}
C {lab_pin.sym} 1480 4030 0 1 {name=l471 lab=bn5_l2}
C {lab_pin.sym} 1480 4000 0 1 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 4000 0 0 {name=MN105 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3970 0 1 {name=l473 lab=bn5_h1}
C {lab_pin.sym} 1860 4000 0 0 {name=l474 lab=ph1}
C {lab_pin.sym} 1900 4030 0 1 {name=l475 lab=trimh}
C {lab_pin.sym} 1900 4000 0 1 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 4000 0 0 {name=MN106 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3970 0 1 {name=l477 lab=bn5}
C {lab_pin.sym} 2280 4000 0 0 {name=l478 lab=codeb5}
C {lab_pin.sym} 2320 4030 0 1 {name=l479 lab=bn5_h1}
C {lab_pin.sym} 2320 4000 0 1 {name=l480 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4200 0 0 {name=MN107 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4170 0 1 {name=l481 lab=bn5_h2}
C {lab_pin.sym} 180 4200 0 0 {name=l482 lab=ph2t}
C {lab_pin.sym} 220 4230 0 1 {name=l483 lab=trimh}
C {lab_pin.sym} 220 4200 0 1 {name=l484 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4200 0 0 {name=MN108 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4170 0 1 {name=l485 lab=bn5}
C {lab_pin.sym} 600 4200 0 0 {name=l486 lab=code5}
C {lab_pin.sym} 640 4230 0 1 {name=l487 lab=bn5_h2}
C {lab_pin.sym} 640 4200 0 1 {name=l488 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 4200 0 0 {name=CH1 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4170 0 0 {name=l489 lab=ttp}
C {lab_pin.sym} 1040 4230 0 0 {name=l490 lab=hp}
T {half step, search rounds} 1100 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 4200 0 0 {name=CH2 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4170 0 0 {name=l491 lab=ttn}
C {lab_pin.sym} 1460 4230 0 0 {name=l492 lab=hn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 4200 0 0 {name=MP9 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 4230 0 1 {name=l493 lab=searchb}
C {lab_pin.sym} 1860 4200 0 0 {name=l494 lab=search}
C {lab_pin.sym} 1900 4170 0 1 {name=l495 lab=vdd}
C {lab_pin.sym} 1900 4200 0 1 {name=l496 lab=vdd}
T {minimum inverter} 1940 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 4200 0 0 {name=MN109 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 4170 0 1 {name=l497 lab=searchb}
C {lab_pin.sym} 2280 4200 0 0 {name=l498 lab=search}
C {lab_pin.sym} 2320 4230 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 2320 4200 0 1 {name=l500 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4400 0 0 {name=MN110 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4370 0 1 {name=l501 lab=hp_l1}
C {lab_pin.sym} 180 4400 0 0 {name=l502 lab=ph1}
C {lab_pin.sym} 220 4430 0 1 {name=l503 lab=triml}
C {lab_pin.sym} 220 4400 0 1 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4400 0 0 {name=MN111 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4370 0 1 {name=l505 lab=hp}
C {lab_pin.sym} 600 4400 0 0 {name=l506 lab=search}
C {lab_pin.sym} 640 4430 0 1 {name=l507 lab=hp_l1}
C {lab_pin.sym} 640 4400 0 1 {name=l508 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4400 0 0 {name=MN112 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4370 0 1 {name=l509 lab=hp}
C {lab_pin.sym} 1020 4400 0 0 {name=l510 lab=searchb}
C {lab_pin.sym} 1060 4430 0 1 {name=l511 lab=triml}
C {lab_pin.sym} 1060 4400 0 1 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 4400 0 0 {name=MN113 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 4370 0 1 {name=l513 lab=hp_h2}
C {lab_pin.sym} 1440 4400 0 0 {name=l514 lab=ph2t}
C {lab_pin.sym} 1480 4430 0 1 {name=l515 lab=trimh}
C {lab_pin.sym} 1480 4400 0 1 {name=l516 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 4400 0 0 {name=MN114 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 4370 0 1 {name=l517 lab=hp}
C {lab_pin.sym} 1860 4400 0 0 {name=l518 lab=search}
C {lab_pin.sym} 1900 4430 0 1 {name=l519 lab=hp_h2}
C {lab_pin.sym} 1900 4400 0 1 {name=l520 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 4400 0 0 {name=MN115 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 4370 0 1 {name=l521 lab=hn_h1}
C {lab_pin.sym} 2280 4400 0 0 {name=l522 lab=ph1}
C {lab_pin.sym} 2320 4430 0 1 {name=l523 lab=trimh}
C {lab_pin.sym} 2320 4400 0 1 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4600 0 0 {name=MN116 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4570 0 1 {name=l525 lab=hn}
C {lab_pin.sym} 180 4600 0 0 {name=l526 lab=search}
C {lab_pin.sym} 220 4630 0 1 {name=l527 lab=hn_h1}
C {lab_pin.sym} 220 4600 0 1 {name=l528 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4600 0 0 {name=MN117 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4570 0 1 {name=l529 lab=hn}
C {lab_pin.sym} 600 4600 0 0 {name=l530 lab=searchb}
C {lab_pin.sym} 640 4630 0 1 {name=l531 lab=trimh}
C {lab_pin.sym} 640 4600 0 1 {name=l532 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4600 0 0 {name=MN118 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4570 0 1 {name=l533 lab=hn_l2}
C {lab_pin.sym} 1020 4600 0 0 {name=l534 lab=ph2t}
C {lab_pin.sym} 1060 4630 0 1 {name=l535 lab=triml}
C {lab_pin.sym} 1060 4600 0 1 {name=l536 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 4600 0 0 {name=MN119 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 4570 0 1 {name=l537 lab=hn}
C {lab_pin.sym} 1440 4600 0 0 {name=l538 lab=search}
C {lab_pin.sym} 1480 4630 0 1 {name=l539 lab=hn_l2}
C {lab_pin.sym} 1480 4600 0 1 {name=l540 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 4600 0 0 {name=CW1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1880 4570 0 0 {name=l541 lab=ttp}
C {lab_pin.sym} 1880 4630 0 0 {name=l542 lab=vss}
T {array top plate wiring} 1940 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 4600 0 0 {name=CW2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2300 4570 0 0 {name=l543 lab=ttn}
C {lab_pin.sym} 2300 4630 0 0 {name=l544 lab=vss}
T {estimated wire load} 2360 4540 0 0 0.2 0.2 {}
