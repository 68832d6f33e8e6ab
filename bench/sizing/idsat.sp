Saturation current of sg13_lv_nmos and sg13_lv_pmos at |Vgs| = |Vds| = 1.2 V, drawn widths and 1 um
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

vdd vdd 0 1.2

* nmos, drain at 1.2 V
vn150 dn150 0 1.2
XN150 dn150 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
vn300 dn300 0 1.2
XN300 dn300 vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
vn450 dn450 0 1.2
XN450 dn450 vdd 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1
vn1000 dn1000 0 1.2
XN1000 dn1000 vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* pmos, source at 1.2 V, gate and drain at 0 V
vp210 dp210 0 0
XP210 dp210 0 vdd vdd sg13_lv_pmos w=0.21u l=0.13u ng=1
vp420 dp420 0 0
XP420 dp420 0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
vp630 dp630 0 0
XP630 dp630 0 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1
vp1000 dp1000 0 0
XP1000 dp1000 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.control
op
let idn_150 = -i(vn150)
let idn_300 = -i(vn300)
let idn_450 = -i(vn450)
let idn_1000 = -i(vn1000)
let idp_210 = i(vp210)
let idp_420 = i(vp420)
let idp_630 = i(vp630)
let idp_1000 = i(vp1000)
print idn_150 idn_300 idn_450 idn_1000
print idp_210 idp_420 idp_630 idp_1000
.endc
.end
