Fanout-of-4 inverter chain at the output inverter width, rise and fall delay against the P/N width ratio
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

* wn is the NMOS width of the slice's output inverters (3 units)
.param ratio=1.4 wn=0.45u

.subckt inv a y vdd vss units=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m={units}
XMP y a vdd vdd sg13_lv_pmos w={ratio*wn} l=0.13u ng=1 m={units}
.ends

vdd vdd 0 1.2
vin n0 0 pulse(0 1.2 0.1n 50p 50p 1n 2n)

* stage 3 is measured, stages 1 and 2 shape its input and stages 4 and 5 load it
X1 n0 n1 vdd 0 inv units=1
X2 n1 n2 vdd 0 inv units=4
X3 n2 n3 vdd 0 inv units=16
X4 n3 n4 vdd 0 inv units=64
X5 n4 n5 vdd 0 inv units=256

.control
let start = 1.0
let step = 0.1
let points = 13
print points
let i = 0
while i < points
  let r = start + i*step
  alterparam ratio = $&r
  reset
  tran 1p 2.2n
  meas tran fall trig v(n2) val=0.6 rise=1 targ v(n3) val=0.6 fall=1
  meas tran rise trig v(n2) val=0.6 fall=1 targ v(n3) val=0.6 rise=1
  echo "ratio_$&i = $&r"
  echo "fall_$&i = $&fall"
  echo "rise_$&i = $&rise"
  destroy all
  let i = i + 1
end
.endc
.end
