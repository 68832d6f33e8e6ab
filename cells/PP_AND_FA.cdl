* PP_AND_FA: partial product A.B from a NAND2 and an inverter, and the 28-transistor mirror adder,
* written from the circuit. The NAND2 drives PPN, the inverter PP; the adder's carry stage (PP, SI, CI)
* drives COn, its sum stage drives Sn, and two inverters give CO and SO. The adder is FA_MIRROR's with
* one finger on every device, 34 transistors in all. SD passes through the slice and joins no device.

.SUBCKT PP_AND_FA A B CI SI SD CO SO VDD VSS
*.PININFO A:I B:I CI:I SI:I SD:I CO:O SO:O VDD:B VSS:B
* partial product: NAND2, A on the device next to VSS, and inverter
MN_NAND_A nand_n A VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_NAND_B PPN B nand_n VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MP_NAND_A PPN A VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP_NAND_B PPN B VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MN_PP PP PPN VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MP_PP PP PPN VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
* carry stage, pull-down
MN_CARRY_CI COn CI n1 VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_CARRY_X n1 PP VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_CARRY_Y n1 SI VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_CARRY_XS COn PP n2 VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_CARRY_YS n2 SI VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
* carry stage, pull-up
MP_CARRY_CI COn CI q1 VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_CARRY_X q1 PP VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_CARRY_Y q1 SI VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_CARRY_XS COn PP q2 VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_CARRY_YS q2 SI VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
* sum stage, pull-down: PP, SI, CI in parallel under COn, and PP, SI, CI in series
MN_SUM_X n3 PP VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_SUM_Y n3 SI VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_SUM_CI n3 CI VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_SUM_CON Sn COn n3 VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN_SUM_CIS Sn CI n4 VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_SUM_XS n4 PP n5 VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MN_SUM_YS n5 SI VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
* sum stage, pull-up
MP_SUM_X q3 PP VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP_SUM_Y q3 SI VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP_SUM_CI q3 CI VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP_SUM_CON Sn COn q3 VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP_SUM_CIS Sn CI q4 VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_SUM_XS q4 PP q5 VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MP_SUM_YS q5 SI VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
* output inverters
MN_CO CO COn VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MP_CO CO COn VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
MN_S SO Sn VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1
MP_S SO Sn VDD VDD sg13_lv_pmos m=1 w=630n l=130n ng=1
.ENDS PP_AND_FA
