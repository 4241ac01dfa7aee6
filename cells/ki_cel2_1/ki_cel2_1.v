module ki_cel2_1 (Y, A, B);
  output Y;
  input A, B;

  reg state;

  initial state = 1'b0;

  always @(A or B)
    if (A === B && (A === 1'b0 || A === 1'b1))
      state = A;

  assign Y = state;
endmodule
