// Power control and switched sequencer joined on the khobridge logic pins, for simulation.
`timescale 1ns / 1ps

module khobridge_logic (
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
    output logic       switch_on_b,
    output logic       live
);

  logic en_sync, seq_clk, seq_rst_n;
  logic seq_pwr, seq_cf_vcm, seq_cf_sum, seq_track, seq_inj;
  logic seq_in_short, seq_atb_out, seq_atb_held, seq_sample, seq_ready;
  logic seq_swap, seq_chop_en, seq_track2;

  // ALWAYS ON

  khobridge_power_control control (
      .clk         (clk),
      .rst_n       (rst_n),
      .en          (en),
      .seq_pwr     (seq_pwr),
      .seq_cf_vcm  (seq_cf_vcm),
      .seq_cf_sum  (seq_cf_sum),
      .seq_track   (seq_track),
      .seq_inj     (seq_inj),
      .seq_in_short(seq_in_short),
      .seq_atb_out (seq_atb_out),
      .seq_atb_held(seq_atb_held),
      .seq_swap    (seq_swap),
      .seq_chop_en (seq_chop_en),
      .seq_track2  (seq_track2),
      .seq_sample  (seq_sample),
      .seq_ready   (seq_ready),
      .en_sync     (en_sync),
      .seq_clk     (seq_clk),
      .seq_rst_n   (seq_rst_n),
      .switch_on_b (switch_on_b),
      .live        (live),
      .pwr         (pwr),
      .cf_vcm      (cf_vcm),
      .cf_sum      (cf_sum),
      .track       (track),
      .inj         (inj),
      .in_short    (in_short),
      .atb_out     (atb_out),
      .atb_held    (atb_held),
      .swap        (swap),
      .chop_en     (chop_en),
      .track2      (track2),
      .sample      (sample),
      .sample2     (sample2),
      .ready       (ready)
  );

  // SWITCHED RAIL

  khobridge_sequencer sequencer (
      .clk      (seq_clk),
      .rst_n    (seq_rst_n),
      .en_sync  (en_sync),
      .tmode    (tmode),
      .atb_sel  (atb_sel),
      .chop     (chop),
      .bias_good(bias_good),
      .pwr      (seq_pwr),
      .cf_vcm   (seq_cf_vcm),
      .cf_sum   (seq_cf_sum),
      .track    (seq_track),
      .inj      (seq_inj),
      .in_short (seq_in_short),
      .atb_out  (seq_atb_out),
      .atb_held (seq_atb_held),
      .swap     (seq_swap),
      .chop_en  (seq_chop_en),
      .track2   (seq_track2),
      .sample   (seq_sample),
      .ready    (seq_ready)
  );

endmodule
