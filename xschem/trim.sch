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
T {1.9 pF array to vcmi} 260 -60 0 0 0.2 0.2 {}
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
T {1.9 pF array into the summing node} 1100 -60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l33 lab=ra}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=ph1}
C {lab_pin.sym} 220 430 0 1 {name=l35 lab=trimh}
C {lab_pin.sym} 220 400 0 1 {name=l36 lab=vss}
T {64 units a rail, 1.7 kOhm at slow} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=MN8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l37 lab=ra}
C {lab_pin.sym} 600 400 0 0 {name=l38 lab=ph2t}
C {lab_pin.sym} 640 430 0 1 {name=l39 lab=triml}
C {lab_pin.sym} 640 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l41 lab=rb}
C {lab_pin.sym} 1020 400 0 0 {name=l42 lab=ph1}
C {lab_pin.sym} 1060 430 0 1 {name=l43 lab=triml}
C {lab_pin.sym} 1060 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 400 0 0 {name=MN10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l45 lab=rb}
C {lab_pin.sym} 1440 400 0 0 {name=l46 lab=ph2t}
C {lab_pin.sym} 1480 430 0 1 {name=l47 lab=trimh}
C {lab_pin.sym} 1480 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 400 0 0 {name=CW3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1880 370 0 0 {name=l49 lab=ra}
C {lab_pin.sym} 1880 430 0 0 {name=l50 lab=vss}
T {rail wiring, twice as long for the 4.4 um unit} 1940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 400 0 0 {name=CW4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=l51 lab=rb}
C {lab_pin.sym} 2300 430 0 0 {name=l52 lab=vss}
T {estimated wire load} 2360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l53 lab=codeb0}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=code0}
C {lab_pin.sym} 220 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l56 lab=vdd}
T {minimum inverter} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MN11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l57 lab=codeb0}
C {lab_pin.sym} 600 600 0 0 {name=l58 lab=code0}
C {lab_pin.sym} 640 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 640 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MN12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l61 lab=bp0}
C {lab_pin.sym} 1020 600 0 0 {name=l62 lab=code0}
C {lab_pin.sym} 1060 630 0 1 {name=l63 lab=ra}
C {lab_pin.sym} 1060 600 0 1 {name=l64 lab=vss}
T {plates near 0.3 V, static, 3.4 kOhm at slow} 1100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=MN13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l65 lab=bp0}
C {lab_pin.sym} 1440 600 0 0 {name=l66 lab=codeb0}
C {lab_pin.sym} 1480 630 0 1 {name=l67 lab=rb}
C {lab_pin.sym} 1480 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 600 0 0 {name=MN14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l69 lab=bn0}
C {lab_pin.sym} 1860 600 0 0 {name=l70 lab=code0}
C {lab_pin.sym} 1900 630 0 1 {name=l71 lab=rb}
C {lab_pin.sym} 1900 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MN15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l73 lab=bn0}
C {lab_pin.sym} 2280 600 0 0 {name=l74 lab=codeb0}
C {lab_pin.sym} 2320 630 0 1 {name=l75 lab=ra}
C {lab_pin.sym} 2320 600 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l77 lab=codeb1}
C {lab_pin.sym} 180 800 0 0 {name=l78 lab=code1}
C {lab_pin.sym} 220 770 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l80 lab=vdd}
T {minimum inverter} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MN16 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l81 lab=codeb1}
C {lab_pin.sym} 600 800 0 0 {name=l82 lab=code1}
C {lab_pin.sym} 640 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 640 800 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MN17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l85 lab=bp1}
C {lab_pin.sym} 1020 800 0 0 {name=l86 lab=code1}
C {lab_pin.sym} 1060 830 0 1 {name=l87 lab=ra}
C {lab_pin.sym} 1060 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 800 0 0 {name=MN18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l89 lab=bp1}
C {lab_pin.sym} 1440 800 0 0 {name=l90 lab=codeb1}
C {lab_pin.sym} 1480 830 0 1 {name=l91 lab=rb}
C {lab_pin.sym} 1480 800 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=MN19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l93 lab=bn1}
C {lab_pin.sym} 1860 800 0 0 {name=l94 lab=code1}
C {lab_pin.sym} 1900 830 0 1 {name=l95 lab=rb}
C {lab_pin.sym} 1900 800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MN20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l97 lab=bn1}
C {lab_pin.sym} 2280 800 0 0 {name=l98 lab=codeb1}
C {lab_pin.sym} 2320 830 0 1 {name=l99 lab=ra}
C {lab_pin.sym} 2320 800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MP5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l101 lab=codeb2}
C {lab_pin.sym} 180 1000 0 0 {name=l102 lab=code2}
C {lab_pin.sym} 220 970 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l104 lab=vdd}
T {minimum inverter} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1000 0 0 {name=MN21 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l105 lab=codeb2}
C {lab_pin.sym} 600 1000 0 0 {name=l106 lab=code2}
C {lab_pin.sym} 640 1030 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 640 1000 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MN22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l109 lab=bp2}
C {lab_pin.sym} 1020 1000 0 0 {name=l110 lab=code2}
C {lab_pin.sym} 1060 1030 0 1 {name=l111 lab=ra}
C {lab_pin.sym} 1060 1000 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1000 0 0 {name=MN23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 970 0 1 {name=l113 lab=bp2}
C {lab_pin.sym} 1440 1000 0 0 {name=l114 lab=codeb2}
C {lab_pin.sym} 1480 1030 0 1 {name=l115 lab=rb}
C {lab_pin.sym} 1480 1000 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1000 0 0 {name=MN24 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 1 {name=l117 lab=bn2}
C {lab_pin.sym} 1860 1000 0 0 {name=l118 lab=code2}
C {lab_pin.sym} 1900 1030 0 1 {name=l119 lab=rb}
C {lab_pin.sym} 1900 1000 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=MN25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l121 lab=bn2}
C {lab_pin.sym} 2280 1000 0 0 {name=l122 lab=codeb2}
C {lab_pin.sym} 2320 1030 0 1 {name=l123 lab=ra}
C {lab_pin.sym} 2320 1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MP6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l125 lab=codeb3}
C {lab_pin.sym} 180 1200 0 0 {name=l126 lab=code3}
C {lab_pin.sym} 220 1170 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l128 lab=vdd}
T {minimum inverter} 260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MN26 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l129 lab=codeb3}
C {lab_pin.sym} 600 1200 0 0 {name=l130 lab=code3}
C {lab_pin.sym} 640 1230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 640 1200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MN27 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l133 lab=bp3}
C {lab_pin.sym} 1020 1200 0 0 {name=l134 lab=code3}
C {lab_pin.sym} 1060 1230 0 1 {name=l135 lab=ra}
C {lab_pin.sym} 1060 1200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=MN28 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l137 lab=bp3}
C {lab_pin.sym} 1440 1200 0 0 {name=l138 lab=codeb3}
C {lab_pin.sym} 1480 1230 0 1 {name=l139 lab=rb}
C {lab_pin.sym} 1480 1200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1200 0 0 {name=MN29 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l141 lab=bn3}
C {lab_pin.sym} 1860 1200 0 0 {name=l142 lab=code3}
C {lab_pin.sym} 1900 1230 0 1 {name=l143 lab=rb}
C {lab_pin.sym} 1900 1200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MN30 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l145 lab=bn3}
C {lab_pin.sym} 2280 1200 0 0 {name=l146 lab=codeb3}
C {lab_pin.sym} 2320 1230 0 1 {name=l147 lab=ra}
C {lab_pin.sym} 2320 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MP7 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l149 lab=codeb4}
C {lab_pin.sym} 180 1400 0 0 {name=l150 lab=code4}
C {lab_pin.sym} 220 1370 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l152 lab=vdd}
T {minimum inverter} 260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1400 0 0 {name=MN31 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l153 lab=codeb4}
C {lab_pin.sym} 600 1400 0 0 {name=l154 lab=code4}
C {lab_pin.sym} 640 1430 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 640 1400 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MN32 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l157 lab=bp4}
C {lab_pin.sym} 1020 1400 0 0 {name=l158 lab=code4}
C {lab_pin.sym} 1060 1430 0 1 {name=l159 lab=ra}
C {lab_pin.sym} 1060 1400 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1400 0 0 {name=MN33 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1370 0 1 {name=l161 lab=bp4}
C {lab_pin.sym} 1440 1400 0 0 {name=l162 lab=codeb4}
C {lab_pin.sym} 1480 1430 0 1 {name=l163 lab=rb}
C {lab_pin.sym} 1480 1400 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1400 0 0 {name=MN34 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 1 {name=l165 lab=bn4}
C {lab_pin.sym} 1860 1400 0 0 {name=l166 lab=code4}
C {lab_pin.sym} 1900 1430 0 1 {name=l167 lab=rb}
C {lab_pin.sym} 1900 1400 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MN35 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l169 lab=bn4}
C {lab_pin.sym} 2280 1400 0 0 {name=l170 lab=codeb4}
C {lab_pin.sym} 2320 1430 0 1 {name=l171 lab=ra}
C {lab_pin.sym} 2320 1400 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MP8 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l173 lab=codeb5}
C {lab_pin.sym} 180 1600 0 0 {name=l174 lab=code5}
C {lab_pin.sym} 220 1570 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 220 1600 0 1 {name=l176 lab=vdd}
T {minimum inverter} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1600 0 0 {name=MN36 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l177 lab=codeb5}
C {lab_pin.sym} 600 1600 0 0 {name=l178 lab=code5}
C {lab_pin.sym} 640 1630 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 640 1600 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MN37 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l181 lab=bp5}
C {lab_pin.sym} 1020 1600 0 0 {name=l182 lab=code5}
C {lab_pin.sym} 1060 1630 0 1 {name=l183 lab=ra}
C {lab_pin.sym} 1060 1600 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1600 0 0 {name=MN38 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l185 lab=bp5}
C {lab_pin.sym} 1440 1600 0 0 {name=l186 lab=codeb5}
C {lab_pin.sym} 1480 1630 0 1 {name=l187 lab=rb}
C {lab_pin.sym} 1480 1600 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1600 0 0 {name=MN39 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l189 lab=bn5}
C {lab_pin.sym} 1860 1600 0 0 {name=l190 lab=code5}
C {lab_pin.sym} 1900 1630 0 1 {name=l191 lab=rb}
C {lab_pin.sym} 1900 1600 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=MN40 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l193 lab=bn5}
C {lab_pin.sym} 2280 1600 0 0 {name=l194 lab=codeb5}
C {lab_pin.sym} 2320 1630 0 1 {name=l195 lab=ra}
C {lab_pin.sym} 2320 1600 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MP9 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l197 lab=searchb}
C {lab_pin.sym} 180 1800 0 0 {name=l198 lab=search}
C {lab_pin.sym} 220 1770 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 220 1800 0 1 {name=l200 lab=vdd}
T {minimum inverter} 260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1800 0 0 {name=MN41 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1770 0 1 {name=l201 lab=searchb}
C {lab_pin.sym} 600 1800 0 0 {name=l202 lab=search}
C {lab_pin.sym} 640 1830 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 640 1800 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MN42 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l205 lab=hp}
C {lab_pin.sym} 1020 1800 0 0 {name=l206 lab=search}
C {lab_pin.sym} 1060 1830 0 1 {name=l207 lab=rb}
C {lab_pin.sym} 1060 1800 0 1 {name=l208 lab=vss}
T {half step in the search only} 1100 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1800 0 0 {name=MN43 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 1 {name=l209 lab=hp}
C {lab_pin.sym} 1440 1800 0 0 {name=l210 lab=searchb}
C {lab_pin.sym} 1480 1830 0 1 {name=l211 lab=triml}
C {lab_pin.sym} 1480 1800 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1800 0 0 {name=MN44 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 1 {name=l213 lab=hn}
C {lab_pin.sym} 1860 1800 0 0 {name=l214 lab=search}
C {lab_pin.sym} 1900 1830 0 1 {name=l215 lab=ra}
C {lab_pin.sym} 1900 1800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1800 0 0 {name=MN45 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 1 {name=l217 lab=hn}
C {lab_pin.sym} 2280 1800 0 0 {name=l218 lab=searchb}
C {lab_pin.sym} 2320 1830 0 1 {name=l219 lab=trimh}
C {lab_pin.sym} 2320 1800 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 2000 0 0 {name=CH1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l221 lab=ttp}
C {lab_pin.sym} 200 2030 0 0 {name=l222 lab=hp}
T {unit 29.7 fF, 63 units under Cs1/2. The MIM edge term does not follow the area corner, so the unit is made large enough that its edge share (2.4%) stays near that of Cs1 and the step near ratiometric.} 260 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 2000 0 0 {name=CH2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l223 lab=ttn}
C {lab_pin.sym} 620 2030 0 0 {name=l224 lab=hn}
T {one instance a unit as drawn, since m= shares one mismatch draw} 680 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2200 0 0 {name=CP0_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 0 {name=l225 lab=ttp}
C {lab_pin.sym} 200 2230 0 0 {name=l226 lab=bp0}
T {bit 0, one unit a side} 260 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=CN0_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l227 lab=ttn}
C {lab_pin.sym} 200 2430 0 0 {name=l228 lab=bn0}
C {sg13g2_pr/cap_cmim.sym} 200 2600 0 0 {name=CP1_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2570 0 0 {name=l229 lab=ttp}
C {lab_pin.sym} 200 2630 0 0 {name=l230 lab=bp1}
T {bit 1, 2 units a side} 260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 2600 0 0 {name=CP1_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l231 lab=ttp}
C {lab_pin.sym} 620 2630 0 0 {name=l232 lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 200 2800 0 0 {name=CN1_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2770 0 0 {name=l233 lab=ttn}
C {lab_pin.sym} 200 2830 0 0 {name=l234 lab=bn1}
C {sg13g2_pr/cap_cmim.sym} 620 2800 0 0 {name=CN1_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=l235 lab=ttn}
C {lab_pin.sym} 620 2830 0 0 {name=l236 lab=bn1}
C {sg13g2_pr/cap_cmim.sym} 200 3000 0 0 {name=CP2_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2970 0 0 {name=l237 lab=ttp}
C {lab_pin.sym} 200 3030 0 0 {name=l238 lab=bp2}
T {bit 2, 4 units a side} 260 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 3000 0 0 {name=CP2_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l239 lab=ttp}
C {lab_pin.sym} 620 3030 0 0 {name=l240 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 1040 3000 0 0 {name=CP2_2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2970 0 0 {name=l241 lab=ttp}
C {lab_pin.sym} 1040 3030 0 0 {name=l242 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 1460 3000 0 0 {name=CP2_3 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 2970 0 0 {name=l243 lab=ttp}
C {lab_pin.sym} 1460 3030 0 0 {name=l244 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 200 3200 0 0 {name=CN2_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3170 0 0 {name=l245 lab=ttn}
C {lab_pin.sym} 200 3230 0 0 {name=l246 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 620 3200 0 0 {name=CN2_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l247 lab=ttn}
C {lab_pin.sym} 620 3230 0 0 {name=l248 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 1040 3200 0 0 {name=CN2_2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3170 0 0 {name=l249 lab=ttn}
C {lab_pin.sym} 1040 3230 0 0 {name=l250 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 1460 3200 0 0 {name=CN2_3 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 3170 0 0 {name=l251 lab=ttn}
C {lab_pin.sym} 1460 3230 0 0 {name=l252 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 200 3400 0 0 {name=CP3_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3370 0 0 {name=l253 lab=ttp}
C {lab_pin.sym} 200 3430 0 0 {name=l254 lab=bp3}
T {bit 3, 8 units a side} 260 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 3400 0 0 {name=CP3_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=l255 lab=ttp}
C {lab_pin.sym} 620 3430 0 0 {name=l256 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1040 3400 0 0 {name=CP3_2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3370 0 0 {name=l257 lab=ttp}
C {lab_pin.sym} 1040 3430 0 0 {name=l258 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1460 3400 0 0 {name=CP3_3 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 3370 0 0 {name=l259 lab=ttp}
C {lab_pin.sym} 1460 3430 0 0 {name=l260 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1880 3400 0 0 {name=CP3_4 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 3370 0 0 {name=l261 lab=ttp}
C {lab_pin.sym} 1880 3430 0 0 {name=l262 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 2300 3400 0 0 {name=CP3_5 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 3370 0 0 {name=l263 lab=ttp}
C {lab_pin.sym} 2300 3430 0 0 {name=l264 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 200 3600 0 0 {name=CP3_6 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3570 0 0 {name=l265 lab=ttp}
C {lab_pin.sym} 200 3630 0 0 {name=l266 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 620 3600 0 0 {name=CP3_7 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l267 lab=ttp}
C {lab_pin.sym} 620 3630 0 0 {name=l268 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 200 3800 0 0 {name=CN3_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3770 0 0 {name=l269 lab=ttn}
C {lab_pin.sym} 200 3830 0 0 {name=l270 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 620 3800 0 0 {name=CN3_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 3770 0 0 {name=l271 lab=ttn}
C {lab_pin.sym} 620 3830 0 0 {name=l272 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 1040 3800 0 0 {name=CN3_2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3770 0 0 {name=l273 lab=ttn}
C {lab_pin.sym} 1040 3830 0 0 {name=l274 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 1460 3800 0 0 {name=CN3_3 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 3770 0 0 {name=l275 lab=ttn}
C {lab_pin.sym} 1460 3830 0 0 {name=l276 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 1880 3800 0 0 {name=CN3_4 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 3770 0 0 {name=l277 lab=ttn}
C {lab_pin.sym} 1880 3830 0 0 {name=l278 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 2300 3800 0 0 {name=CN3_5 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 3770 0 0 {name=l279 lab=ttn}
C {lab_pin.sym} 2300 3830 0 0 {name=l280 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 200 4000 0 0 {name=CN3_6 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3970 0 0 {name=l281 lab=ttn}
C {lab_pin.sym} 200 4030 0 0 {name=l282 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 620 4000 0 0 {name=CN3_7 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 3970 0 0 {name=l283 lab=ttn}
C {lab_pin.sym} 620 4030 0 0 {name=l284 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 200 4200 0 0 {name=CP4_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4170 0 0 {name=l285 lab=ttp}
C {lab_pin.sym} 200 4230 0 0 {name=l286 lab=bp4}
T {bit 4, 16 units a side} 260 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 4200 0 0 {name=CP4_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 4170 0 0 {name=l287 lab=ttp}
C {lab_pin.sym} 620 4230 0 0 {name=l288 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1040 4200 0 0 {name=CP4_2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4170 0 0 {name=l289 lab=ttp}
C {lab_pin.sym} 1040 4230 0 0 {name=l290 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1460 4200 0 0 {name=CP4_3 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4170 0 0 {name=l291 lab=ttp}
C {lab_pin.sym} 1460 4230 0 0 {name=l292 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1880 4200 0 0 {name=CP4_4 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 4170 0 0 {name=l293 lab=ttp}
C {lab_pin.sym} 1880 4230 0 0 {name=l294 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 2300 4200 0 0 {name=CP4_5 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 4170 0 0 {name=l295 lab=ttp}
C {lab_pin.sym} 2300 4230 0 0 {name=l296 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 200 4400 0 0 {name=CP4_6 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4370 0 0 {name=l297 lab=ttp}
C {lab_pin.sym} 200 4430 0 0 {name=l298 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 620 4400 0 0 {name=CP4_7 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 4370 0 0 {name=l299 lab=ttp}
C {lab_pin.sym} 620 4430 0 0 {name=l300 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1040 4400 0 0 {name=CP4_8 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4370 0 0 {name=l301 lab=ttp}
C {lab_pin.sym} 1040 4430 0 0 {name=l302 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1460 4400 0 0 {name=CP4_9 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4370 0 0 {name=l303 lab=ttp}
C {lab_pin.sym} 1460 4430 0 0 {name=l304 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1880 4400 0 0 {name=CP4_10 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 4370 0 0 {name=l305 lab=ttp}
C {lab_pin.sym} 1880 4430 0 0 {name=l306 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 2300 4400 0 0 {name=CP4_11 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 4370 0 0 {name=l307 lab=ttp}
C {lab_pin.sym} 2300 4430 0 0 {name=l308 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 200 4600 0 0 {name=CP4_12 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4570 0 0 {name=l309 lab=ttp}
C {lab_pin.sym} 200 4630 0 0 {name=l310 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 620 4600 0 0 {name=CP4_13 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 4570 0 0 {name=l311 lab=ttp}
C {lab_pin.sym} 620 4630 0 0 {name=l312 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1040 4600 0 0 {name=CP4_14 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4570 0 0 {name=l313 lab=ttp}
C {lab_pin.sym} 1040 4630 0 0 {name=l314 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1460 4600 0 0 {name=CP4_15 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4570 0 0 {name=l315 lab=ttp}
C {lab_pin.sym} 1460 4630 0 0 {name=l316 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 200 4800 0 0 {name=CN4_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4770 0 0 {name=l317 lab=ttn}
C {lab_pin.sym} 200 4830 0 0 {name=l318 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 620 4800 0 0 {name=CN4_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 4770 0 0 {name=l319 lab=ttn}
C {lab_pin.sym} 620 4830 0 0 {name=l320 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 1040 4800 0 0 {name=CN4_2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4770 0 0 {name=l321 lab=ttn}
C {lab_pin.sym} 1040 4830 0 0 {name=l322 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 1460 4800 0 0 {name=CN4_3 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4770 0 0 {name=l323 lab=ttn}
C {lab_pin.sym} 1460 4830 0 0 {name=l324 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 1880 4800 0 0 {name=CN4_4 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 4770 0 0 {name=l325 lab=ttn}
C {lab_pin.sym} 1880 4830 0 0 {name=l326 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 2300 4800 0 0 {name=CN4_5 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 4770 0 0 {name=l327 lab=ttn}
C {lab_pin.sym} 2300 4830 0 0 {name=l328 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 200 5000 0 0 {name=CN4_6 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4970 0 0 {name=l329 lab=ttn}
C {lab_pin.sym} 200 5030 0 0 {name=l330 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 620 5000 0 0 {name=CN4_7 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 4970 0 0 {name=l331 lab=ttn}
C {lab_pin.sym} 620 5030 0 0 {name=l332 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 1040 5000 0 0 {name=CN4_8 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4970 0 0 {name=l333 lab=ttn}
C {lab_pin.sym} 1040 5030 0 0 {name=l334 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 1460 5000 0 0 {name=CN4_9 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4970 0 0 {name=l335 lab=ttn}
C {lab_pin.sym} 1460 5030 0 0 {name=l336 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 1880 5000 0 0 {name=CN4_10 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 4970 0 0 {name=l337 lab=ttn}
C {lab_pin.sym} 1880 5030 0 0 {name=l338 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 2300 5000 0 0 {name=CN4_11 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 4970 0 0 {name=l339 lab=ttn}
C {lab_pin.sym} 2300 5030 0 0 {name=l340 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 200 5200 0 0 {name=CN4_12 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 5170 0 0 {name=l341 lab=ttn}
C {lab_pin.sym} 200 5230 0 0 {name=l342 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 620 5200 0 0 {name=CN4_13 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 5170 0 0 {name=l343 lab=ttn}
C {lab_pin.sym} 620 5230 0 0 {name=l344 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 1040 5200 0 0 {name=CN4_14 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 5170 0 0 {name=l345 lab=ttn}
C {lab_pin.sym} 1040 5230 0 0 {name=l346 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 1460 5200 0 0 {name=CN4_15 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 5170 0 0 {name=l347 lab=ttn}
C {lab_pin.sym} 1460 5230 0 0 {name=l348 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 200 5400 0 0 {name=CP5_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 5370 0 0 {name=l349 lab=ttp}
C {lab_pin.sym} 200 5430 0 0 {name=l350 lab=bp5}
T {bit 5, 32 units a side} 260 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 5400 0 0 {name=CP5_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 5370 0 0 {name=l351 lab=ttp}
C {lab_pin.sym} 620 5430 0 0 {name=l352 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1040 5400 0 0 {name=CP5_2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 5370 0 0 {name=l353 lab=ttp}
C {lab_pin.sym} 1040 5430 0 0 {name=l354 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1460 5400 0 0 {name=CP5_3 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 5370 0 0 {name=l355 lab=ttp}
C {lab_pin.sym} 1460 5430 0 0 {name=l356 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1880 5400 0 0 {name=CP5_4 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 5370 0 0 {name=l357 lab=ttp}
C {lab_pin.sym} 1880 5430 0 0 {name=l358 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2300 5400 0 0 {name=CP5_5 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 5370 0 0 {name=l359 lab=ttp}
C {lab_pin.sym} 2300 5430 0 0 {name=l360 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 200 5600 0 0 {name=CP5_6 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 5570 0 0 {name=l361 lab=ttp}
C {lab_pin.sym} 200 5630 0 0 {name=l362 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 620 5600 0 0 {name=CP5_7 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 5570 0 0 {name=l363 lab=ttp}
C {lab_pin.sym} 620 5630 0 0 {name=l364 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1040 5600 0 0 {name=CP5_8 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 5570 0 0 {name=l365 lab=ttp}
C {lab_pin.sym} 1040 5630 0 0 {name=l366 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1460 5600 0 0 {name=CP5_9 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 5570 0 0 {name=l367 lab=ttp}
C {lab_pin.sym} 1460 5630 0 0 {name=l368 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1880 5600 0 0 {name=CP5_10 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 5570 0 0 {name=l369 lab=ttp}
C {lab_pin.sym} 1880 5630 0 0 {name=l370 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2300 5600 0 0 {name=CP5_11 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 5570 0 0 {name=l371 lab=ttp}
C {lab_pin.sym} 2300 5630 0 0 {name=l372 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 200 5800 0 0 {name=CP5_12 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 5770 0 0 {name=l373 lab=ttp}
C {lab_pin.sym} 200 5830 0 0 {name=l374 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 620 5800 0 0 {name=CP5_13 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 5770 0 0 {name=l375 lab=ttp}
C {lab_pin.sym} 620 5830 0 0 {name=l376 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1040 5800 0 0 {name=CP5_14 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 5770 0 0 {name=l377 lab=ttp}
C {lab_pin.sym} 1040 5830 0 0 {name=l378 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1460 5800 0 0 {name=CP5_15 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 5770 0 0 {name=l379 lab=ttp}
C {lab_pin.sym} 1460 5830 0 0 {name=l380 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1880 5800 0 0 {name=CP5_16 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 5770 0 0 {name=l381 lab=ttp}
C {lab_pin.sym} 1880 5830 0 0 {name=l382 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2300 5800 0 0 {name=CP5_17 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 5770 0 0 {name=l383 lab=ttp}
C {lab_pin.sym} 2300 5830 0 0 {name=l384 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 200 6000 0 0 {name=CP5_18 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 5970 0 0 {name=l385 lab=ttp}
C {lab_pin.sym} 200 6030 0 0 {name=l386 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 620 6000 0 0 {name=CP5_19 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 5970 0 0 {name=l387 lab=ttp}
C {lab_pin.sym} 620 6030 0 0 {name=l388 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1040 6000 0 0 {name=CP5_20 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 5970 0 0 {name=l389 lab=ttp}
C {lab_pin.sym} 1040 6030 0 0 {name=l390 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1460 6000 0 0 {name=CP5_21 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 5970 0 0 {name=l391 lab=ttp}
C {lab_pin.sym} 1460 6030 0 0 {name=l392 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1880 6000 0 0 {name=CP5_22 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 5970 0 0 {name=l393 lab=ttp}
C {lab_pin.sym} 1880 6030 0 0 {name=l394 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2300 6000 0 0 {name=CP5_23 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 5970 0 0 {name=l395 lab=ttp}
C {lab_pin.sym} 2300 6030 0 0 {name=l396 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 200 6200 0 0 {name=CP5_24 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 6170 0 0 {name=l397 lab=ttp}
C {lab_pin.sym} 200 6230 0 0 {name=l398 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 620 6200 0 0 {name=CP5_25 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 6170 0 0 {name=l399 lab=ttp}
C {lab_pin.sym} 620 6230 0 0 {name=l400 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1040 6200 0 0 {name=CP5_26 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 6170 0 0 {name=l401 lab=ttp}
C {lab_pin.sym} 1040 6230 0 0 {name=l402 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1460 6200 0 0 {name=CP5_27 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 6170 0 0 {name=l403 lab=ttp}
C {lab_pin.sym} 1460 6230 0 0 {name=l404 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1880 6200 0 0 {name=CP5_28 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 6170 0 0 {name=l405 lab=ttp}
C {lab_pin.sym} 1880 6230 0 0 {name=l406 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 2300 6200 0 0 {name=CP5_29 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 6170 0 0 {name=l407 lab=ttp}
C {lab_pin.sym} 2300 6230 0 0 {name=l408 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 200 6400 0 0 {name=CP5_30 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 6370 0 0 {name=l409 lab=ttp}
C {lab_pin.sym} 200 6430 0 0 {name=l410 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 620 6400 0 0 {name=CP5_31 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 6370 0 0 {name=l411 lab=ttp}
C {lab_pin.sym} 620 6430 0 0 {name=l412 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 200 6600 0 0 {name=CN5_0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 6570 0 0 {name=l413 lab=ttn}
C {lab_pin.sym} 200 6630 0 0 {name=l414 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 620 6600 0 0 {name=CN5_1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 6570 0 0 {name=l415 lab=ttn}
C {lab_pin.sym} 620 6630 0 0 {name=l416 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1040 6600 0 0 {name=CN5_2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 6570 0 0 {name=l417 lab=ttn}
C {lab_pin.sym} 1040 6630 0 0 {name=l418 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1460 6600 0 0 {name=CN5_3 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 6570 0 0 {name=l419 lab=ttn}
C {lab_pin.sym} 1460 6630 0 0 {name=l420 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1880 6600 0 0 {name=CN5_4 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 6570 0 0 {name=l421 lab=ttn}
C {lab_pin.sym} 1880 6630 0 0 {name=l422 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 2300 6600 0 0 {name=CN5_5 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 6570 0 0 {name=l423 lab=ttn}
C {lab_pin.sym} 2300 6630 0 0 {name=l424 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 200 6800 0 0 {name=CN5_6 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 6770 0 0 {name=l425 lab=ttn}
C {lab_pin.sym} 200 6830 0 0 {name=l426 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 620 6800 0 0 {name=CN5_7 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 6770 0 0 {name=l427 lab=ttn}
C {lab_pin.sym} 620 6830 0 0 {name=l428 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1040 6800 0 0 {name=CN5_8 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 6770 0 0 {name=l429 lab=ttn}
C {lab_pin.sym} 1040 6830 0 0 {name=l430 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1460 6800 0 0 {name=CN5_9 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 6770 0 0 {name=l431 lab=ttn}
C {lab_pin.sym} 1460 6830 0 0 {name=l432 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1880 6800 0 0 {name=CN5_10 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 6770 0 0 {name=l433 lab=ttn}
C {lab_pin.sym} 1880 6830 0 0 {name=l434 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 2300 6800 0 0 {name=CN5_11 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 6770 0 0 {name=l435 lab=ttn}
C {lab_pin.sym} 2300 6830 0 0 {name=l436 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 200 7000 0 0 {name=CN5_12 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 6970 0 0 {name=l437 lab=ttn}
C {lab_pin.sym} 200 7030 0 0 {name=l438 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 620 7000 0 0 {name=CN5_13 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 6970 0 0 {name=l439 lab=ttn}
C {lab_pin.sym} 620 7030 0 0 {name=l440 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1040 7000 0 0 {name=CN5_14 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 6970 0 0 {name=l441 lab=ttn}
C {lab_pin.sym} 1040 7030 0 0 {name=l442 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1460 7000 0 0 {name=CN5_15 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 6970 0 0 {name=l443 lab=ttn}
C {lab_pin.sym} 1460 7030 0 0 {name=l444 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1880 7000 0 0 {name=CN5_16 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 6970 0 0 {name=l445 lab=ttn}
C {lab_pin.sym} 1880 7030 0 0 {name=l446 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 2300 7000 0 0 {name=CN5_17 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 6970 0 0 {name=l447 lab=ttn}
C {lab_pin.sym} 2300 7030 0 0 {name=l448 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 200 7200 0 0 {name=CN5_18 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 7170 0 0 {name=l449 lab=ttn}
C {lab_pin.sym} 200 7230 0 0 {name=l450 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 620 7200 0 0 {name=CN5_19 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 7170 0 0 {name=l451 lab=ttn}
C {lab_pin.sym} 620 7230 0 0 {name=l452 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1040 7200 0 0 {name=CN5_20 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 7170 0 0 {name=l453 lab=ttn}
C {lab_pin.sym} 1040 7230 0 0 {name=l454 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1460 7200 0 0 {name=CN5_21 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 7170 0 0 {name=l455 lab=ttn}
C {lab_pin.sym} 1460 7230 0 0 {name=l456 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1880 7200 0 0 {name=CN5_22 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 7170 0 0 {name=l457 lab=ttn}
C {lab_pin.sym} 1880 7230 0 0 {name=l458 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 2300 7200 0 0 {name=CN5_23 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 7170 0 0 {name=l459 lab=ttn}
C {lab_pin.sym} 2300 7230 0 0 {name=l460 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 200 7400 0 0 {name=CN5_24 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 7370 0 0 {name=l461 lab=ttn}
C {lab_pin.sym} 200 7430 0 0 {name=l462 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 620 7400 0 0 {name=CN5_25 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 7370 0 0 {name=l463 lab=ttn}
C {lab_pin.sym} 620 7430 0 0 {name=l464 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1040 7400 0 0 {name=CN5_26 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 7370 0 0 {name=l465 lab=ttn}
C {lab_pin.sym} 1040 7430 0 0 {name=l466 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1460 7400 0 0 {name=CN5_27 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 7370 0 0 {name=l467 lab=ttn}
C {lab_pin.sym} 1460 7430 0 0 {name=l468 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 1880 7400 0 0 {name=CN5_28 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 7370 0 0 {name=l469 lab=ttn}
C {lab_pin.sym} 1880 7430 0 0 {name=l470 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 2300 7400 0 0 {name=CN5_29 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 7370 0 0 {name=l471 lab=ttn}
C {lab_pin.sym} 2300 7430 0 0 {name=l472 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 200 7600 0 0 {name=CN5_30 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 7570 0 0 {name=l473 lab=ttn}
C {lab_pin.sym} 200 7630 0 0 {name=l474 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 620 7600 0 0 {name=CN5_31 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 620 7570 0 0 {name=l475 lab=ttn}
C {lab_pin.sym} 620 7630 0 0 {name=l476 lab=bn5}
C {sg13g2_pr/cap_cpara.sym} 200 7800 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 200 7770 0 0 {name=l477 lab=ttp}
C {lab_pin.sym} 200 7830 0 0 {name=l478 lab=vss}
T {array top plate wiring, twice as long for the 4.4 um unit} 260 7740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 7800 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 620 7770 0 0 {name=l479 lab=ttn}
C {lab_pin.sym} 620 7830 0 0 {name=l480 lab=vss}
T {estimated wire load} 680 7740 0 0 0.2 0.2 {}
