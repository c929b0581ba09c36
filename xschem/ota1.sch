v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -540 0 0 {name=p4 lab=ibout}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=inn}
C {opin.sym} -400 -480 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -460 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=vocm}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=ph1}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=ph1b}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=ph2}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=ph2b}
T {Bias} 0 -680 0 0 0.2 0.2 {}
T {The ibias current ends in the diode stack Mcb over Mnb, which also biases the cascodes.} 0 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mcb l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {cascode bias diode at 10 uA, density of M6 and Mcm} 70 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mnb l=7.5u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {bias diode, 10 uA at the density of the loads} 70 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=Mnm l=7.5u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 420 -230 0 1 {name=l10 lab=bc}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vss}
T {copy of Mnb, 10 uA into the PMOS diode} 470 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=Mcm l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 420 -430 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 420 -370 0 1 {name=l15 lab=bc}
C {lab_pin.sym} 420 -400 0 1 {name=l16 lab=vss}
T {copy of Mcb so Mnm sees the drain voltage of Mnb} 470 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Mpb l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 820 -370 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 820 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=vdd}
T {PMOS diode at 10 uA, low Vdsat for the tail} 870 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Mpo l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1220 -370 0 1 {name=l22 lab=ibout}
C {lab_pin.sym} 1220 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l24 lab=vdd}
T {10 uA out to the ota2 bias} 1270 -450 0 0 0.2 0.2 {}
T {First stage} 1700 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Mt l=2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 1620 -370 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 1620 -430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l28 lab=vdd}
T {tail 80 uA, Vdsat 0.13 V for input CM 0.42 V at slow} 1670 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M1A l=1u w=700u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 2020 -370 0 1 {name=l30 lab=o1n}
C {lab_pin.sym} 2020 -430 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 2020 -400 0 1 {name=l32 lab=tail}
T {700 um2 for flicker, gm/Id 25 at 40 uA} 2070 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M1B l=1u w=700u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 2420 -370 0 1 {name=l34 lab=o1p}
C {lab_pin.sym} 2420 -430 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 2420 -400 0 1 {name=l36 lab=tail}
T {700 um2 for flicker, gm/Id 25 at 40 uA} 2470 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M3A l=7.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 2020 -130 0 1 {name=l38 lab=o1n}
C {lab_pin.sym} 2020 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l40 lab=vss}
T {fixed half of the load, 20 uA, 450 um2 for offset} 2070 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=M3B l=7.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 2420 -130 0 1 {name=l42 lab=o1p}
C {lab_pin.sym} 2420 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2420 -100 0 1 {name=l44 lab=vss}
T {fixed half of the load, 20 uA, 450 um2 for offset} 2470 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=M4A l=7.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 150 0 0 {name=l45 lab=vc}
C {lab_pin.sym} 2020 120 0 1 {name=l46 lab=o1n}
C {lab_pin.sym} 2020 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 150 0 1 {name=l48 lab=vss}
T {CMFB half of the load, 20 uA, same density} 2070 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=M4B l=7.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=l49 lab=vc}
C {lab_pin.sym} 2420 120 0 1 {name=l50 lab=o1p}
C {lab_pin.sym} 2420 180 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2420 150 0 1 {name=l52 lab=vss}
T {CMFB half of the load, 20 uA, same density} 2470 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=Md l=7.5u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l53 lab=vc}
C {lab_pin.sym} 1620 120 0 1 {name=l54 lab=vc}
C {lab_pin.sym} 1620 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 150 0 1 {name=l56 lab=vss}
T {diode for the M4 gates, 10 uA, pole near 3 MHz} 1670 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M11 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l57 lab=cm}
C {lab_pin.sym} 1620 -70 0 1 {name=l58 lab=vc}
C {lab_pin.sym} 1620 -130 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 -100 0 1 {name=l60 lab=vdd}
T {copy of Mpb on the CMFB node, 10 uA at balance} 1670 -150 0 0 0.2 0.2 {}
T {Second stage} 2800 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 150 0 0 {name=M5A l=1u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 150 0 0 {name=l61 lab=o1n}
C {lab_pin.sym} 2820 120 0 1 {name=l62 lab=c2p}
C {lab_pin.sym} 2820 180 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2820 150 0 1 {name=l64 lab=vss}
T {gm/Id 14 at 60 uA, sets o1 near 0.3 V} 2870 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 150 0 0 {name=M5B l=1u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 150 0 0 {name=l65 lab=o1p}
C {lab_pin.sym} 3220 120 0 1 {name=l66 lab=c2n}
C {lab_pin.sym} 3220 180 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3220 150 0 1 {name=l68 lab=vss}
T {gm/Id 14 at 60 uA, sets o1 near 0.3 V} 3270 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=M6A l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l69 lab=ibias}
C {lab_pin.sym} 2820 -130 0 1 {name=l70 lab=outp}
C {lab_pin.sym} 2820 -70 0 1 {name=l71 lab=c2p}
C {lab_pin.sym} 2820 -100 0 1 {name=l72 lab=vss}
T {cascode, weak inversion for output swing to 0.35 V} 2870 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=M6B l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -100 0 0 {name=l73 lab=ibias}
C {lab_pin.sym} 3220 -130 0 1 {name=l74 lab=outn}
C {lab_pin.sym} 3220 -70 0 1 {name=l75 lab=c2n}
C {lab_pin.sym} 3220 -100 0 1 {name=l76 lab=vss}
T {cascode, weak inversion for output swing to 0.35 V} 3270 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=M7A l=2u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -400 0 0 {name=l77 lab=cm}
C {lab_pin.sym} 2820 -370 0 1 {name=l78 lab=outp}
C {lab_pin.sym} 2820 -430 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2820 -400 0 1 {name=l80 lab=vdd}
T {60 uA from the CMFB node, Vdsat 0.14 V for 0.85 V out} 2870 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=M7B l=2u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -400 0 0 {name=l81 lab=cm}
C {lab_pin.sym} 3220 -370 0 1 {name=l82 lab=outn}
C {lab_pin.sym} 3220 -430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3220 -400 0 1 {name=l84 lab=vdd}
T {60 uA from the CMFB node, Vdsat 0.14 V for 0.85 V out} 3270 -450 0 0 0.2 0.2 {}
T {Compensation} 3600 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -400 0 0 {name=RzA w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -430 0 1 {name=l85 lab=o1n}
C {lab_pin.sym} 3600 -370 0 1 {name=l86 lab=za}
T {about 3.7 kOhm, zero near the second pole in the unity-gain reset} 3640 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 -400 0 0 {name=RzB w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -430 0 1 {name=l87 lab=o1p}
C {lab_pin.sym} 4000 -370 0 1 {name=l88 lab=zb}
T {about 3.7 kOhm, zero near the second pole in the unity-gain reset} 4040 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -200 0 0 {name=CcA model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -230 0 1 {name=l89 lab=za}
C {lab_pin.sym} 3600 -170 0 1 {name=l90 lab=outp}
T {2.8 pF Miller cap, GBW 52 MHz, 55 deg in the unity-gain reset} 3640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -200 0 0 {name=CcB model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -230 0 1 {name=l91 lab=zb}
C {lab_pin.sym} 4000 -170 0 1 {name=l92 lab=outn}
T {2.8 pF Miller cap, GBW 52 MHz, 55 deg in the unity-gain reset} 4040 -250 0 0 0.2 0.2 {}
T {Switched-capacitor CMFB} 3600 30 0 0 0.2 0.2 {}
T {The refresh caps sample vocm against vbp in ph1, because at balance the first stage holds cm at vbp.} 3600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 150 0 0 {name=CsA model=cap_cmim w=11.4e-6 l=11.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 120 0 1 {name=l93 lab=cm}
C {lab_pin.sym} 3600 180 0 1 {name=l94 lab=outp}
T {0.2 pF sense cap} 3640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 150 0 0 {name=CsB model=cap_cmim w=11.4e-6 l=11.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 120 0 1 {name=l95 lab=cm}
C {lab_pin.sym} 4000 180 0 1 {name=l96 lab=outn}
T {0.2 pF sense cap} 4040 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 150 0 0 {name=CrA model=cap_cmim w=11.4e-6 l=11.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 120 0 1 {name=l97 lab=rpb}
C {lab_pin.sym} 4400 180 0 1 {name=l98 lab=rpa}
T {0.2 pF refresh cap, error halves each cycle} 4440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 150 0 0 {name=CrB model=cap_cmim w=11.4e-6 l=11.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 120 0 1 {name=l99 lab=rnb}
C {lab_pin.sym} 4800 180 0 1 {name=l100 lab=rna}
T {0.2 pF refresh cap, error halves each cycle} 4840 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 450 0 0 {name=MS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 450 0 0 {name=l101 lab=ph1}
C {lab_pin.sym} 3620 420 0 1 {name=l102 lab=rpa}
C {lab_pin.sym} 3620 480 0 1 {name=l103 lab=vocm}
C {lab_pin.sym} 3620 450 0 1 {name=l104 lab=vss}
T {small switch for 0.2 pF, least charge} 3670 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 700 0 0 {name=MS1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 700 0 0 {name=l105 lab=ph1b}
C {lab_pin.sym} 3620 730 0 1 {name=l106 lab=rpa}
C {lab_pin.sym} 3620 670 0 1 {name=l107 lab=vocm}
C {lab_pin.sym} 3620 700 0 1 {name=l108 lab=vdd}
T {PMOS half of the gate, mid-rail at 1.08 V} 3670 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 450 0 0 {name=MS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 450 0 0 {name=l109 lab=ph1}
C {lab_pin.sym} 4020 420 0 1 {name=l110 lab=rpb}
C {lab_pin.sym} 4020 480 0 1 {name=l111 lab=vbp}
C {lab_pin.sym} 4020 450 0 1 {name=l112 lab=vss}
T {small switch for 0.2 pF, least charge} 4070 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 700 0 0 {name=MS2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 700 0 0 {name=l113 lab=ph1b}
C {lab_pin.sym} 4020 730 0 1 {name=l114 lab=rpb}
C {lab_pin.sym} 4020 670 0 1 {name=l115 lab=vbp}
C {lab_pin.sym} 4020 700 0 1 {name=l116 lab=vdd}
T {PMOS half of the gate, mid-rail at 1.08 V} 4070 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 450 0 0 {name=MS3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 450 0 0 {name=l117 lab=ph2}
C {lab_pin.sym} 4420 420 0 1 {name=l118 lab=rpa}
C {lab_pin.sym} 4420 480 0 1 {name=l119 lab=outp}
C {lab_pin.sym} 4420 450 0 1 {name=l120 lab=vss}
T {small switch for 0.2 pF, least charge} 4470 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 700 0 0 {name=MS3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 700 0 0 {name=l121 lab=ph2b}
C {lab_pin.sym} 4420 730 0 1 {name=l122 lab=rpa}
C {lab_pin.sym} 4420 670 0 1 {name=l123 lab=outp}
C {lab_pin.sym} 4420 700 0 1 {name=l124 lab=vdd}
T {PMOS half of the gate, mid-rail at 1.08 V} 4470 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 450 0 0 {name=MS4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 450 0 0 {name=l125 lab=ph2}
C {lab_pin.sym} 4820 420 0 1 {name=l126 lab=rpb}
C {lab_pin.sym} 4820 480 0 1 {name=l127 lab=cm}
C {lab_pin.sym} 4820 450 0 1 {name=l128 lab=vss}
T {small switch for 0.2 pF, least charge} 4870 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 700 0 0 {name=MS4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 700 0 0 {name=l129 lab=ph2b}
C {lab_pin.sym} 4820 730 0 1 {name=l130 lab=rpb}
C {lab_pin.sym} 4820 670 0 1 {name=l131 lab=cm}
C {lab_pin.sym} 4820 700 0 1 {name=l132 lab=vdd}
T {PMOS half of the gate, mid-rail at 1.08 V} 4870 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 450 0 0 {name=MS5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5180 450 0 0 {name=l133 lab=ph1}
C {lab_pin.sym} 5220 420 0 1 {name=l134 lab=rna}
C {lab_pin.sym} 5220 480 0 1 {name=l135 lab=vocm}
C {lab_pin.sym} 5220 450 0 1 {name=l136 lab=vss}
T {small switch for 0.2 pF, least charge} 5270 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 700 0 0 {name=MS5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 700 0 0 {name=l137 lab=ph1b}
C {lab_pin.sym} 5220 730 0 1 {name=l138 lab=rna}
C {lab_pin.sym} 5220 670 0 1 {name=l139 lab=vocm}
C {lab_pin.sym} 5220 700 0 1 {name=l140 lab=vdd}
T {PMOS half of the gate, mid-rail at 1.08 V} 5270 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 450 0 0 {name=MS6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 450 0 0 {name=l141 lab=ph1}
C {lab_pin.sym} 5620 420 0 1 {name=l142 lab=rnb}
C {lab_pin.sym} 5620 480 0 1 {name=l143 lab=vbp}
C {lab_pin.sym} 5620 450 0 1 {name=l144 lab=vss}
T {small switch for 0.2 pF, least charge} 5670 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 700 0 0 {name=MS6P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 700 0 0 {name=l145 lab=ph1b}
C {lab_pin.sym} 5620 730 0 1 {name=l146 lab=rnb}
C {lab_pin.sym} 5620 670 0 1 {name=l147 lab=vbp}
C {lab_pin.sym} 5620 700 0 1 {name=l148 lab=vdd}
T {PMOS half of the gate, mid-rail at 1.08 V} 5670 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 450 0 0 {name=MS7N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 450 0 0 {name=l149 lab=ph2}
C {lab_pin.sym} 6020 420 0 1 {name=l150 lab=rna}
C {lab_pin.sym} 6020 480 0 1 {name=l151 lab=outn}
C {lab_pin.sym} 6020 450 0 1 {name=l152 lab=vss}
T {small switch for 0.2 pF, least charge} 6070 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 700 0 0 {name=MS7P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 700 0 0 {name=l153 lab=ph2b}
C {lab_pin.sym} 6020 730 0 1 {name=l154 lab=rna}
C {lab_pin.sym} 6020 670 0 1 {name=l155 lab=outn}
C {lab_pin.sym} 6020 700 0 1 {name=l156 lab=vdd}
T {PMOS half of the gate, mid-rail at 1.08 V} 6070 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 450 0 0 {name=MS8N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6380 450 0 0 {name=l157 lab=ph2}
C {lab_pin.sym} 6420 420 0 1 {name=l158 lab=rnb}
C {lab_pin.sym} 6420 480 0 1 {name=l159 lab=cm}
C {lab_pin.sym} 6420 450 0 1 {name=l160 lab=vss}
T {small switch for 0.2 pF, least charge} 6470 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 700 0 0 {name=MS8P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6380 700 0 0 {name=l161 lab=ph2b}
C {lab_pin.sym} 6420 730 0 1 {name=l162 lab=rnb}
C {lab_pin.sym} 6420 670 0 1 {name=l163 lab=cm}
C {lab_pin.sym} 6420 700 0 1 {name=l164 lab=vdd}
T {PMOS half of the gate, mid-rail at 1.08 V} 6470 650 0 0 0.2 0.2 {}
