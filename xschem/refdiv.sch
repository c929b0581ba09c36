v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vref}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -360 0 0 {name=p3 lab=vcmi}
C {opin.sym} -200 -340 0 0 {name=p4 lab=vcmi2}
C {opin.sym} -200 -320 0 0 {name=p5 lab=trimh}
C {opin.sym} -200 -300 0 0 {name=p6 lab=triml}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 model=rppd w=4u l=142.37u b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=trimh}
T {32 uA from 0.6 V, vcmi at half of vref, 4.7 kOhm at the tap} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=R2 model=rppd w=64u l=32.14u b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l3 lab=trimh}
C {lab_pin.sym} 620 30 0 0 {name=l4 lab=vcmi}
T {half the 8.41 mV trim level difference for the 29.7 fF unit. Long so the fixed heads stay under 1%, as a head does not follow the sheet corner.} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R3 model=rppd w=64u l=32.14u b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 lab=vcmi}
C {lab_pin.sym} 1040 30 0 0 {name=l6 lab=triml}
T {the other half. R1 and R4 took what R2 and R3 lost, so vcmi, vcmi2 and the 32 uA stay.} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 0 0 0 {name=R4 model=rppd w=4u l=22.075u b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l7 lab=triml}
C {lab_pin.sym} 1460 30 0 0 {name=l8 lab=vcmi2}
T {vcmi2 at 0.25 V} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 0 0 0 {name=R5 model=rppd w=4u l=120u b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 0 {name=l9 lab=vcmi2}
C {lab_pin.sym} 1880 30 0 0 {name=l10 lab=vss}
T {vcmi has no reservoir capacitor. The Cs1 input plates move about 4.5 pC through vcmi at each reset edge, and a capacitor here only slows the recovery.} 2300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l13 lab=vcmi2}
C {lab_pin.sym} 200 230 0 0 {name=l14 lab=vss}
T {0.94 pF for the Cs2 top plates} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l15 lab=trimh}
C {lab_pin.sym} 620 230 0 0 {name=l16 lab=vss}
T {tap wiring to the trim array} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l17 lab=triml}
C {lab_pin.sym} 1040 230 0 0 {name=l18 lab=vss}
T {estimated wire load} 1100 140 0 0 0.2 0.2 {}
