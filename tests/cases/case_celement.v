primitive case_celement_state (y, a, b);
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

module case_celement (Y, A, B);
  output Y;
  input A, B;

  case_celement_state state (Y, A, B);
endmodule
