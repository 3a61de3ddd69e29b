// Cycle model of the khobridge power control and sequencer on the free-running clock.
`timescale 1ns / 1ps

module khobridge_sequencer_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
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
    output logic       sample2,
    output logic       ready,
    output logic       switch_on,
    output logic       live,
    output int         phase
);

  localparam int P_SLEEP = 0, P_PRECHARGE = 1, P_GAP = 2, P_SETTLE = 3, P_STEP = 4, P_HOLD_A = 5,
                 P_PRECHARGE2 = 6, P_GAP2 = 7, P_SETTLE2 = 8, P_HOLD = 9;

  int         next_phase;
  int         phase_cycles;  // cycles spent in the present phase
  int         good_cycles;   // PRECHARGE cycles in a row with the synchronised bias_good high
  logic [1:0] en_stage, bias_stage;
  logic [1:0] mode_held;
  logic       select_held;
  logic       chop_held;
  logic       ready_flag;
  logic       en_seen, bias_seen;
  logic       was_live;

  task automatic clear_sequencer();
    phase        = P_SLEEP;
    phase_cycles = 0;
    good_cycles  = 0;
    bias_stage   = 2'b00;
    mode_held    = 2'b00;
    select_held  = 1'b0;
    chop_held    = 1'b0;
    ready_flag   = 1'b0;
  endtask

  // The sequencer steps only on edges after a cycle with live set, and is held in reset whenever
  // live is clear.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear_sequencer();
      en_stage  = 2'b00;
      switch_on = 1'b0;
      live      = 1'b0;
    end else begin
      en_seen  = en_stage[1];
      was_live = live;

      // power control
      live      = en_seen && switch_on;
      switch_on = en_seen || was_live;
      en_stage  = {en_stage[0], en};

      if (was_live) begin
        bias_seen = bias_stage[1];

        // phase sequence
        next_phase = phase;
        case (phase)
          P_SLEEP:     if (en_seen) next_phase = P_PRECHARGE;
          P_PRECHARGE: if (bias_seen && good_cycles == 15) next_phase = P_GAP;
          P_GAP:       next_phase = P_SETTLE;
          P_SETTLE:
            if (phase_cycles == 31) next_phase = (mode_held == 2'b10) ? P_STEP : chop_held ? P_HOLD_A : P_HOLD;
          P_STEP:       if (phase_cycles == 7) next_phase = chop_held ? P_HOLD_A : P_HOLD;
          P_HOLD_A:     next_phase = P_PRECHARGE2;
          P_PRECHARGE2: if (phase_cycles == 5) next_phase = P_GAP2;
          P_GAP2:       next_phase = P_SETTLE2;
          P_SETTLE2:    if (phase_cycles == 31) next_phase = P_HOLD;
          default:      ;
        endcase
        if (phase >= P_GAP && !bias_seen) next_phase = P_SLEEP;
        if (!en_seen) next_phase = P_SLEEP;

        // counters
        good_cycles  = (phase == P_PRECHARGE && bias_seen && next_phase == P_PRECHARGE) ? good_cycles + 1 : 0;
        phase_cycles = (next_phase == phase) ? phase_cycles + 1 : 0;
        ready_flag   = (phase == P_HOLD) && (next_phase == P_HOLD);

        // pins taken on the way out of SLEEP
        if (phase == P_SLEEP) begin
          mode_held   = tmode;
          select_held = atb_sel;
          chop_held   = chop;
        end

        // synchroniser
        if (next_phase == P_SLEEP) bias_stage = 2'b00;
        else                       bias_stage = {bias_stage[0], bias_good};

        phase = next_phase;
      end
      if (!live) clear_sequencer();
    end
  end

  // OUTPUTS
  always @* begin
    pwr      = live && (phase != P_SLEEP);
    cf_vcm   = live && (phase == P_PRECHARGE || phase == P_PRECHARGE2);
    cf_sum   = live && (phase == P_SETTLE || phase == P_STEP || phase == P_HOLD_A || phase == P_SETTLE2 ||
                        phase == P_HOLD);
    track    = live && (phase >= P_PRECHARGE) && (phase <= P_STEP);
    inj      = live && ((phase == P_STEP) || (phase >= P_HOLD_A && mode_held == 2'b10));
    in_short = pwr && (mode_held == 2'b01);
    atb_out  = pwr && (mode_held != 2'b00) && !select_held;
    atb_held = pwr && (mode_held != 2'b00) && select_held;
    chop_en  = pwr && chop_held;
    swap     = chop_en && (phase >= P_PRECHARGE2);
    track2   = chop_en && (phase != P_HOLD);
    sample   = track;
    sample2  = track2;
    ready    = live && ready_flag;
  end

endmodule
