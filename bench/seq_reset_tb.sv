// Reset test of the wake-up sequencer: no unknown output after reset from RST_N low or from PD high.
`timescale 1ns / 1ps
module seq_reset_tb;

  // CLOCK
  localparam real HALF_NS = 50.0;   // 10 MHz
  localparam int RESET_NS = 1000;
  localparam int WAKE_LIMIT = 200;  // edges to READY, well over a wake
  logic clk = 1'b0;
  always #(HALF_NS) clk = ~clk;

  // TWO SEQUENCERS
  // Both are held in reset by their initialisers from time 0, which a negedge process can miss,
  // so the outputs are judged from the first rising edge on.
  logic rst_n_low = 1'b0;
  logic pd_low = 1'b0;
  logic rst_n_high = 1'b1;
  logic pd_high = 1'b1;
  logic [2:0] from_rst_n;   // {KICK, FC, READY}
  logic [2:0] from_pd;

  descurve_seq seq_rst_n (
      .CLK(clk),
      .RST_N(rst_n_low),
      .PD(pd_low),
      .KICK(from_rst_n[2]),
      .FC(from_rst_n[1]),
      .READY(from_rst_n[0])
  );

  descurve_seq seq_pd (
      .CLK(clk),
      .RST_N(rst_n_high),
      .PD(pd_high),
      .KICK(from_pd[2]),
      .FC(from_pd[1]),
      .READY(from_pd[0])
  );

  // SAMPLES
  // One sample 1 ns after each clock edge and one after each output change; every bit of KICK,
  // FC and READY that is not 0 or 1 counts.
  bit judging = 1'b0;
  int samples = 0;
  int unknown = 0;

  task automatic sample(input logic [2:0] outputs, input string who);
    samples++;
    for (int b = 0; b < 3; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN %s outputs %b (KICK FC READY) at %0.1f ns", who, outputs, $realtime);
      end
  endtask

  always @(posedge clk) judging <= 1'b1;

  always @(clk) begin
    #1;
    if (judging) begin
      sample(from_rst_n, "reset by RST_N");
      sample(from_pd, "reset by PD");
    end
  end

  always @(from_rst_n) begin
    #0.1;
    if (judging) sample(from_rst_n, "reset by RST_N");
  end

  always @(from_pd) begin
    #0.1;
    if (judging) sample(from_pd, "reset by PD");
  end

  // WAKE AND RESET AGAIN
  task automatic wake_both(input string round);
    int edges;
    @(posedge clk);
    #20;
    rst_n_low = 1'b1;
    pd_low = 1'b0;
    rst_n_high = 1'b1;
    pd_high = 1'b0;
    edges = 0;
    while ((from_rst_n[0] !== 1'b1 || from_pd[0] !== 1'b1) && edges < WAKE_LIMIT) begin
      @(posedge clk);
      edges++;
    end
    if (edges == WAKE_LIMIT) $display("note: %s: READY not high on both after %0d edges", round, WAKE_LIMIT);
    repeat (10) @(posedge clk);
    #20;
  endtask

  initial begin
    #(RESET_NS);
    wake_both("first wake");

    // each sequencer now reset by the other pin
    rst_n_low = 1'b0;
    pd_high = 1'b1;
    #(RESET_NS);
    rst_n_low = 1'b1;
    pd_low = 1'b1;
    rst_n_high = 1'b0;
    pd_high = 1'b0;
    #(RESET_NS);
    wake_both("second wake");

    if (samples == 0) $fatal(1, "seq_reset_tb: no output was sampled");
    $display("seq_reset_tb: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
