Gate charge of sg13_lv_nmos and sg13_lv_pmos over a 0 to 1.2 V gate swing, drawn widths and 1 um
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

vdd vdd 0 1.2

* nmos, source, drain and bulk at 0 V
vgn150 gn150 0 pwl(0 0 0.1n 0 1.1n 1.2 3n 1.2)
XN150 0 gn150 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
vgn300 gn300 0 pwl(0 0 0.1n 0 1.1n 1.2 3n 1.2)
XN300 0 gn300 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
vgn450 gn450 0 pwl(0 0 0.1n 0 1.1n 1.2 3n 1.2)
XN450 0 gn450 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1
vgn1000 gn1000 0 pwl(0 0 0.1n 0 1.1n 1.2 3n 1.2)
XN1000 0 gn1000 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* pmos, source, drain and bulk at 1.2 V
vgp210 gp210 0 pwl(0 0 0.1n 0 1.1n 1.2 3n 1.2)
XP210 vdd gp210 vdd vdd sg13_lv_pmos w=0.21u l=0.13u ng=1
vgp420 gp420 0 pwl(0 0 0.1n 0 1.1n 1.2 3n 1.2)
XP420 vdd gp420 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
vgp630 gp630 0 pwl(0 0 0.1n 0 1.1n 1.2 3n 1.2)
XP630 vdd gp630 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1
vgp1000 gp1000 0 pwl(0 0 0.1n 0 1.1n 1.2 3n 1.2)
XP1000 vdd gp1000 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.tran 1p 2.5n

* the gate source delivers the charge, so its branch current is negative
.meas tran qn_150 integ par('-i(vgn150)') from=0 to=2n
.meas tran qn_300 integ par('-i(vgn300)') from=0 to=2n
.meas tran qn_450 integ par('-i(vgn450)') from=0 to=2n
.meas tran qn_1000 integ par('-i(vgn1000)') from=0 to=2n
.meas tran qp_210 integ par('-i(vgp210)') from=0 to=2n
.meas tran qp_420 integ par('-i(vgp420)') from=0 to=2n
.meas tran qp_630 integ par('-i(vgp630)') from=0 to=2n
.meas tran qp_1000 integ par('-i(vgp1000)') from=0 to=2n
.meas tran swing_low find v(gn150) at=0
.meas tran swing_high find v(gn150) at=2n
.end
