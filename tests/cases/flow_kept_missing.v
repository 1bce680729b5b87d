module small (CK, A, Q, Y);
 sg13g2_dfrbp_1 \address[0].flop  (.RESET_B(net1),
    .D(A[0]),
    .Q(Q[0]),
    .CLK(CK));
 sg13g2_tiehi \address[0].flop_1  (.L_HI(net1));
 sg13g2_buf_4 out_buffer (.A(Q[0]),
    .X(net3));
 sg13g2_buf_1 output1 (.A(net3),
    .X(Y));
endmodule
