* device subcircuits in the kit's layout
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1
.if (ng == 1)
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w=w l=l mult=m
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w=w l=l nf=ng mult=m
.endif
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.34u ng=1 m=1
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w=w l=l nf=ng mult=m
.ends sg13_lv_pmos

.subckt cap_cmim plus minus
+ w=1u l=1u
C1 plus minus c='w*l*1.5e-3'
.ends cap_cmim
