// Wake-up and test-mode sequencer of the khobridge bridge front end, on the switched rail.
`timescale 1ns / 1ps

module khobridge_sequencer (
    input  logic       clk,        // gated by the power control
    input  logic       rst_n,      // held low while the rail is off
    input  logic       en_sync,
    input  logic [1:0] tmode,
    input  logic       atb_sel,
    input  logic       chop,
    input  logic       bias_good,
    output logic       pwr,
    output logic       cf_vcm,
    output logic       cf_sum,
    output logic       track,
    output logic       inj,
    output logic       in_short,
    output logic       atb_out,
    output logic       atb_held,
    output logic       swap,
    output logic       chop_en,
    output logic       track2,
    output logic       sample,
    output logic       ready
);

  typedef enum logic [3:0] {
    SLEEP      = 4'd0,
    PRECHARGE  = 4'd1,
    GAP        = 4'd2,
    SETTLE     = 4'd3,
    STEP       = 4'd4,
    HOLD_A     = 4'd5,
    PRECHARGE2 = 4'd6,
    GAP2       = 4'd7,
    SETTLE2    = 4'd8,
    HOLD       = 4'd9
  } state_t;

  localparam logic [4:0] PRECHARGE_LAST  = 5'd15;  // 16 cycles with bias_good
  localparam logic [4:0] SETTLE_LAST     = 5'd31;  // 32 cycles
  localparam logic [4:0] STEP_LAST       = 5'd7;   // 8 cycles
  localparam logic [4:0] PRECHARGE2_LAST = 5'd5;   // 6 cycles, for the phase B slew at slow_cold

  localparam logic [1:0] MODE_NORMAL = 2'b00;
  localparam logic [1:0] MODE_SHORT  = 2'b01;
  localparam logic [1:0] MODE_STEP   = 2'b10;

  state_t     state, state_next;
  logic [4:0] count, count_next;
  logic [1:0] mode, mode_next;
  logic       select, select_next;
  logic       chopped, chopped_next;  // differential mode, taken on leaving SLEEP
  logic       held_next;  // track has fallen
  logic [1:0] bias_meta;
  logic       bias_sync;
  logic       awake_next;

  // BIAS_GOOD SYNCHRONISER

  // Cleared on the edge into SLEEP, so a fresh PRECHARGE always starts from 0.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                   bias_meta <= 2'b00;
    else if (state_next == SLEEP) bias_meta <= 2'b00;
    else                          bias_meta <= {bias_meta[0], bias_good};

  assign bias_sync = bias_meta[1];

  // NEXT STATE

  always_comb begin
    state_next = state;
    count_next = count + 5'd1;

    case (state)
      SLEEP: begin
        count_next = 5'd0;
        if (en_sync) state_next = PRECHARGE;
      end
      PRECHARGE: begin
        if (!bias_sync) begin
          count_next = 5'd0;
        end else if (count == PRECHARGE_LAST) begin
          state_next = GAP;
          count_next = 5'd0;
        end
      end
      GAP: begin
        state_next = SETTLE;
        count_next = 5'd0;
      end
      SETTLE: begin
        if (count == SETTLE_LAST) begin
          if (mode == MODE_STEP) state_next = STEP;
          else if (chopped)      state_next = HOLD_A;
          else                   state_next = HOLD;
          count_next = 5'd0;
        end
      end
      STEP: begin
        if (count == STEP_LAST) begin
          if (chopped) state_next = HOLD_A;
          else         state_next = HOLD;
          count_next = 5'd0;
        end
      end
      HOLD_A: begin
        state_next = PRECHARGE2;
        count_next = 5'd0;
      end
      PRECHARGE2: begin
        if (count == PRECHARGE2_LAST) begin
          state_next = GAP2;
          count_next = 5'd0;
        end
      end
      GAP2: begin
        state_next = SETTLE2;
        count_next = 5'd0;
      end
      SETTLE2: begin
        if (count == SETTLE_LAST) begin
          state_next = HOLD;
          count_next = 5'd0;
        end
      end
      HOLD: begin
        count_next = 5'd0;
      end
      default: begin
        state_next = SLEEP;
        count_next = 5'd0;
      end
    endcase

    // A collapsing bias ends every state after PRECHARGE.
    if (!bias_sync && state != SLEEP && state != PRECHARGE) state_next = SLEEP;
    if (!en_sync) state_next = SLEEP;
    if (state_next == SLEEP) count_next = 5'd0;
  end

  // TEST MODE REGISTER

  // Loaded on every edge in SLEEP, so the value taken on the way out holds until SLEEP.
  assign mode_next    = (state == SLEEP) ? tmode : mode;
  assign select_next  = (state == SLEEP) ? atb_sel : select;
  assign chopped_next = (state == SLEEP) ? chop : chopped;
  assign awake_next   = (state_next != SLEEP);
  assign held_next    = (state_next == HOLD_A) | (state_next == PRECHARGE2) | (state_next == GAP2) |
                        (state_next == SETTLE2) | (state_next == HOLD);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= SLEEP;
      count   <= 5'd0;
      mode    <= MODE_NORMAL;
      select  <= 1'b0;
      chopped <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      mode    <= mode_next;
      select  <= select_next;
      chopped <= chopped_next;
    end

  // OUTPUT REGISTERS

  // Every control leaves a flop, so the switches never see a decoding glitch. swap moves only on
  // the edges into PRECHARGE2 and into SLEEP, away from both hold edges.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pwr      <= 1'b0;
      cf_vcm   <= 1'b0;
      cf_sum   <= 1'b0;
      track    <= 1'b0;
      inj      <= 1'b0;
      in_short <= 1'b0;
      atb_out  <= 1'b0;
      atb_held <= 1'b0;
      swap     <= 1'b0;
      chop_en  <= 1'b0;
      track2   <= 1'b0;
      ready    <= 1'b0;
    end else begin
      pwr      <= awake_next;
      cf_vcm   <= (state_next == PRECHARGE) | (state_next == PRECHARGE2);
      cf_sum   <= (state_next == SETTLE) | (state_next == STEP) | (state_next == HOLD_A) |
                  (state_next == SETTLE2) | (state_next == HOLD);
      track    <= (state_next == PRECHARGE) | (state_next == GAP) | (state_next == SETTLE) |
                  (state_next == STEP);
      inj      <= (state_next == STEP) | ((mode_next == MODE_STEP) & held_next);
      in_short <= awake_next & (mode_next == MODE_SHORT);
      atb_out  <= awake_next & (mode_next != MODE_NORMAL) & ~select_next;
      atb_held <= awake_next & (mode_next != MODE_NORMAL) & select_next;
      swap     <= chopped_next & held_next & (state_next != HOLD_A);
      chop_en  <= chopped_next & awake_next;
      track2   <= chopped_next & awake_next & (state_next != HOLD);
      ready    <= (state == HOLD) & (state_next == HOLD);
    end

  assign sample = track;

endmodule
