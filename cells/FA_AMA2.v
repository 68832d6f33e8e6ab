// FA_AMA2: approximate mirror adder 2 of X, Y and CI (the adder's A, B and Cin); A passes through
// the slice.
module FA_AMA2 (A, X, Y, CI, S, CO);
  input A;
  input X;
  input Y;
  input CI;
  output S;
  output CO;

  assign S = CI & (~X | Y);
  assign CO = X;
endmodule
