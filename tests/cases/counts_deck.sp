* counts test deck: a pair of inverters used twice, a kit standard cell and a kit capacitor

.lib counts_kit.lib mos_tt
.include "counts_stdcell.spice"
.include counts_cells.spice

.subckt pair in out vdd vss
xfirst mid in vdd vss inverter
xsecond out mid vdd vss
+ inverter
.ends pair

vsupply vdd 0 1.2
xa a b vdd 0 pair
xb b c vdd 0 pair
xbuffer d c vdd 0 sg13g2_inv_1 $ a kit cell
xdriver e d vdd 0 sg13g2_buf_1
xcap a 0 cap_cmim w = 10u l = 10u

.control
run
rusage all
quit
.endc
.end
