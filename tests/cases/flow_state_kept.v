module descurve_seq (CLK, RST_N, PD);
  input CLK;
  input RST_N;
  input PD;
  sg13g2_nor2b_1 _072_ (
    .A(PD),
    .B_N(RST_N),
    .Y(reset_n)
  );
  sg13g2_dfrbpq_1 \run$_DFF_PN0_  (
    .CLK(CLK),
    .D(sync_first),
    .Q(run),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 \state[0]$_DFFE_PN0P_  (
    .CLK(CLK),
    .D(_006_),
    .Q(\state[0] ),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 \state[1]$_DFFE_PN0P_  (
    .CLK(CLK),
    .D(_007_),
    .Q(\state[1] ),
    .RESET_B(reset_n)
  );
  sg13g2_dfrbpq_1 \state[2]$_DFFE_PN0P_  (
    .CLK(CLK),
    .D(_008_),
    .Q(\state[2] ),
    .RESET_B(reset_n)
  );
endmodule
