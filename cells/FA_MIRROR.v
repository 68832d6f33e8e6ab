// FA_MIRROR: full adder of X, Y and CI; A passes through the slice.
module FA_MIRROR (A, X, Y, CI, S, CO);
  input A;
  input X;
  input Y;
  input CI;
  output S;
  output CO;

  assign S = X ^ Y ^ CI;
  assign CO = (X & Y) | (CI & (X | Y));
endmodule
