// Model at the seven comparison temperatures at 3.3 V: one wake, then each temperature after 25 filter time constants.
`timescale 1ns / 1ps
module model_points_tb;

  real vdd = 3.3;
  real temp_c = -40.0;
  real vref;
  logic pd = 1'b1;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic ready;
  real temps[7] = '{-40.0, -10.0, 15.0, 40.0, 70.0, 100.0, 125.0};

  descurve_model dut (
      .VDD(vdd),
      .TEMP_C(temp_c),
      .PD(pd),
      .CLK(clk),
      .RST_N(rst_n),
      .VREF(vref),
      .READY(ready)
  );

  // 10 MHz
  always #50 clk = ~clk;

  initial begin
    #1000 pd = 1'b0;
    wait (ready === 1'b1);
    foreach (temps[k]) begin
      temp_c = temps[k];
      #(25.0 * dut.tau_rf * 1e9);
      $display("point %0.1f %0.9f", temp_c, vref);
    end
    $finish;
  end

endmodule
