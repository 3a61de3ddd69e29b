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
    input  logic seq_swap,
    input  logic seq_chop_en,
    input  logic seq_track2,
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
    output logic swap,
    output logic chop_en,
    output logic track2,
    output logic sample,
    output logic sample2,
    output logic ready
);

  logic en_meta;
  logic switch_on;

  // EN SYNCHRONISER

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {en_sync, en_meta} <= 2'b00;
    else        {en_sync, en_meta} <= {en_meta, en};

  // SWITCH AND LIVE

  // Both flops take levels, not edges, so a short en pulse can never leave the rail on. The switch
  // flop is a kit cell whose Q_N drives the header, which saves an inverter on vddd.
  sg13g2_dfrbp_1 switch_flop (
      .Q      (switch_on),
      .Q_N    (switch_on_b),
      .CLK    (clk),
      .D      (en_sync | live),
      .RESET_B(rst_n)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) live <= 1'b0;
    else        live <= en_sync & switch_on;

  // SEQUENCER CLOCK AND RESET

  // live rises after the clock edge, so the first gated edge comes a whole cycle after the reset
  // is released.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(seq_clk),
      .CLK (clk),
      .GATE(live)
  );

  // A kit cell, so that synthesis cannot fold it into the isolation gates below.
  sg13g2_and2_1 reset_gate (
      .X(seq_rst_n),
      .A(live),
      .B(rst_n)
  );

  // ISOLATION

  // live reaches the gates on two nets, its own and the reset gate's, which carries the same level
  // because rst_n also clears live. Both are ports as well, so the kit's fanout limit of 8 still
  // costs the flow one buffer. sample2 takes the reset gate's net and track2 live, so that synthesis
  // cannot merge their gates into one net with two port names.
  assign pwr      = seq_pwr & live;
  assign cf_vcm   = seq_cf_vcm & live;
  assign cf_sum   = seq_cf_sum & live;
  assign track2   = seq_track2 & live;
  assign track    = seq_track & seq_rst_n;
  assign inj      = seq_inj & seq_rst_n;
  assign in_short = seq_in_short & seq_rst_n;
  assign atb_out  = seq_atb_out & seq_rst_n;
  assign atb_held = seq_atb_held & seq_rst_n;
  assign swap     = seq_swap & seq_rst_n;
  assign chop_en  = seq_chop_en & seq_rst_n;
  assign sample   = seq_sample & seq_rst_n;
  assign sample2  = seq_track2 & seq_rst_n;
  assign ready    = seq_ready & seq_rst_n;

endmodule
