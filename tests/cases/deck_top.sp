* deck test: top level
.include deck_middle.spice
.include "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
vsupply vdd 0 1.2
.end
