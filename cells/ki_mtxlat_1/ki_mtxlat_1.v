// behaviour of ki_mtxlat_1 on the shared primitive kilt_latch of verilog/kilt_udp.v
module ki_mtxlat_1 (Q, D, GATE);
  output Q;
  input D, GATE;

  kilt_latch state (Q, D, GATE);
endmodule
