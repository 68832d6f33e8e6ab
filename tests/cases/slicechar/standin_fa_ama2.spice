* Stand-in for FA_AMA2, for a run of slicechar compare before the slice is drawn: the function of the
* approximate mirror adder 2 from kit cells, S = AND(CI, NAND(X, NOT Y)) and CO = X through a buffer.
* The extracted netlists of sg13g2_inv_1, sg13g2_nand2_1, sg13g2_and2_1 and sg13g2_buf_1 must be put
* before it.
.subckt FA_AMA2 A X Y CI S CO VDD VSS
xinv_y yn Y VDD VSS sg13g2_inv_1
xnand_xyn n X yn VDD VSS sg13g2_nand2_1
xand_sum S CI n VDD VSS sg13g2_and2_1
xbuf_co CO X VDD VSS sg13g2_buf_1
.ends FA_AMA2
