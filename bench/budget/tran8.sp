* budget: eight input vectors through the extracted FA_MIRROR, one transient with a 5 ps step
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../extracted/FA_MIRROR.spice
.temp 25
.param step=1n edge=50p
vdd vdd 0 1.2
xdut a x y ci s co vdd 0 FA_MIRROR
va a 0 0
vx x 0 pwl(0 0 {4*step} 0 {4*step+edge} 1.2)
vy y 0 pwl(0 0 {2*step} 0 {2*step+edge} 1.2 {4*step} 1.2 {4*step+edge} 0 {6*step} 0 {6*step+edge} 1.2)
vci ci 0 pulse(0 1.2 {step} {edge} {edge} {step-edge} {2*step})
cs s 0 5f
cco co 0 5f
.control
tran 5p 8n
meas tran s_last find v(s) at=7.9n
meas tran co_last find v(co) at=7.9n
quit 0
.endc
.end
