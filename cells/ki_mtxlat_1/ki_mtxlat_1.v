primitive ki_mtxlat_1_state (q, d, gate);
  output q;
  input d, gate;
  reg q;

  table
  // d gate : q : q+
     0 1 : ? : 0 ;
     1 1 : ? : 1 ;
     ? 0 : ? : - ;
     0 x : 0 : 0 ;
     1 x : 1 : 1 ;
  endtable
endprimitive

module ki_mtxlat_1 (Q, D, GATE);
  output Q;
  input D, GATE;

  ki_mtxlat_1_state state (Q, D, GATE);
endmodule
