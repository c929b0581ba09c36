* corner library in the kit's layout
.lib mos_tt
.param sg13g2_lv_nmos_vfbo_mm=1.0
.include counts_kit_devices.lib
.endl mos_tt
