// behaviour of ki_isst_1 on the shared primitive kilt_celement of verilog/kilt_udp.v
module ki_isst_1 (Y, A, B);
  output Y;
  input A, B;

  kilt_celement state (Y, A, B);
endmodule
