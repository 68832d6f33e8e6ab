// PP_NAND_FA: full adder of the partial product A NAND B, SI and CI; SD passes through the slice.
module PP_NAND_FA (A, B, CI, SI, SD, CO, SO);
  input A;
  input B;
  input CI;
  input SI;
  input SD;
  output CO;
  output SO;

  wire PP = ~(A & B);

  assign SO = PP ^ SI ^ CI;
  assign CO = (PP & SI) | (CI & (PP | SI));
endmodule
