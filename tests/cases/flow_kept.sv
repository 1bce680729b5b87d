module small (input logic CK, input logic [1:0] A, output logic [1:0] Q, output logic Y);
  for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : address
    (* keep *)
    sg13g2_dfrbp_1 flop (.CLK(CK), .D(A[bit_index]), .RESET_B(1'b1), .Q(Q[bit_index]), .Q_N());
  end
  (* keep *) sg13g2_buf_4 out_buffer (.A(Q[0]), .X(Y));
endmodule
