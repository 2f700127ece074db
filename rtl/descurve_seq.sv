// Wake-up sequencer of descurve: after PD falls, KICK, FC from KICK's last cycle, a settling count, then READY.
module descurve_seq #(
    parameter int N_KICK = 16,   // 1.6 us: the OTA's bias lines settle before the VG preset lets go
    parameter int N_FC = 52,
    parameter int N_SETTLE = 8
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic PD,
    output logic KICK,
    output logic FC,
    output logic READY
);

  // COUNTER WIDTH
  localparam int N_MAX = (N_KICK > N_FC) ? ((N_KICK > N_SETTLE) ? N_KICK : N_SETTLE)
                                         : ((N_FC > N_SETTLE) ? N_FC : N_SETTLE);
  localparam int WIDTH = (N_MAX > 1) ? $clog2(N_MAX) : 1;

  localparam logic [WIDTH-1:0] KICK_LAST = WIDTH'(N_KICK - 1);
  localparam logic [WIDTH-1:0] FC_LAST = WIDTH'(N_FC - 1);
  localparam logic [WIDTH-1:0] SETTLE_LAST = WIDTH'(N_SETTLE - 1);

  // STATES
  typedef enum logic [2:0] {
    IDLE,
    KICKING,
    CHARGING,
    SETTLING,
    DONE
  } state_t;

  // ASYNCHRONOUS RESET
  // PD high or RST_N low clears every flop at once
  logic reset_n;
  assign reset_n = RST_N & ~PD;

  // RELEASE SYNCHRONISER
  logic sync_first;
  logic run;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      sync_first <= 1'b0;
      run <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      run <= sync_first;
    end
  end

  // SEQUENCE
  // outputs are flops set with the state, so they never glitch
  // fsm_encoding none: synthesis keeps the binary codes and the illegal-state branch
  (* fsm_encoding = "none" *) state_t state;
  logic [WIDTH-1:0] count;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      count <= '0;
      KICK <= 1'b0;
      FC <= 1'b0;
      READY <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (run) begin
            state <= KICKING;
            count <= KICK_LAST;
            KICK <= 1'b1;
          end
        end
        // FC rises on KICK's last cycle, so the switch across Rf stays closed from KICK to FC's end
        KICKING: begin
          if (count <= WIDTH'(1)) begin
            FC <= 1'b1;
          end
          if (count == '0) begin
            state <= CHARGING;
            count <= FC_LAST;
            KICK <= 1'b0;
          end else begin
            count <= count - 1'b1;
          end
        end
        CHARGING: begin
          if (count == '0) begin
            state <= SETTLING;
            count <= SETTLE_LAST;
            FC <= 1'b0;
          end else begin
            count <= count - 1'b1;
          end
        end
        SETTLING: begin
          if (count == '0) begin
            state <= DONE;
            READY <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end
        DONE: begin
          KICK <= 1'b0;
          FC <= 1'b0;
          READY <= 1'b1;
        end
        // an illegal code restarts the wake with every output low, never READY
        default: begin
          state <= IDLE;
          count <= '0;
          KICK <= 1'b0;
          FC <= 1'b0;
          READY <= 1'b0;
        end
      endcase
    end
  end

endmodule
