// Always-on control of the sequencer's switched rail, clock, reset and output isolation.
`timescale 1ns / 1ps

module khobridge_power_control (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic seq_pwr,
    input  logic seq_cf_vcm,
    input  logic seq_cf_sum,
    input  logic seq_track,
    input  logic seq_inj,
    input  logic seq_in_short,
    input  logic seq_atb_out,
    input  logic seq_atb_held,
    input  logic seq_sample,
    input  logic seq_ready,
    output logic en_sync,
    output logic seq_clk,
    output logic seq_rst_n,
    output logic switch_on_b,  // header gate, low to conduct
    output logic live,
    output logic pwr,
    output logic cf_vcm,
    output logic cf_sum,
    output logic track,
    output logic inj,
    output logic in_short,
    output logic atb_out,
    output logic atb_held,
    output logic sample,
    output logic ready
);

  logic en_meta;
  logic switch_on;

  // EN SYNCHRONISER

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {en_sync, en_meta} <= 2'b00;
    else        {en_sync, en_meta} <= {en_meta, en};

  // SWITCH AND LIVE

  // Both flops take levels, not edges, so a short en pulse can never leave the rail on.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      switch_on <= 1'b0;
      live      <= 1'b0;
    end else begin
      switch_on <= en_sync | live;
      live      <= en_sync & switch_on;
    end

  assign switch_on_b = ~switch_on;

  // SEQUENCER CLOCK AND RESET

  // live rises after the clock edge, so the first gated edge comes a whole cycle after the reset
  // is released.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(seq_clk),
      .CLK (clk),
      .GATE(live)
  );

  assign seq_rst_n = live & rst_n;

  // ISOLATION

  assign pwr      = seq_pwr & live;
  assign cf_vcm   = seq_cf_vcm & live;
  assign cf_sum   = seq_cf_sum & live;
  assign track    = seq_track & live;
  assign inj      = seq_inj & live;
  assign in_short = seq_in_short & live;
  assign atb_out  = seq_atb_out & live;
  assign atb_held = seq_atb_held & live;
  assign sample   = seq_sample & live;
  assign ready    = seq_ready & live;

endmodule
