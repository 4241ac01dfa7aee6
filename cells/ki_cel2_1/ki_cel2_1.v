// behaviour of ki_cel2_1 on the shared primitive kilt_celement of verilog/kilt_udp.v
module ki_cel2_1 (Y, A, B);
  output Y;
  input A, B;

  kilt_celement state (Y, A, B);
endmodule
