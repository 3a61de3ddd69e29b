// Power control and sequencer behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim hands the first listed node to the most significant bit of each vector.
module khobridge_sequencer_cosim (
    input  logic [7:0]  pins_in,  // clk rst_n en tmode0 tmode1 atb_sel chop bias_good
    output logic [13:0] pins_out  // pwr cf_vcm cf_sum track inj in_short atb_out atb_held swap chop_en track2
                                  // sample sample2 ready
);

  logic switch_on_b, live;  // inside the logic only; the bench has no header

  khobridge_logic logic_pins (
      .clk        (pins_in[7]),
      .rst_n      (pins_in[6]),
      .en         (pins_in[5]),
      .tmode      ({pins_in[3], pins_in[4]}),
      .atb_sel    (pins_in[2]),
      .chop       (pins_in[1]),
      .bias_good  (pins_in[0]),
      .pwr        (pins_out[13]),
      .cf_vcm     (pins_out[12]),
      .cf_sum     (pins_out[11]),
      .track      (pins_out[10]),
      .inj        (pins_out[9]),
      .in_short   (pins_out[8]),
      .atb_out    (pins_out[7]),
      .atb_held   (pins_out[6]),
      .swap       (pins_out[5]),
      .chop_en    (pins_out[4]),
      .track2     (pins_out[3]),
      .sample     (pins_out[2]),
      .sample2    (pins_out[1]),
      .ready      (pins_out[0]),
      .switch_on_b(switch_on_b),
      .live       (live)
  );

endmodule
