v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=strobe}
C {opin.sym} 0 -300 0 0 {name=p6 lab=q}
C {opin.sym} 0 -280 0 0 {name=p7 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} 320 -30 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {weak tail lowers the latch share of offset} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 740 -30 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 740 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vss}
T {48 um2 for 0.8 mV pair offset} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=M3 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 1160 -30 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 1160 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1160 0 0 0 {name=l12 lab=vss}
T {48 um2 for 0.8 mV pair offset} 1180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l13 lab=ln}
C {lab_pin.sym} 320 170 0 0 {name=l14 lab=lp}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {16 um2, offset enters at 0.22x} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M5 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l17 lab=lp}
C {lab_pin.sym} 740 170 0 0 {name=l18 lab=ln}
C {lab_pin.sym} 740 230 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 740 200 0 0 {name=l20 lab=vss}
T {16 um2, offset enters at 0.22x} 760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 200 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 200 0 0 {name=l21 lab=ln}
C {lab_pin.sym} 1160 230 0 0 {name=l22 lab=lp}
C {lab_pin.sym} 1160 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1160 200 0 0 {name=l24 lab=vdd}
T {8 um2 for latch offset} 1180 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l25 lab=lp}
C {lab_pin.sym} 1580 230 0 0 {name=l26 lab=ln}
C {lab_pin.sym} 1580 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vdd}
T {8 um2 for latch offset} 1600 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l29 lab=strobe}
C {lab_pin.sym} 320 430 0 0 {name=l30 lab=lp}
C {lab_pin.sym} 320 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=vdd}
T {weak, precharge over about 70 ns} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=M9 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 400 0 0 {name=l33 lab=strobe}
C {lab_pin.sym} 740 430 0 0 {name=l34 lab=ln}
C {lab_pin.sym} 740 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l36 lab=vdd}
T {weak, precharge over about 70 ns} 760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 400 0 0 {name=M10 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 400 0 0 {name=l37 lab=strobe}
C {lab_pin.sym} 1160 430 0 0 {name=l38 lab=dp}
C {lab_pin.sym} 1160 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1160 400 0 0 {name=l40 lab=vdd}
T {weak, precharge over about 70 ns} 1180 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 400 0 0 {name=l41 lab=strobe}
C {lab_pin.sym} 1580 430 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 1580 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l44 lab=vdd}
T {weak, precharge over about 70 ns} 1600 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M12 l=1u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l45 lab=lp}
C {lab_pin.sym} 320 630 0 0 {name=l46 lab=sp}
C {lab_pin.sym} 320 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=vdd}
T {weak pull-up, trip near 0.3 V} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 600 0 0 {name=l49 lab=lp}
C {lab_pin.sym} 740 570 0 0 {name=l50 lab=sp}
C {lab_pin.sym} 740 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l52 lab=vss}
T {long L lowers Vt, trip below the metastable level} 760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 600 0 0 {name=M14 l=1u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 600 0 0 {name=l53 lab=ln}
C {lab_pin.sym} 1160 630 0 0 {name=l54 lab=sn}
C {lab_pin.sym} 1160 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1160 600 0 0 {name=l56 lab=vdd}
T {weak pull-up, trip near 0.3 V} 1180 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 600 0 0 {name=l57 lab=ln}
C {lab_pin.sym} 1580 570 0 0 {name=l58 lab=sn}
C {lab_pin.sym} 1580 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l60 lab=vss}
T {long L lowers Vt, trip below the metastable level} 1600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l61 lab=sn}
C {lab_pin.sym} 320 830 0 0 {name=l62 lab=xq}
C {lab_pin.sym} 320 770 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l64 lab=vdd}
T {series pair drives 40 fF in 1 ns} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 800 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 740 830 0 0 {name=l66 lab=q}
C {lab_pin.sym} 740 770 0 0 {name=l67 lab=xq}
C {lab_pin.sym} 740 800 0 0 {name=l68 lab=vdd}
T {series pair drives 40 fF in 1 ns} 760 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 800 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 800 0 0 {name=l69 lab=sn}
C {lab_pin.sym} 1160 770 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1160 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1160 800 0 0 {name=l72 lab=vss}
T {drives 40 fF in 1 ns} 1180 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 800 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 1580 770 0 0 {name=l74 lab=q}
C {lab_pin.sym} 1580 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l76 lab=vss}
T {drives 40 fF in 1 ns} 1600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l77 lab=sp}
C {lab_pin.sym} 320 1030 0 0 {name=l78 lab=xqb}
C {lab_pin.sym} 320 970 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l80 lab=vdd}
T {series pair drives 40 fF in 1 ns} 340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1000 0 0 {name=l81 lab=q}
C {lab_pin.sym} 740 1030 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 740 970 0 0 {name=l83 lab=xqb}
C {lab_pin.sym} 740 1000 0 0 {name=l84 lab=vdd}
T {series pair drives 40 fF in 1 ns} 760 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1000 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1000 0 0 {name=l85 lab=sp}
C {lab_pin.sym} 1160 970 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1160 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1160 1000 0 0 {name=l88 lab=vss}
T {drives 40 fF in 1 ns} 1180 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1000 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1580 970 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1580 1030 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l92 lab=vss}
T {drives 40 fF in 1 ns} 1600 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l93 lab=lp}
C {lab_pin.sym} 300 1230 0 0 {name=l94 lab=vss}
T {20 um of wire, estimated} 320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l95 lab=ln}
C {lab_pin.sym} 720 1230 0 0 {name=l96 lab=vss}
T {20 um of wire, estimated} 740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1200 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l97 lab=dp}
C {lab_pin.sym} 1140 1230 0 0 {name=l98 lab=vss}
T {10 um of wire, estimated} 1160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1200 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 1560 1230 0 0 {name=l100 lab=vss}
T {10 um of wire, estimated} 1580 1180 0 0 0.2 0.2 {}
