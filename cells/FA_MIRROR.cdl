* FA_MIRROR: 28-transistor mirror adder, written from the circuit.
* Carry stage (X, Y, CI) drives COn; the sum stage drives Sn; two inverters give CO and S.
* The carry stage's CI, X and Y devices are drawn as two fingers each (m=2), 34 transistors in all.
* A passes through the slice and joins no device.

.SUBCKT FA_MIRROR A X Y CI S CO VDD VSS
*.PININFO A:I X:I Y:I CI:I S:O CO:O VDD:B VSS:B
* carry stage, pull-down
MN_CARRY_CI COn CI n1 VSS sg13_lv_nmos m=2 w=450n l=130n ng=1
MN_CARRY_X n1 X VSS VSS sg13_lv_nmos m=2 w=450n l=130n ng=1
MN_CARRY_Y n1 Y VSS VSS sg13_lv_nmos m=2 w=450n l=130n ng=1
MN_CARRY_XS COn X n2 VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_CARRY_YS n2 Y VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
* carry stage, pull-up
MP_CARRY_CI COn CI q1 VDD sg13_lv_pmos m=2 w=630n l=130n ng=1
MP_CARRY_X q1 X VDD VDD sg13_lv_pmos m=2 w=630n l=130n ng=1
MP_CARRY_Y q1 Y VDD VDD sg13_lv_pmos m=2 w=630n l=130n ng=1
MP_CARRY_XS COn X q2 VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_CARRY_YS q2 Y VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
* sum stage, pull-down: X, Y, CI in parallel under COn, and X, Y, CI in series
MN_SUM_X n3 X VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_SUM_Y n3 Y VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_SUM_CI n3 CI VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_SUM_CON Sn COn n3 VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_SUM_CIS Sn CI n4 VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_SUM_XS n4 X n5 VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_SUM_YS n5 Y VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
* sum stage, pull-up
MP_SUM_X q3 X VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP_SUM_Y q3 Y VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP_SUM_CI q3 CI VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP_SUM_CON Sn COn q3 VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP_SUM_CIS Sn CI q4 VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_SUM_XS q4 X q5 VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_SUM_YS q5 Y VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
* output inverters
MN_CO CO COn VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MP_CO CO COn VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MN_S S Sn VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MP_S S Sn VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
.ENDS FA_MIRROR
