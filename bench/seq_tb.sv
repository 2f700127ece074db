// Self-checking bench of the wake-up sequencer inside the real-number model.
`timescale 1ns / 1ps
module seq_tb;

  // PINS
  real vdd = 3.3;
  real temp_c = 27.0;
  real vref;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b1;
  logic ready;

  descurve_model dut (
      .VDD(vdd),
      .TEMP_C(temp_c),
      .PD(pd),
      .CLK(clk),
      .RST_N(rst_n),
      .VREF(vref),
      .READY(ready)
  );

  // TIMING
  localparam int SYNC_STAGES = 2;     // release flops; the RTL has no parameter for them
  localparam real HALF_NS = 50.0;     // 10 MHz
  localparam real ERROR_V = 2e-3;
  localparam int HOLD_EDGES = 10;     // READY must stay high this long after it rises
  localparam int STOP_NS = 5000;
  localparam int RESET_NS = 1000;
  localparam int CODE_WIDTH = 3;
  // state codes of the RTL's enum, in its order
  localparam int IDLE = 0;
  localparam int KICKING = 1;
  localparam int CHARGING = 2;
  localparam int SETTLING = 3;
  localparam int DONE = 4;

  int n_kick;
  int n_fc;
  int n_settle;
  int wake_edges;   // release to READY

  // COUNTS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (at %0.1f ns)", what, $realtime);
    end
  endtask

  // CLOCK
  // Stopping finishes the current period, so the clock always stops low.
  bit clock_on = 1'b1;
  int edges = 0;

  // the count moves before the edge, so a process woken by the edge reads the new count
  always begin
    wait (clock_on);
    #(HALF_NS);
    edges++;
    clk = 1'b1;
    #(HALF_NS) clk = 1'b0;
  end

  // OUTPUT LOG
  // Outputs are sampled 1 ns after each rising edge; edge numbers count from the last mark.
  int mark = 0;
  logic [2:0] last;   // {KICK, FC, READY}
  localparam int KICK_BIT = 2;
  localparam int FC_BIT = 1;
  localparam int READY_BIT = 0;
  int rise[3];   // first rising edge of each output, -1 for none
  int fall[3];
  int stray;     // any other change, and any unknown value
  int output_changes = 0;

  function automatic logic [2:0] outputs();
    return {dut.kick, dut.fc, ready};
  endfunction

  task automatic start_log();
    mark = edges;
    last = outputs();
    for (int b = 0; b < 3; b++) begin
      rise[b] = -1;
      fall[b] = -1;
    end
    stray = 0;
  endtask

  always @(posedge clk) begin
    logic [2:0] now;
    int at_edge;
    #1;
    now = outputs();
    at_edge = edges - mark;
    for (int b = 0; b < 3; b++) begin
      if (now[b] !== 1'b0 && now[b] !== 1'b1) stray++;
      else if (now[b] !== last[b]) begin
        if (now[b] === 1'b1 && rise[b] < 0) rise[b] = at_edge;
        else if (now[b] === 1'b0 && fall[b] < 0 && b != READY_BIT) fall[b] = at_edge;
        else stray++;
      end
    end
    last = now;
  end

  always @(dut.kick or dut.fc or ready) output_changes++;

  // VREF WHILE READY
  // Each READY-high interval is one check. The sample waits 0.1 ns, so a PD edge and the model's
  // step in the same time slot are judged after both have settled.
  real final_v;     // static VREF of the model at vdd and temp_c
  bit ready_on = 1'b0;
  bit ready_bad = 1'b0;
  real worst_v;
  int intervals = 0;

  task automatic close_interval();
    if (ready_on) begin
      intervals++;
      check(!ready_bad, $sformatf("READY high with VREF %0.3f mV from its final value", 1e3 * worst_v));
    end
    ready_on = 1'b0;
    ready_bad = 1'b0;
    worst_v = 0.0;
  endtask

  always @(vref or ready) begin
    real error;
    #0.1;
    error = (vref > final_v) ? vref - final_v : final_v - vref;
    if (ready !== 1'b0) begin
      ready_on = 1'b1;
      if (error > ERROR_V) begin
        ready_bad = 1'b1;
        if (error > worst_v) worst_v = error;
      end
    end else close_interval();
  end

  // SEQUENCE STEPS
  task automatic hold_reset(input bit use_pd);
    if (use_pd) pd = 1'b1;
    else rst_n = 1'b0;
    #(RESET_NS);
  endtask

  // release between edges, 20 ns after a rising one
  task automatic release_reset();
    @(posedge clk);
    #20;
    pd = 1'b0;
    rst_n = 1'b1;
    start_log();
  endtask

  task automatic to_edge(input int at_edge);
    while (edges - mark < at_edge) @(posedge clk);
    #20;
  endtask

  // Wait for READY, then judge the wake: kick_edge is the edge on which KICK must rise.
  task automatic judge_wake(input string label, input int kick_edge);
    int limit;
    limit = 2 * wake_edges;
    while (rise[READY_BIT] < 0 && edges - mark < limit) @(posedge clk);
    repeat (HOLD_EDGES) @(posedge clk);
    #2;
    check(rise[READY_BIT] >= 0, $sformatf("%s: READY rises (none in %0d edges)", label, limit));
    check(rise[KICK_BIT] == kick_edge, $sformatf("%s: KICK rises on edge %0d, expected %0d", label, rise[KICK_BIT], kick_edge));
    check(fall[KICK_BIT] - rise[KICK_BIT] == n_kick, $sformatf("%s: KICK high %0d cycles, N_KICK %0d", label, fall[KICK_BIT] - rise[KICK_BIT], n_kick));
    check(fall[KICK_BIT] - rise[FC_BIT] == 1, $sformatf("%s: FC rises %0d cycles before KICK falls, expected 1", label, fall[KICK_BIT] - rise[FC_BIT]));
    check(fall[FC_BIT] - fall[KICK_BIT] == n_fc, $sformatf("%s: FC high %0d cycles after KICK, N_FC %0d", label, fall[FC_BIT] - fall[KICK_BIT], n_fc));
    check(rise[READY_BIT] - fall[FC_BIT] == n_settle, $sformatf("%s: READY %0d cycles after FC falls, N_SETTLE %0d", label, rise[READY_BIT] - fall[FC_BIT], n_settle));
    check(stray == 0, $sformatf("%s: %0d other output changes", label, stray));
    check(outputs() === 3'b001, $sformatf("%s: outputs %b after the wake, expected 001", label, outputs()));
  endtask

  task automatic wake(input string label);
    release_reset();
    judge_wake(label, SYNC_STAGES + 1);
  endtask

  // Edge after release on which the wake sits in a phase, with the state code found there.
  task automatic phase_edge(input int phase, output int at_edge, output int code, output string name);
    case (phase)
      0: begin at_edge = 1; code = IDLE; name = "first synchroniser flop"; end
      1: begin at_edge = 2; code = IDLE; name = "IDLE"; end
      2: begin at_edge = SYNC_STAGES + 1 + n_kick / 2; code = KICKING; name = "KICKING"; end
      3: begin at_edge = SYNC_STAGES + 1 + n_kick + n_fc / 2; code = CHARGING; name = "CHARGING"; end
      4: begin at_edge = SYNC_STAGES + 1 + n_kick + n_fc + n_settle / 2; code = SETTLING; name = "SETTLING"; end
      default: begin at_edge = wake_edges + 5; code = DONE; name = "DONE"; end
    endcase
  endtask

  task automatic check_phase(input string label, input int code, input int phase);
    check(int'(dut.seq.state) == code, $sformatf("%s: state %0d, expected %0d", label, dut.seq.state, code));
    if (phase == 0) check(dut.seq.sync_first === 1'b1 && dut.seq.run === 1'b0, $sformatf("%s: synchroniser %b%b, expected 10", label, dut.seq.sync_first, dut.seq.run));
    if (phase == 1) check(dut.seq.run === 1'b1, $sformatf("%s: synchroniser not through", label));
  endtask

  // PD OR RST_N IN A PHASE
  task automatic interrupt(input bit use_pd, input int phase);
    int at_edge;
    int code;
    int edges_before;
    int changes;
    string name;
    string label;
    phase_edge(phase, at_edge, code, name);
    // a string ternary pads the shorter name in Icarus
    if (use_pd) label = {"PD in ", name};
    else label = {"RST_N in ", name};
    hold_reset(1'b1);
    release_reset();
    to_edge(at_edge);
    check_phase(label, code, phase);

    edges_before = edges;
    if (use_pd) pd = 1'b1;
    else rst_n = 1'b0;
    #1;
    check(edges == edges_before && outputs() === 3'b000,
          $sformatf("%s: outputs %b 1 ns after, %0d edges, expected 000 and none", label, outputs(), edges - edges_before));
    check(int'(dut.seq.state) == IDLE && dut.seq.run === 1'b0, $sformatf("%s: state and synchroniser not cleared", label));

    changes = output_changes;
    #(RESET_NS);
    check(output_changes == changes && outputs() === 3'b000, $sformatf("%s: outputs moved while held", label));
    wake($sformatf("wake after %s", label));
  endtask

  // CLOCK STOPPED IN A PHASE
  task automatic stop_clock(input int phase);
    int at_edge;
    int code;
    int edges_before;
    int changes;
    logic [2:0] held;
    string name;
    string label;
    phase_edge(phase, at_edge, code, name);
    label = $sformatf("clock stopped in %s", name);
    hold_reset(1'b1);
    release_reset();
    to_edge(at_edge);
    check_phase(label, code, phase);

    clock_on = 1'b0;
    wait (clk === 1'b0);
    edges_before = edges;
    changes = output_changes;
    held = outputs();
    #(STOP_NS);
    check(edges == edges_before, $sformatf("%s: the clock ran", label));
    check(output_changes == changes && outputs() === held, $sformatf("%s: outputs %b moved to %b", label, held, outputs()));
    clock_on = 1'b1;
    judge_wake(label, SYNC_STAGES + 1);
  endtask

  // ILLEGAL STATE CODE
  // Icarus refuses to cast an integer to the RTL's enum through the hierarchy, so the code is
  // written into the state register one bit at a time, between two edges.
  task automatic illegal(input int phase, input logic [CODE_WIDTH-1:0] bad);
    int at_edge;
    int code;
    string name;
    string label;
    phase_edge(phase, at_edge, code, name);
    label = $sformatf("code %0d in %s", bad, name);
    hold_reset(1'b1);
    release_reset();
    to_edge(at_edge);
    check_phase(label, code, phase);

    dut.seq.state[0] = bad[0];
    dut.seq.state[1] = bad[1];
    dut.seq.state[2] = bad[2];
    #1;
    check(int'(dut.seq.state) == bad, $sformatf("%s: state %0d after the write", label, dut.seq.state));
    @(posedge clk);
    #1;
    check(outputs() === 3'b000 && int'(dut.seq.state) == IDLE,
          $sformatf("%s: outputs %b, state %0d on the next edge, expected 000 and IDLE", label, outputs(), dut.seq.state));

    // the synchroniser stays through, so KICK rises on the edge after IDLE
    #1;
    start_log();
    judge_wake(label, 1);
    check(rise[READY_BIT] >= n_kick + n_fc + n_settle,
          $sformatf("%s: READY low %0d cycles, fewer than KICK, FC and settling (%0d)", label, rise[READY_BIT], n_kick + n_fc + n_settle));
  endtask

  // SETTLING AT ONE SUPPLY AND TEMPERATURE
  // After a long wait in DONE the model's VREF must have reached final_v, which checks the bench's
  // reference itself.
  task automatic settle(input real supply, input real temperature);
    string label;
    label = $sformatf("wake at %0.1f V, %0.0f C", supply, temperature);
    pd = 1'b1;
    vdd = supply;
    temp_c = temperature;
    final_v = dut.vref_dc(temp_c, vdd);
    #(3 * RESET_NS);
    wake(label);
    #100000;
    check(vref - final_v < 1e-4 && final_v - vref < 1e-4,
          $sformatf("%s: VREF %0.5f V after 100 us, reference %0.5f V", label, vref, final_v));
  endtask

  // RUN
  real supplies[3] = '{3.0, 3.3, 3.6};
  real temperatures[5] = '{-40.0, 0.0, 27.0, 85.0, 125.0};
  logic [CODE_WIDTH-1:0] codes[3] = '{3'd5, 3'd6, 3'd7};

  initial begin
    #1;
    n_kick = dut.seq.N_KICK;
    n_fc = dut.seq.N_FC;
    n_settle = dut.seq.N_SETTLE;
    wake_edges = SYNC_STAGES + 1 + n_kick + n_fc + n_settle;
    final_v = dut.vref_dc(temp_c, vdd);
    $display("seq_tb: N_KICK %0d, N_FC %0d, N_SETTLE %0d, READY on edge %0d after release", n_kick, n_fc, n_settle, wake_edges);
    #(2 * RESET_NS);

    for (int s = 0; s < 3; s++)
      for (int t = 0; t < 5; t++) settle(supplies[s], temperatures[t]);

    vdd = 3.3;
    temp_c = 27.0;
    final_v = dut.vref_dc(temp_c, vdd);
    for (int phase = 0; phase < 6; phase++) interrupt(1'b1, phase);
    for (int phase = 0; phase < 6; phase++) interrupt(1'b0, phase);
    for (int phase = 0; phase < 6; phase++) stop_clock(phase);
    for (int phase = 1; phase < 6; phase++)
      for (int c = 0; c < 3; c++) illegal(phase, codes[c]);

    #1000;
    close_interval();
    check(intervals > 0, "READY was never high");
    $display("seq_tb: %0d checks, %0d READY intervals", checks, intervals);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #20_000_000;
    $fatal(1, "seq_tb: still running at 20 ms of simulated time");
  end

endmodule
