* Reference full adder of kit cells for slicechar compare: S = (X^Y)^CI, CO = NAND(NAND(X,Y), NAND(X^Y,CI)).
* The five instances are joined by ideal nodes, with no wiring capacitance between them.
* Port orders are those of the extracted kit cells: sg13g2_xor2_1 X A B VDD VSS, sg13g2_nand2_1 Y A B VDD VSS.
.subckt adder_under_test X Y CI S CO VDD VSS
xxor_xy p X Y VDD VSS sg13g2_xor2_1
xxor_sum S p CI VDD VSS sg13g2_xor2_1
xnand_xy g X Y VDD VSS sg13g2_nand2_1
xnand_pci t p CI VDD VSS sg13g2_nand2_1
xnand_co CO g t VDD VSS sg13g2_nand2_1
.ends adder_under_test
