module descurve_seq (CLK, RST_N, PD);
  input CLK;
  input RST_N;
  input PD;
  sg13g2_dfrbpq_1 _143_ (
    .CLK(CLK),
    .D(_004_),
    .Q(\state[4] ),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 _144_ (
    .CLK(CLK),
    .D(_005_),
    .Q(\state[2] ),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 \state[0]$_DFF_PN1_  (
    .CLK(CLK),
    .D(_010_),
    .Q(_011_),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 \state[1]$_DFF_PN0_  (
    .CLK(CLK),
    .D(_006_),
    .Q(\state[1] ),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 \state[3]$_DFF_PN0_  (
    .CLK(CLK),
    .D(_007_),
    .Q(\state[3] ),
    .RESET_B(reset_n)
  );
endmodule
