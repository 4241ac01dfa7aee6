// Demonstration block: every KILT row cell beside the triplicated sg13g2_dlhq_1 bank

module kilt_block (gate, d, a_in, b_in, c_in, q, q_dice, q_matrix, a_clean, b_clean, c_clean, agree);
  input gate;
  input [3:0] d;
  input a_in, b_in, c_in;
  output [3:0] q;
  output [3:0] q_dice;
  output [3:0] q_matrix;
  output a_clean, b_clean, c_clean, agree;

  // SET filters on two inputs
  wire a_delayed, b_delayed, b_stage;
  sg13g2_dlygate4sd3_1 a_delay (.A(a_in), .X(a_delayed));
  ki_cel2_1 a_filter (.A(a_in), .B(a_delayed), .Y(a_clean));
  sg13g2_buf_1 b_delay_first (.A(b_in), .X(b_stage));
  sg13g2_buf_1 b_delay_second (.A(b_stage), .X(b_delayed));
  ki_cel2_1 b_filter (.A(b_in), .B(b_delayed), .Y(b_clean));

  // Schmitt-trigger SET filter on a third input
  wire c_delayed;
  sg13g2_dlygate4sd3_1 c_delay (.A(c_in), .X(c_delayed));
  ki_isst_1 c_filter (.A(c_in), .B(c_delayed), .Y(c_clean));

  // data into the bank
  wire [3:0] data = d ^ {4{a_clean & b_clean}};

  // triplicated bank with majority voters, and the DICE and matrix banks beside it
  genvar index;
  generate
    for (index = 0; index < 4; index = index + 1) begin : bank
      wire first, second, third;
      (* keep *) sg13g2_dlhq_1 copy_first (.D(data[index]), .GATE(gate), .Q(first));
      (* keep *) sg13g2_dlhq_1 copy_second (.D(data[index]), .GATE(gate), .Q(second));
      (* keep *) sg13g2_dlhq_1 copy_third (.D(data[index]), .GATE(gate), .Q(third));
      assign q[index] = (first & second) | (second & third) | (first & third);

      // the DICE and matrix latches of the same bit, on the same enable
      ki_dicelat_1 hardened (.D(data[index]), .GATE(gate), .Q(q_dice[index]));
      ki_mtxlat_1 matrix (.D(data[index]), .GATE(gate), .Q(q_matrix[index]));
    end
  endgenerate

  // C-elements that report when the voted bits agree
  wire low_pair, high_pair;
  ki_cel2_1 join_low (.A(q[0]), .B(q[1]), .Y(low_pair));
  ki_cel2_1 join_high (.A(q[2]), .B(q[3]), .Y(high_pair));
  ki_cel2_1 join_all (.A(low_pair), .B(high_pair), .Y(agree));
endmodule
