* Reference partial-product adders of kit cells for slicechar compare: the full adder of kit_adder.spice with P on its X input and SI on its Y input.
* kit_and_adder takes P = AND(A, B) from one sg13g2_and2_1, kit_nand_adder P = NAND(A, B) from one sg13g2_nand2_1; SO = (P ^ SI) ^ CI, CO = NAND(NAND(P, SI), NAND(P ^ SI, CI)).
* The six instances of each are joined by ideal nodes, with no wiring capacitance between them.
* Port orders are those of the extracted kit cells: sg13g2_and2_1 X A B VDD VSS, sg13g2_xor2_1 X A B VDD VSS, sg13g2_nand2_1 Y A B VDD VSS.
.subckt kit_and_adder A B SI CI SO CO VDD VSS
xand_ab pp A B VDD VSS sg13g2_and2_1
xxor_xy p pp SI VDD VSS sg13g2_xor2_1
xxor_sum SO p CI VDD VSS sg13g2_xor2_1
xnand_xy g pp SI VDD VSS sg13g2_nand2_1
xnand_pci t p CI VDD VSS sg13g2_nand2_1
xnand_co CO g t VDD VSS sg13g2_nand2_1
.ends kit_and_adder

.subckt kit_nand_adder A B SI CI SO CO VDD VSS
xnand_ab pp A B VDD VSS sg13g2_nand2_1
xxor_xy p pp SI VDD VSS sg13g2_xor2_1
xxor_sum SO p CI VDD VSS sg13g2_xor2_1
xnand_xy g pp SI VDD VSS sg13g2_nand2_1
xnand_pci t p CI VDD VSS sg13g2_nand2_1
xnand_co CO g t VDD VSS sg13g2_nand2_1
.ends kit_nand_adder
