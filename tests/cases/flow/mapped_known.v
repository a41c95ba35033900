module tiny (A,
    CLK,
    Y,
    Z);
 input [1:0] A;
 input CLK;
 output Y;
 output [1:0] Z;

 wire \n1[0] ;
 wire n2;
 wire [1:0] q2;

 sg13g2_nand2_1 g1 (.B(A[1]),
    .A(A[0]),
    .Y(\n1[0] ));
 sg13g2_dfrbpq_1 \r[0]$_DFF_PN0_  (.RESET_B(n2),
    .D(\n1[0] ),
    .Q(Y),
    .CLK(CLK));
 sg13g2_dlhq_1 latch (.D(A[0]),
    .GATE(CLK),
    .Q(q2[1]));
 sg13g2_tiehi tie (.L_HI(n2));
 sg13g2_inv_1 clkload0 (.A(CLK));
 sg13g2_buf_1 b1 (.A(Y),
    .X(Z[0]));
 sg13g2_buf_1 b2 (.A(q2[1]),
    .X(Z[1]));
endmodule
