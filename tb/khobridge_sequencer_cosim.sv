// Power control and sequencer behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim hands the first listed node to the most significant bit of each vector.
module khobridge_sequencer_cosim (
    input  logic [6:0] pins_in,  // clk rst_n en tmode0 tmode1 atb_sel bias_good
    output logic [9:0] pins_out  // pwr cf_vcm cf_sum track inj in_short atb_out atb_held sample ready
);

  logic switch_on_b, live;  // inside the logic only; the bench has no header

  khobridge_logic logic_pins (
      .clk        (pins_in[6]),
      .rst_n      (pins_in[5]),
      .en         (pins_in[4]),
      .tmode      ({pins_in[2], pins_in[3]}),
      .atb_sel    (pins_in[1]),
      .bias_good  (pins_in[0]),
      .pwr        (pins_out[9]),
      .cf_vcm     (pins_out[8]),
      .cf_sum     (pins_out[7]),
      .track      (pins_out[6]),
      .inj        (pins_out[5]),
      .in_short   (pins_out[4]),
      .atb_out    (pins_out[3]),
      .atb_held   (pins_out[2]),
      .sample     (pins_out[1]),
      .ready      (pins_out[0]),
      .switch_on_b(switch_on_b),
      .live       (live)
  );

endmodule
