* inverter with a multi-finger and a multiplied device
.subckt inverter out in vdd vss
xn out in vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xp out in vdd vdd sg13_lv_pmos w=2u
+ l=0.13u m=3
cload out vss 1f
.ends inverter
