Carry ripple through a chain of FA_MIRROR slices against the size of the CO inverter
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include fa_mirror.sp
.temp 25
.param co=3

.subckt inv3 a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1
.ends

vdd vdd 0 1.2
vin in 0 pulse(0 1.2 0.1n 50p 50p 1.2n 2.4n)
XD in c0 vdd 0 inv3

* every slice propagates (X high, Y low), so CO follows CI
* slice 3 is measured, slices 1 and 2 shape its CI edge and slices 4 and 5 load its CO
XS1 0 vdd 0 c0 s1 c1 vdd 0 FA_MIRROR co_units={co}
XS2 0 vdd 0 c1 s2 c2 vdd 0 FA_MIRROR co_units={co}
XS3 0 vdd 0 c2 s3 c3 vdd 0 FA_MIRROR co_units={co}
XS4 0 vdd 0 c3 s4 c4 vdd 0 FA_MIRROR co_units={co}
XS5 0 vdd 0 c4 s5 c5 vdd 0 FA_MIRROR co_units={co}

.control
let start = 1.5
let step = 0.5
let points = 13
print points
let i = 0
while i < points
  let k = start + i*step
  alterparam co = $&k
  reset
  tran 2p 2.6n
  meas tran ripple_rise trig v(c2) val=0.6 rise=1 targ v(c3) val=0.6 rise=1
  meas tran ripple_fall trig v(c2) val=0.6 fall=1 targ v(c3) val=0.6 fall=1
  echo "co_$&i = $&k"
  echo "ripple_rise_$&i = $&ripple_rise"
  echo "ripple_fall_$&i = $&ripple_fall"
  destroy all
  let i = i + 1
end
.endc
.end
