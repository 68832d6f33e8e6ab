Logical effort of the FA_MIRROR carry gate at its CI input, against an inverter of the same device widths
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include fa_mirror.sp
.temp 25
.param load=1

* reference inverter with the carry gate's device widths, so both have the same CI input capacitance
.subckt inv2 a y vdd vss copies=1
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={copies}
XMP y a vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m={copies}
.ends

vdd vdd 0 1.2
vin in 0 pulse(0 1.2 0.1n 50p 50p 1.5n 3n)

* every stage drives load times its own input capacitance, so the measured stage 2 sees
* an input edge made at the same electrical effort
XI0 in i0 vdd 0 inv2
XI1 i0 i1 vdd 0 inv2
XI2 i1 i2 vdd 0 inv2 copies={load}
XI3 i2 i3 vdd 0 inv2 copies={load**2}
XI4 i3 i4 vdd 0 inv2 copies={load**3}

* carry gates with X high and Y low, so that CI alone switches COn
XC0 in c0 vdd 0 inv2
XC1 vdd 0 c0 c1 vdd 0 FA_CARRY
XC2 vdd 0 c1 c2 vdd 0 FA_CARRY copies={load}
XC3 vdd 0 c2 c3 vdd 0 FA_CARRY copies={load**2}
XC4 vdd 0 c3 c4 vdd 0 FA_CARRY copies={load**3}

.control
let points = 6
print points
let i = 0
while i < points
  let h = i + 1
  alterparam load = $&h
  reset
  tran 1p 3.2n
  meas tran inv_rise trig v(i1) val=0.6 fall=1 targ v(i2) val=0.6 rise=1
  meas tran inv_fall trig v(i1) val=0.6 rise=1 targ v(i2) val=0.6 fall=1
  meas tran carry_rise trig v(c1) val=0.6 fall=1 targ v(c2) val=0.6 rise=1
  meas tran carry_fall trig v(c1) val=0.6 rise=1 targ v(c2) val=0.6 fall=1
  echo "load_$&i = $&h"
  echo "inv_rise_$&i = $&inv_rise"
  echo "inv_fall_$&i = $&inv_fall"
  echo "carry_rise_$&i = $&carry_rise"
  echo "carry_fall_$&i = $&carry_fall"
  destroy all
  let i = i + 1
end
.endc
.end
