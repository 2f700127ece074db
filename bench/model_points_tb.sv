// Model at the comparison points of bench/model.py: one wake, then each point after 25 filter time constants.
`timescale 1ns / 1ps
module model_points_tb;

  real vdd = 3.3;
  real temp_c = 27.0;
  real vref;
  logic pd = 1'b1;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic ready;

  // points: one "T VDD" a line, from +descurve_points=FILE
  string path;
  integer fd;
  integer fields;
  integer count;
  real temps[$];
  real supplies[$];
  real t;
  real v;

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
    if (!$value$plusargs("descurve_points=%s", path)) $fatal(1, "model_points_tb: no +descurve_points");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_points_tb: no points file %s", path);
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%f %f\n", t, v);
      if (fields == 2) begin
        temps.push_back(t);
        supplies.push_back(v);
      end else if (fields > 0 || !$feof(fd)) begin
        $fatal(1, "model_points_tb: unread line in %s", path);
      end
    end
    $fclose(fd);
    if (temps.size() == 0) $fatal(1, "model_points_tb: no points in %s", path);

    #1000 pd = 1'b0;
    wait (ready === 1'b1);
    for (count = 0; count < temps.size(); count++) begin
      temp_c = temps[count];
      vdd = supplies[count];
      #(25.0 * dut.tau_rf * 1e9);
      $display("point %0.6f %0.6f %0.9f", temp_c, vdd, vref);
    end
    $finish;
  end

endmodule
