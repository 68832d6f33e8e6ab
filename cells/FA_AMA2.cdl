* FA_AMA2: approximate mirror adder 2, written from the circuit.
* The slice's X, Y and CI are the adder's A, B and Cin: CO = X, and S = CI.(X' + Y).
* The X inverter drives COn, the CO inverter gives CO, the sum stage drives Sn from CI, COn and Y,
* and the S inverter gives S. The X inverter is drawn as two fingers (m=2), 14 transistors in all.
* A passes through the slice and joins no device.

.SUBCKT FA_AMA2 A X Y CI S CO VDD VSS
*.PININFO A:I X:I Y:I CI:I S:O CO:O VDD:B VSS:B
* X inverter
MN_XI COn X VSS VSS sg13_lv_nmos m=2 w=450n l=130n ng=1
MP_XI COn X VDD VDD sg13_lv_pmos m=2 w=630n l=130n ng=1
* CO inverter
MN_CO CO COn VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MP_CO CO COn VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
* sum stage, pull-down: CI in series with COn and Y in parallel
MN_SUM_CI Sn CI n1 VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_SUM_CON n1 COn VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_SUM_Y n1 Y VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
* sum stage, pull-up: CI in parallel with COn and Y in series
MP_SUM_CI Sn CI VDD VDD sg13_lv_pmos m=1 w=450n l=130n ng=1
MP_SUM_CON p1 COn VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_SUM_Y Sn Y p1 VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
* S inverter
MN_S S Sn VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MP_S S Sn VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
.ENDS FA_AMA2
