v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=clk}
C {opin.sym} 0 -340 0 0 {name=p4 lab=ph1}
C {opin.sym} 0 -320 0 0 {name=p5 lab=ph1b}
C {opin.sym} 0 -300 0 0 {name=p6 lab=ph1e}
C {opin.sym} 0 -280 0 0 {name=p7 lab=ph1eb}
C {opin.sym} 0 -260 0 0 {name=p8 lab=ph2}
C {opin.sym} 0 -240 0 0 {name=p9 lab=ph2b}
C {opin.sym} 0 -220 0 0 {name=p10 lab=ph2e}
C {opin.sym} 0 -200 0 0 {name=p11 lab=ph2eb}
C {opin.sym} 0 -180 0 0 {name=p12 lab=strobe}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l2 lab=ck1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {small load on the 1 kOhm source} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 740 -30 0 0 {name=l6 lab=ck1}
C {lab_pin.sym} 740 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vss}
T {small load on the 1 kOhm source} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 0 {name=l9 lab=ck1}
C {lab_pin.sym} 1160 30 0 0 {name=l10 lab=ck2}
C {lab_pin.sym} 1160 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1160 0 0 0 {name=l12 lab=vdd}
T {drives two NOR inputs} 1180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l13 lab=ck1}
C {lab_pin.sym} 1580 -30 0 0 {name=l14 lab=ck2}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {drives two NOR inputs} 1600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=ck1}
C {lab_pin.sym} 320 230 0 0 {name=l18 lab=nm1}
C {lab_pin.sym} 320 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=vdd}
T {series pair, 4x the NMOS} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l21 lab=ph2}
C {lab_pin.sym} 740 230 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 740 170 0 0 {name=l23 lab=nm1}
C {lab_pin.sym} 740 200 0 0 {name=l24 lab=vdd}
T {series pair, 4x the NMOS} 760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 200 0 0 {name=l25 lab=ck1}
C {lab_pin.sym} 1160 170 0 0 {name=l26 lab=a1}
C {lab_pin.sym} 1160 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1160 200 0 0 {name=l28 lab=vss}
T {weak, drives one delay stage} 1180 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l29 lab=ph2}
C {lab_pin.sym} 1580 170 0 0 {name=l30 lab=a1}
C {lab_pin.sym} 1580 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l32 lab=vss}
T {weak, drives one delay stage} 1600 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M9 l=2.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 320 430 0 0 {name=l34 lab=d1_0}
C {lab_pin.sym} 320 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=vdd}
T {long L sets the non-overlap} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M10 l=2.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 400 0 0 {name=l37 lab=a1}
C {lab_pin.sym} 740 370 0 0 {name=l38 lab=d1_0}
C {lab_pin.sym} 740 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l40 lab=vss}
T {long L sets the non-overlap} 760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 400 0 0 {name=M11 l=2.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 400 0 0 {name=l41 lab=d1_0}
C {lab_pin.sym} 1160 430 0 0 {name=l42 lab=e1}
C {lab_pin.sym} 1160 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1160 400 0 0 {name=l44 lab=vdd}
T {long L sets the non-overlap} 1180 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=M12 l=2.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 400 0 0 {name=l45 lab=d1_0}
C {lab_pin.sym} 1580 370 0 0 {name=l46 lab=e1}
C {lab_pin.sym} 1580 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l48 lab=vss}
T {long L sets the non-overlap} 1600 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M13 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l49 lab=e1}
C {lab_pin.sym} 320 630 0 0 {name=l50 lab=g1_0}
C {lab_pin.sym} 320 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l52 lab=vdd}
T {long L sets the early lead} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M14 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 600 0 0 {name=l53 lab=e1}
C {lab_pin.sym} 740 570 0 0 {name=l54 lab=g1_0}
C {lab_pin.sym} 740 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l56 lab=vss}
T {long L sets the early lead} 760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 600 0 0 {name=M15 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 600 0 0 {name=l57 lab=g1_0}
C {lab_pin.sym} 1160 630 0 0 {name=l58 lab=l1}
C {lab_pin.sym} 1160 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1160 600 0 0 {name=l60 lab=vdd}
T {long L sets the early lead} 1180 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=M16 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 600 0 0 {name=l61 lab=g1_0}
C {lab_pin.sym} 1580 570 0 0 {name=l62 lab=l1}
C {lab_pin.sym} 1580 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=vss}
T {long L sets the early lead} 1600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l65 lab=l1}
C {lab_pin.sym} 320 830 0 0 {name=l66 lab=x1_n}
C {lab_pin.sym} 320 770 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l68 lab=vdd}
T {sharpens the slow tap edge} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 800 0 0 {name=l69 lab=l1}
C {lab_pin.sym} 740 770 0 0 {name=l70 lab=x1_n}
C {lab_pin.sym} 740 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 740 800 0 0 {name=l72 lab=vss}
T {sharpens the slow tap edge} 760 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 800 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 800 0 0 {name=l73 lab=x1_n}
C {lab_pin.sym} 1160 830 0 0 {name=l74 lab=x1}
C {lab_pin.sym} 1160 770 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1160 800 0 0 {name=l76 lab=vdd}
T {drives the split pair} 1180 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 800 0 0 {name=l77 lab=x1_n}
C {lab_pin.sym} 1580 770 0 0 {name=l78 lab=x1}
C {lab_pin.sym} 1580 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l80 lab=vss}
T {drives the split pair} 1600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l81 lab=x1}
C {lab_pin.sym} 320 1030 0 0 {name=l82 lab=ph1_s}
C {lab_pin.sym} 320 970 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l84 lab=vdd}
T {predriver, fanout 5} 340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1000 0 0 {name=l85 lab=x1}
C {lab_pin.sym} 740 970 0 0 {name=l86 lab=ph1_s}
C {lab_pin.sym} 740 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 740 1000 0 0 {name=l88 lab=vss}
T {predriver, fanout 5} 760 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1000 0 0 {name=M23 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1000 0 0 {name=l89 lab=ph1_s}
C {lab_pin.sym} 1160 1030 0 0 {name=l90 lab=ph1}
C {lab_pin.sym} 1160 970 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1160 1000 0 0 {name=l92 lab=vdd}
T {300 fF edge 1.1 ns at slow} 1180 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=M24 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1000 0 0 {name=l93 lab=ph1_s}
C {lab_pin.sym} 1580 970 0 0 {name=l94 lab=ph1}
C {lab_pin.sym} 1580 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l96 lab=vss}
T {300 fF edge 1.1 ns at slow} 1600 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 320 1170 0 0 {name=l98 lab=ph1b_s}
C {lab_pin.sym} 320 1230 0 0 {name=l99 lab=x1}
C {lab_pin.sym} 320 1200 0 0 {name=l100 lab=vss}
T {always on, matches the split inverter delay} 340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1200 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 740 1230 0 0 {name=l102 lab=ph1b_s}
C {lab_pin.sym} 740 1170 0 0 {name=l103 lab=x1}
C {lab_pin.sym} 740 1200 0 0 {name=l104 lab=vdd}
T {always on, matches the split inverter delay} 760 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1200 0 0 {name=M27 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1200 0 0 {name=l105 lab=ph1b_s}
C {lab_pin.sym} 1160 1230 0 0 {name=l106 lab=ph1b}
C {lab_pin.sym} 1160 1170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1160 1200 0 0 {name=l108 lab=vdd}
T {300 fF edge 1.1 ns at slow} 1180 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=M28 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1200 0 0 {name=l109 lab=ph1b_s}
C {lab_pin.sym} 1580 1170 0 0 {name=l110 lab=ph1b}
C {lab_pin.sym} 1580 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l112 lab=vss}
T {300 fF edge 1.1 ns at slow} 1600 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1400 0 0 {name=l113 lab=e1}
C {lab_pin.sym} 320 1430 0 0 {name=l114 lab=y1_n}
C {lab_pin.sym} 320 1370 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 320 1400 0 0 {name=l116 lab=vdd}
T {rises with the late tap, falls with the early one} 340 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1400 0 0 {name=l117 lab=l1}
C {lab_pin.sym} 740 1430 0 0 {name=l118 lab=y1_n}
C {lab_pin.sym} 740 1370 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 740 1400 0 0 {name=l120 lab=vdd}
T {rises with the late tap, falls with the early one} 760 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1400 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1400 0 0 {name=l121 lab=e1}
C {lab_pin.sym} 1160 1370 0 0 {name=l122 lab=y1_n}
C {lab_pin.sym} 1160 1430 0 0 {name=l123 lab=ym1}
C {lab_pin.sym} 1160 1400 0 0 {name=l124 lab=vss}
T {weak pair holds the early rise behind the late one} 1180 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1400 0 0 {name=l125 lab=l1}
C {lab_pin.sym} 1580 1370 0 0 {name=l126 lab=ym1}
C {lab_pin.sym} 1580 1430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l128 lab=vss}
T {weak pair holds the early rise behind the late one} 1600 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1400 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 1400 0 0 {name=l129 lab=y1_n}
C {lab_pin.sym} 2000 1430 0 0 {name=l130 lab=y1}
C {lab_pin.sym} 2000 1370 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2000 1400 0 0 {name=l132 lab=vdd}
T {drives the split pair} 2020 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1400 0 0 {name=l133 lab=y1_n}
C {lab_pin.sym} 2420 1370 0 0 {name=l134 lab=y1}
C {lab_pin.sym} 2420 1430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2420 1400 0 0 {name=l136 lab=vss}
T {drives the split pair} 2440 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 0 {name=l137 lab=y1}
C {lab_pin.sym} 320 1630 0 0 {name=l138 lab=ph1e_s}
C {lab_pin.sym} 320 1570 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 320 1600 0 0 {name=l140 lab=vdd}
T {predriver, fanout 3} 340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1600 0 0 {name=l141 lab=y1}
C {lab_pin.sym} 740 1570 0 0 {name=l142 lab=ph1e_s}
C {lab_pin.sym} 740 1630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 740 1600 0 0 {name=l144 lab=vss}
T {predriver, fanout 3} 760 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1600 0 0 {name=M37 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1600 0 0 {name=l145 lab=ph1e_s}
C {lab_pin.sym} 1160 1630 0 0 {name=l146 lab=ph1e}
C {lab_pin.sym} 1160 1570 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1160 1600 0 0 {name=l148 lab=vdd}
T {200 fF edge 1.1 ns at slow} 1180 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=M38 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1600 0 0 {name=l149 lab=ph1e_s}
C {lab_pin.sym} 1580 1570 0 0 {name=l150 lab=ph1e}
C {lab_pin.sym} 1580 1630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=l152 lab=vss}
T {200 fF edge 1.1 ns at slow} 1600 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1800 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 320 1770 0 0 {name=l154 lab=ph1eb_s}
C {lab_pin.sym} 320 1830 0 0 {name=l155 lab=y1}
C {lab_pin.sym} 320 1800 0 0 {name=l156 lab=vss}
T {always on, matches the split inverter delay} 340 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1800 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 740 1830 0 0 {name=l158 lab=ph1eb_s}
C {lab_pin.sym} 740 1770 0 0 {name=l159 lab=y1}
C {lab_pin.sym} 740 1800 0 0 {name=l160 lab=vdd}
T {always on, matches the split inverter delay} 760 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1800 0 0 {name=M41 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1800 0 0 {name=l161 lab=ph1eb_s}
C {lab_pin.sym} 1160 1830 0 0 {name=l162 lab=ph1eb}
C {lab_pin.sym} 1160 1770 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1160 1800 0 0 {name=l164 lab=vdd}
T {200 fF edge 1.1 ns at slow} 1180 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=M42 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1800 0 0 {name=l165 lab=ph1eb_s}
C {lab_pin.sym} 1580 1770 0 0 {name=l166 lab=ph1eb}
C {lab_pin.sym} 1580 1830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l168 lab=vss}
T {200 fF edge 1.1 ns at slow} 1600 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2000 0 0 {name=l169 lab=y1}
C {lab_pin.sym} 320 2030 0 0 {name=l170 lab=st_n}
C {lab_pin.sym} 320 1970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 320 2000 0 0 {name=l172 lab=vdd}
T {own chain keeps the strobe off the ph1e load} 340 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=M44 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2000 0 0 {name=l173 lab=y1}
C {lab_pin.sym} 740 1970 0 0 {name=l174 lab=st_n}
C {lab_pin.sym} 740 2030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 740 2000 0 0 {name=l176 lab=vss}
T {slow pull-down holds the strobe rise behind ph1} 760 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2000 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2000 0 0 {name=l177 lab=st_n}
C {lab_pin.sym} 1160 2030 0 0 {name=l178 lab=strobe}
C {lab_pin.sym} 1160 1970 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1160 2000 0 0 {name=l180 lab=vdd}
T {40 fF comparator clock, 0.5 ns edge} 1180 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2000 0 0 {name=l181 lab=st_n}
C {lab_pin.sym} 1580 1970 0 0 {name=l182 lab=strobe}
C {lab_pin.sym} 1580 2030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l184 lab=vss}
T {40 fF comparator clock, 0.5 ns edge} 1600 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=M47 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2200 0 0 {name=l185 lab=ck2}
C {lab_pin.sym} 320 2230 0 0 {name=l186 lab=nm2}
C {lab_pin.sym} 320 2170 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 320 2200 0 0 {name=l188 lab=vdd}
T {series pair, 4x the NMOS} 340 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2200 0 0 {name=M48 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2200 0 0 {name=l189 lab=ph1}
C {lab_pin.sym} 740 2230 0 0 {name=l190 lab=a2}
C {lab_pin.sym} 740 2170 0 0 {name=l191 lab=nm2}
C {lab_pin.sym} 740 2200 0 0 {name=l192 lab=vdd}
T {series pair, 4x the NMOS} 760 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2200 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2200 0 0 {name=l193 lab=ck2}
C {lab_pin.sym} 1160 2170 0 0 {name=l194 lab=a2}
C {lab_pin.sym} 1160 2230 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1160 2200 0 0 {name=l196 lab=vss}
T {weak, drives one delay stage} 1180 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2200 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2200 0 0 {name=l197 lab=ph1}
C {lab_pin.sym} 1580 2170 0 0 {name=l198 lab=a2}
C {lab_pin.sym} 1580 2230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1580 2200 0 0 {name=l200 lab=vss}
T {weak, drives one delay stage} 1600 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=M51 l=2.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2400 0 0 {name=l201 lab=a2}
C {lab_pin.sym} 320 2430 0 0 {name=l202 lab=d2_0}
C {lab_pin.sym} 320 2370 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 320 2400 0 0 {name=l204 lab=vdd}
T {long L sets the non-overlap} 340 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=M52 l=2.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2400 0 0 {name=l205 lab=a2}
C {lab_pin.sym} 740 2370 0 0 {name=l206 lab=d2_0}
C {lab_pin.sym} 740 2430 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 740 2400 0 0 {name=l208 lab=vss}
T {long L sets the non-overlap} 760 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2400 0 0 {name=M53 l=2.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2400 0 0 {name=l209 lab=d2_0}
C {lab_pin.sym} 1160 2430 0 0 {name=l210 lab=e2}
C {lab_pin.sym} 1160 2370 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1160 2400 0 0 {name=l212 lab=vdd}
T {long L sets the non-overlap} 1180 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2400 0 0 {name=M54 l=2.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2400 0 0 {name=l213 lab=d2_0}
C {lab_pin.sym} 1580 2370 0 0 {name=l214 lab=e2}
C {lab_pin.sym} 1580 2430 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1580 2400 0 0 {name=l216 lab=vss}
T {long L sets the non-overlap} 1600 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=M55 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2600 0 0 {name=l217 lab=e2}
C {lab_pin.sym} 320 2630 0 0 {name=l218 lab=g2_0}
C {lab_pin.sym} 320 2570 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 320 2600 0 0 {name=l220 lab=vdd}
T {long L sets the early lead} 340 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=M56 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2600 0 0 {name=l221 lab=e2}
C {lab_pin.sym} 740 2570 0 0 {name=l222 lab=g2_0}
C {lab_pin.sym} 740 2630 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 740 2600 0 0 {name=l224 lab=vss}
T {long L sets the early lead} 760 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2600 0 0 {name=M57 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2600 0 0 {name=l225 lab=g2_0}
C {lab_pin.sym} 1160 2630 0 0 {name=l226 lab=l2}
C {lab_pin.sym} 1160 2570 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1160 2600 0 0 {name=l228 lab=vdd}
T {long L sets the early lead} 1180 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=M58 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2600 0 0 {name=l229 lab=g2_0}
C {lab_pin.sym} 1580 2570 0 0 {name=l230 lab=l2}
C {lab_pin.sym} 1580 2630 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1580 2600 0 0 {name=l232 lab=vss}
T {long L sets the early lead} 1600 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2800 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2800 0 0 {name=l233 lab=l2}
C {lab_pin.sym} 320 2830 0 0 {name=l234 lab=x2_n}
C {lab_pin.sym} 320 2770 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 320 2800 0 0 {name=l236 lab=vdd}
T {sharpens the slow tap edge} 340 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2800 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2800 0 0 {name=l237 lab=l2}
C {lab_pin.sym} 740 2770 0 0 {name=l238 lab=x2_n}
C {lab_pin.sym} 740 2830 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 740 2800 0 0 {name=l240 lab=vss}
T {sharpens the slow tap edge} 760 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2800 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2800 0 0 {name=l241 lab=x2_n}
C {lab_pin.sym} 1160 2830 0 0 {name=l242 lab=x2}
C {lab_pin.sym} 1160 2770 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1160 2800 0 0 {name=l244 lab=vdd}
T {drives the split pair} 1180 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2800 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2800 0 0 {name=l245 lab=x2_n}
C {lab_pin.sym} 1580 2770 0 0 {name=l246 lab=x2}
C {lab_pin.sym} 1580 2830 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1580 2800 0 0 {name=l248 lab=vss}
T {drives the split pair} 1600 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3000 0 0 {name=l249 lab=x2}
C {lab_pin.sym} 320 3030 0 0 {name=l250 lab=ph2_s}
C {lab_pin.sym} 320 2970 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 320 3000 0 0 {name=l252 lab=vdd}
T {predriver, fanout 5} 340 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3000 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3000 0 0 {name=l253 lab=x2}
C {lab_pin.sym} 740 2970 0 0 {name=l254 lab=ph2_s}
C {lab_pin.sym} 740 3030 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 740 3000 0 0 {name=l256 lab=vss}
T {predriver, fanout 5} 760 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3000 0 0 {name=M65 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3000 0 0 {name=l257 lab=ph2_s}
C {lab_pin.sym} 1160 3030 0 0 {name=l258 lab=ph2}
C {lab_pin.sym} 1160 2970 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1160 3000 0 0 {name=l260 lab=vdd}
T {300 fF edge 1.1 ns at slow} 1180 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3000 0 0 {name=M66 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3000 0 0 {name=l261 lab=ph2_s}
C {lab_pin.sym} 1580 2970 0 0 {name=l262 lab=ph2}
C {lab_pin.sym} 1580 3030 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1580 3000 0 0 {name=l264 lab=vss}
T {300 fF edge 1.1 ns at slow} 1600 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3200 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3200 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 320 3170 0 0 {name=l266 lab=ph2b_s}
C {lab_pin.sym} 320 3230 0 0 {name=l267 lab=x2}
C {lab_pin.sym} 320 3200 0 0 {name=l268 lab=vss}
T {always on, matches the split inverter delay} 340 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3200 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3200 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 740 3230 0 0 {name=l270 lab=ph2b_s}
C {lab_pin.sym} 740 3170 0 0 {name=l271 lab=x2}
C {lab_pin.sym} 740 3200 0 0 {name=l272 lab=vdd}
T {always on, matches the split inverter delay} 760 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3200 0 0 {name=M69 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3200 0 0 {name=l273 lab=ph2b_s}
C {lab_pin.sym} 1160 3230 0 0 {name=l274 lab=ph2b}
C {lab_pin.sym} 1160 3170 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1160 3200 0 0 {name=l276 lab=vdd}
T {300 fF edge 1.1 ns at slow} 1180 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3200 0 0 {name=M70 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3200 0 0 {name=l277 lab=ph2b_s}
C {lab_pin.sym} 1580 3170 0 0 {name=l278 lab=ph2b}
C {lab_pin.sym} 1580 3230 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1580 3200 0 0 {name=l280 lab=vss}
T {300 fF edge 1.1 ns at slow} 1600 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3400 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3400 0 0 {name=l281 lab=e2}
C {lab_pin.sym} 320 3430 0 0 {name=l282 lab=y2_n}
C {lab_pin.sym} 320 3370 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 320 3400 0 0 {name=l284 lab=vdd}
T {rises with the late tap, falls with the early one} 340 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3400 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3400 0 0 {name=l285 lab=l2}
C {lab_pin.sym} 740 3430 0 0 {name=l286 lab=y2_n}
C {lab_pin.sym} 740 3370 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 740 3400 0 0 {name=l288 lab=vdd}
T {rises with the late tap, falls with the early one} 760 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 3400 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3400 0 0 {name=l289 lab=e2}
C {lab_pin.sym} 1160 3370 0 0 {name=l290 lab=y2_n}
C {lab_pin.sym} 1160 3430 0 0 {name=l291 lab=ym2}
C {lab_pin.sym} 1160 3400 0 0 {name=l292 lab=vss}
T {weak pair holds the early rise behind the late one} 1180 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3400 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3400 0 0 {name=l293 lab=l2}
C {lab_pin.sym} 1580 3370 0 0 {name=l294 lab=ym2}
C {lab_pin.sym} 1580 3430 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1580 3400 0 0 {name=l296 lab=vss}
T {weak pair holds the early rise behind the late one} 1600 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 3400 0 0 {name=M75 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 3400 0 0 {name=l297 lab=y2_n}
C {lab_pin.sym} 2000 3430 0 0 {name=l298 lab=y2}
C {lab_pin.sym} 2000 3370 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 2000 3400 0 0 {name=l300 lab=vdd}
T {drives the split pair} 2020 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3400 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 3400 0 0 {name=l301 lab=y2_n}
C {lab_pin.sym} 2420 3370 0 0 {name=l302 lab=y2}
C {lab_pin.sym} 2420 3430 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 2420 3400 0 0 {name=l304 lab=vss}
T {drives the split pair} 2440 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3600 0 0 {name=M77 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3600 0 0 {name=l305 lab=y2}
C {lab_pin.sym} 320 3630 0 0 {name=l306 lab=ph2e_s}
C {lab_pin.sym} 320 3570 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 320 3600 0 0 {name=l308 lab=vdd}
T {predriver, fanout 3} 340 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3600 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3600 0 0 {name=l309 lab=y2}
C {lab_pin.sym} 740 3570 0 0 {name=l310 lab=ph2e_s}
C {lab_pin.sym} 740 3630 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 740 3600 0 0 {name=l312 lab=vss}
T {predriver, fanout 3} 760 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3600 0 0 {name=M79 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3600 0 0 {name=l313 lab=ph2e_s}
C {lab_pin.sym} 1160 3630 0 0 {name=l314 lab=ph2e}
C {lab_pin.sym} 1160 3570 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1160 3600 0 0 {name=l316 lab=vdd}
T {200 fF edge 1.1 ns at slow} 1180 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3600 0 0 {name=M80 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3600 0 0 {name=l317 lab=ph2e_s}
C {lab_pin.sym} 1580 3570 0 0 {name=l318 lab=ph2e}
C {lab_pin.sym} 1580 3630 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1580 3600 0 0 {name=l320 lab=vss}
T {200 fF edge 1.1 ns at slow} 1600 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3800 0 0 {name=M81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3800 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 320 3770 0 0 {name=l322 lab=ph2eb_s}
C {lab_pin.sym} 320 3830 0 0 {name=l323 lab=y2}
C {lab_pin.sym} 320 3800 0 0 {name=l324 lab=vss}
T {always on, matches the split inverter delay} 340 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3800 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3800 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 740 3830 0 0 {name=l326 lab=ph2eb_s}
C {lab_pin.sym} 740 3770 0 0 {name=l327 lab=y2}
C {lab_pin.sym} 740 3800 0 0 {name=l328 lab=vdd}
T {always on, matches the split inverter delay} 760 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3800 0 0 {name=M83 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3800 0 0 {name=l329 lab=ph2eb_s}
C {lab_pin.sym} 1160 3830 0 0 {name=l330 lab=ph2eb}
C {lab_pin.sym} 1160 3770 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 1160 3800 0 0 {name=l332 lab=vdd}
T {200 fF edge 1.1 ns at slow} 1180 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3800 0 0 {name=M84 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3800 0 0 {name=l333 lab=ph2eb_s}
C {lab_pin.sym} 1580 3770 0 0 {name=l334 lab=ph2eb}
C {lab_pin.sym} 1580 3830 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1580 3800 0 0 {name=l336 lab=vss}
T {200 fF edge 1.1 ns at slow} 1600 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 4000 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 3970 0 0 {name=l337 lab=ph1}
C {lab_pin.sym} 300 4030 0 0 {name=l338 lab=vss}
T {50 um of wire to the other family's gate, estimated} 320 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 4000 0 0 {name=Cx1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 3970 0 0 {name=l339 lab=x1}
C {lab_pin.sym} 720 4030 0 0 {name=l340 lab=vss}
T {20 um of wire, estimated} 740 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 4000 0 0 {name=Cy1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 3970 0 0 {name=l341 lab=y1}
C {lab_pin.sym} 1140 4030 0 0 {name=l342 lab=vss}
T {20 um of wire, estimated} 1160 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 4000 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 3970 0 0 {name=l343 lab=ph2}
C {lab_pin.sym} 1560 4030 0 0 {name=l344 lab=vss}
T {50 um of wire to the other family's gate, estimated} 1580 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 4000 0 0 {name=Cx2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1980 3970 0 0 {name=l345 lab=x2}
C {lab_pin.sym} 1980 4030 0 0 {name=l346 lab=vss}
T {20 um of wire, estimated} 2000 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 4000 0 0 {name=Cy2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 3970 0 0 {name=l347 lab=y2}
C {lab_pin.sym} 2400 4030 0 0 {name=l348 lab=vss}
T {20 um of wire, estimated} 2420 3980 0 0 0.2 0.2 {}
