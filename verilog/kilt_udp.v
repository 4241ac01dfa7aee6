// User-defined primitives of the KILT cells' Verilog models, shared as the kit shares its own
// in sg13g2_udp.v. Each model in verilog/ instantiates one of them, so a simulator reads this
// file beside the models. Written by hand; the models themselves are generated.
`timescale 1ns/1ps

// a D latch: q follows d while gate is 1 and holds while gate is 0
primitive kilt_latch (q, d, gate);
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

// a two-input C-element: y follows a and b where they agree and holds where they differ
primitive kilt_celement (y, a, b);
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
