primitive ki_isst_1_state (y, a, b);
  output y;
  input a, b;
  reg y;

  table
  // a b : y : y+
     0 0 : ? : 0 ;
     1 1 : ? : 1 ;
     0 1 : ? : - ;
     1 0 : ? : - ;
     x 0 : 0 : 0 ;
     0 x : 0 : 0 ;
     x 1 : 1 : 1 ;
     1 x : 1 : 1 ;
  endtable
endprimitive

module ki_isst_1 (Y, A, B);
  output Y;
  input A, B;

  ki_isst_1_state state (Y, A, B);
endmodule
