// One-vector wrapper of descurve_seq for d_cosim, whose port order vlnggen does not keep.
module descurve_seq_cosim #(
    parameter int N_KICK = 16,
    parameter int N_FC = 52,
    parameter int N_SETTLE = 8
) (
    input  logic [2:0] din,   // {PD, RST_N, CLK}
    output logic [2:0] dout   // {READY, FC, KICK}
);

  descurve_seq #(
      .N_KICK(N_KICK),
      .N_FC(N_FC),
      .N_SETTLE(N_SETTLE)
  ) sequencer (
      .CLK(din[0]),
      .RST_N(din[1]),
      .PD(din[2]),
      .KICK(dout[0]),
      .FC(dout[1]),
      .READY(dout[2])
  );

endmodule
