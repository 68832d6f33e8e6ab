* budget: one ngspice process that loads the typical models and the extracted FA_MIRROR, and stops
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../extracted/FA_MIRROR.spice
.temp 25
vdd vdd 0 1.2
xdut a x y ci s co vdd 0 FA_MIRROR
va a 0 0
vx x 0 0
vy y 0 0
vci ci 0 0
.control
echo models loaded
quit 0
.endc
.end
