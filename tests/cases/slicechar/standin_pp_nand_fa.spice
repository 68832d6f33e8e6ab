* Stand-in for PP_NAND_FA, for a run of slicechar compare before the slice is drawn: the kit reference
* kit_nand_adder itself behind the slice's ports, so that every ratio of the run must come out at 1.
* The extracted kit cells and bench/kit_comparison/kit_pp_adder.spice must be put before it.
.subckt PP_NAND_FA A B CI SI SD CO SO VDD VSS
xkit A B SI CI SO CO VDD VSS kit_nand_adder
.ends PP_NAND_FA
