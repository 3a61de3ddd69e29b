// Self-checking testbench of the khobridge power control and sequencer, one scenario a run (+test=NAME).
`timescale 1ns / 1ps

module khobridge_sequencer_tb;

  localparam int PERIOD_NS = 1000;

  // Rising edges from en to ready with bias_good already high: 2 through the synchroniser, switch_on
  // and live, PRECHARGE (one cycle with the bias synchroniser still clear, then 16 counted), GAP, 32 of
  // SETTLE, the first HOLD cycle, and the edge that sets ready.
  localparam int READY_EDGE      = 2 + 2 + 1 + 16 + 1 + 32 + 1 + 1;
  localparam int READY_EDGE_STEP = READY_EDGE + 8;
  localparam int BIAS_TO_GAP     = 2 + 16;  // edges from a bias_good rise in PRECHARGE to GAP

  // The differential mode adds HOLD_A, PRECHARGE2, GAP2 and SETTLE2 before HOLD.
  localparam int READY_EDGE_CHOP      = READY_EDGE + 1 + 6 + 1 + 32;
  localparam int READY_EDGE_CHOP_STEP = READY_EDGE_CHOP + 8;

  // model phases
  localparam int P_SLEEP = 0, P_PRECHARGE = 1, P_GAP = 2, P_SETTLE = 3, P_STEP = 4, P_HOLD_A = 5,
                 P_PRECHARGE2 = 6, P_GAP2 = 7, P_SETTLE2 = 8, P_HOLD = 9;

  // DUT AND MODEL

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [1:0] tmode = 2'b00;
  logic       atb_sel = 1'b0;
  logic       chop = 1'b0;
  logic       bias_good;

  logic [13:0] dut_out, ref_out;
  logic       switch_on_b, live;
  logic       ref_switch_on, ref_live;
  int         ref_phase;

  khobridge_logic dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .tmode    (tmode),
      .atb_sel  (atb_sel),
      .chop     (chop),
      .bias_good(bias_good),
      .pwr      (dut_out[13]),
      .cf_vcm   (dut_out[12]),
      .cf_sum   (dut_out[11]),
      .track    (dut_out[10]),
      .inj      (dut_out[9]),
      .in_short (dut_out[8]),
      .atb_out  (dut_out[7]),
      .atb_held (dut_out[6]),
      .swap     (dut_out[5]),
      .chop_en  (dut_out[4]),
      .track2   (dut_out[3]),
      .sample   (dut_out[2]),
      .sample2  (dut_out[1]),
      .ready    (dut_out[0]),
      .switch_on_b(switch_on_b),
      .live     (live)
  );

  khobridge_sequencer_ref model (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .tmode    (tmode),
      .atb_sel  (atb_sel),
      .chop     (chop),
      .bias_good(bias_good),
      .pwr      (ref_out[13]),
      .cf_vcm   (ref_out[12]),
      .cf_sum   (ref_out[11]),
      .track    (ref_out[10]),
      .inj      (ref_out[9]),
      .in_short (ref_out[8]),
      .atb_out  (ref_out[7]),
      .atb_held (ref_out[6]),
      .swap     (ref_out[5]),
      .chop_en  (ref_out[4]),
      .track2   (ref_out[3]),
      .sample   (ref_out[2]),
      .sample2  (ref_out[1]),
      .ready    (ref_out[0]),
      .switch_on(ref_switch_on),
      .live     (ref_live),
      .phase    (ref_phase)
  );

  wire pwr      = dut_out[13];
  wire cf_vcm   = dut_out[12];
  wire cf_sum   = dut_out[11];
  wire track    = dut_out[10];
  wire inj      = dut_out[9];
  wire in_short = dut_out[8];
  wire atb_out  = dut_out[7];
  wire atb_held = dut_out[6];
  wire swap     = dut_out[5];
  wire chop_en  = dut_out[4];
  wire track2   = dut_out[3];
  wire sample   = dut_out[2];
  wire sample2  = dut_out[1];
  wire ready    = dut_out[0];
  wire en_sync  = dut.en_sync;

  localparam string OUTPUT_ORDER =
      "pwr cf_vcm cf_sum track inj in_short atb_out atb_held swap chop_en track2 sample sample2 ready";

  function automatic string output_name(input int index);
    case (index)
      0: return "pwr";
      1: return "cf_vcm";
      2: return "cf_sum";
      3: return "track";
      4: return "inj";
      5: return "in_short";
      6: return "atb_out";
      7: return "atb_held";
      8: return "swap";
      9: return "chop_en";
      10: return "track2";
      11: return "sample";
      12: return "sample2";
      13: return "ready";
      14: return "switch_on_b";
      default: return "live";
    endcase
  endfunction

  always #(PERIOD_NS / 2) clk = ~clk;

  // BIAS GENERATOR MODEL

  // bias_good follows pwr and the supply with start and stop times, or is forced low.
  logic supply_ok = 1'b1;
  logic bias_kill = 1'b0;
  logic bias_follow = 1'b0;
  logic bias_tied = 1'b0;  // bias_good high before pwr, as on a bench that ties it
  int   bias_rise_ns = 600;
  int   bias_fall_ns = 300;
  int   on_ns = 0, off_ns = 0;

  // Steps fall 3 ns off the clock grid, so the DUT and the model never race a clock edge.
  initial begin
    #3;
    forever begin
      #10;
      if (pwr === 1'b1 && supply_ok) begin
        on_ns  += 10;
        off_ns = 0;
      end else begin
        off_ns += 10;
        on_ns  = 0;
      end
      if (on_ns >= bias_rise_ns) bias_follow = 1'b1;
      if (off_ns >= bias_fall_ns) bias_follow = 1'b0;
    end
  end

  assign bias_good = (bias_follow | bias_tied) & ~bias_kill;

  // CHECKS

  int    failures = 0;
  int    unknown_outputs = 0;
  logic  checking = 1'b0;
  string test_name;
  logic [15:0] unknown_seen = '0;
  wire  [15:0] dut_pins = {dut_out, switch_on_b, live};

  logic chop_seen = 1'b0;  // chop has been high since time 0
  always @(chop) if (chop !== 1'b0) chop_seen = 1'b1;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s at %0t ns: %s", test_name, $time, message);
  endtask

  task automatic expect_true(input logic condition, input string message);
    if (condition !== 1'b1) fail(message);
  endtask

  // Mid-cycle comparison with the model and the properties that hold in every scenario.
  int bias_high_edges = 0;
  always @(posedge clk) bias_high_edges = (bias_good === 1'b1) ? bias_high_edges + 1 : 0;

  always @(negedge clk) begin
    if (checking) begin
      for (int i = 0; i < 16; i++) begin
        if (!(dut_pins[15-i] === 1'b0 || dut_pins[15-i] === 1'b1) && !unknown_seen[i]) begin
          unknown_seen[i] = 1'b1;
          unknown_outputs++;
          fail($sformatf("%s is %b", output_name(i), dut_pins[15-i]));
        end
      end
      if (dut_out !== ref_out)
        fail($sformatf("outputs %b, model %b (%s), model phase %0d", dut_out, ref_out, OUTPUT_ORDER, ref_phase));
      if ({~switch_on_b, live} !== {ref_switch_on, ref_live})
        fail($sformatf("switch_on %b live %b, model %b %b", ~switch_on_b, live, ref_switch_on, ref_live));
      if (cf_vcm && cf_sum) fail("both plate switches closed");
      if (sample !== track) fail("sample differs from track");
      if (sample2 !== track2) fail("sample2 differs from track2");
      if (ready && (track || track2)) fail("ready while tracking");
      if (ready && !pwr) fail("ready while asleep");
      if (chop_en && !pwr) fail("chop_en while asleep");
      if ((swap || track2) && !chop_en) fail("swap or track2 in the single-ended mode");
      if (!chop_seen && (swap || track2 || chop_en)) fail("differential controls with chop never set");
    end
  end

  // SWAP EDGES

  // Outputs move only on rising edges and at reset, so two negative edges in a row span exactly one
  // move. swap may change only next to a parked cycle or into SLEEP, never with a hold edge while
  // awake, and never with cf_sum high on both sides.
  logic [13:0] out_before = '0;
  int swap_moves = 0;
  always @(negedge clk) begin
    if (checking && swap !== out_before[5]) begin
      swap_moves++;
      if (pwr && ((out_before[10] && !track) || (out_before[3] && !track2)))
        fail("swap moved on a hold edge");
      if (out_before[11] && cf_sum) fail("swap moved with cf_sum high on both sides of the edge");
      if (pwr && !out_before[12] && !cf_vcm) fail("swap moved away from a parked cycle");
    end
    out_before = dut_out;
  end

  // ready may rise only over a sample taken with the bias up through the whole wake-up.
  always @(posedge ready) begin
    if (checking && bias_high_edges < 16 + 1 + 32 + 1 + (swap ? 1 + 6 + 1 + 32 : 0))
      fail($sformatf("ready rose with bias_good high for only %0d edges", bias_high_edges));
  end

  // ready must fall within the synchroniser latency of a bias loss.
  int bias_low_edges = 0;
  always @(posedge clk) begin
    bias_low_edges = (bias_good === 1'b0) ? bias_low_edges + 1 : 0;
    #1;
    if (checking && ready && bias_low_edges > 3)
      fail($sformatf("ready still high %0d edges after bias_good fell", bias_low_edges));
  end

  // The rail must be off two edges after en_sync falls, whatever state the sequencer is in.
  int en_low_edges = 0;  // negative clock edges since en_sync was last seen high
  int rail_checks = 0;
  always @(negedge clk) begin
    en_low_edges = (en_sync === 1'b0) ? en_low_edges + 1 : 0;
    if (checking && en_low_edges >= 2 && live !== 1'b0)
      fail($sformatf("live is %b one edge after en_sync fell", live));
    if (checking && en_low_edges == 3) begin
      rail_checks++;
      if (live !== 1'b0 || switch_on_b !== 1'b1)
        fail($sformatf("live %b, switch_on %b two edges after en_sync fell", live, ~switch_on_b));
    end
  end

  // Checked at every change, not at edges, and read 1 ps late so that the zero-delay gates of the
  // same time step have settled.
  always @(dut_out or live or switch_on_b or dut.seq_rst_n) begin
    #0.001;
    if (checking) begin
      if (live !== 1'b1 && dut_out !== 14'b0)
        fail($sformatf("outputs %b while live is %b", dut_out, live));
      if (live === 1'b1 && switch_on_b !== 1'b0) fail("live while the header is off");
      if (dut.seq_rst_n !== 1'b0 && live !== 1'b1)
        fail($sformatf("sequencer reset is %b while live is %b", dut.seq_rst_n, live));
    end
  end

  // The gated clock may pulse only on edges that follow a low phase with live set.
  logic live_when_low = 1'b0;
  always @(negedge clk) live_when_low = live;
  always @(posedge dut.seq_clk)
    if (checking && live_when_low !== 1'b1) fail("sequencer clock edge while live was low");

  // RAIL MODEL

  // While live is low the sequencer's rail is off or still rising, so its outputs are taken as unknown
  // and only the isolation keeps the pins at 0.
  always @(live)
    if (live !== 1'b1) begin
      force dut.seq_pwr      = 1'bx;
      force dut.seq_cf_vcm   = 1'bx;
      force dut.seq_cf_sum   = 1'bx;
      force dut.seq_track    = 1'bx;
      force dut.seq_inj      = 1'bx;
      force dut.seq_in_short = 1'bx;
      force dut.seq_atb_out  = 1'bx;
      force dut.seq_atb_held = 1'bx;
      force dut.seq_swap     = 1'bx;
      force dut.seq_chop_en  = 1'bx;
      force dut.seq_track2   = 1'bx;
      force dut.seq_sample   = 1'bx;
      force dut.seq_ready    = 1'bx;
    end else begin
      release dut.seq_pwr;
      release dut.seq_cf_vcm;
      release dut.seq_cf_sum;
      release dut.seq_track;
      release dut.seq_inj;
      release dut.seq_in_short;
      release dut.seq_atb_out;
      release dut.seq_atb_held;
      release dut.seq_swap;
      release dut.seq_chop_en;
      release dut.seq_track2;
      release dut.seq_sample;
      release dut.seq_ready;
    end

  // HELPERS

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Moves to a point in the cycle, 0 to 999 ns after a rising edge.
  task automatic to_phase(input int offset_ns);
    @(posedge clk);
    #(offset_ns);
  endtask

  task automatic start(input logic [1:0] mode, input logic select, input logic chopped = 1'b0);
    tmode   = mode;
    atb_sel = select;
    chop    = chopped;
    en      = 1'b0;
    rst_n   = 1'b0;
    edges(3);
    to_phase(200);
    rst_n    = 1'b1;
    checking = 1'b1;
    edges(4);
  endtask

  // Raises en and returns the number of rising edges, counting the first after en, up to ready.
  task automatic wake(input int offset_ns, input int limit, output int ready_edge);
    to_phase(offset_ns);
    en = 1'b1;
    ready_edge = 0;
    for (int n = 1; n <= limit; n++) begin
      edges(1);
      if (ready === 1'b1) begin
        ready_edge = n;
        break;
      end
    end
  endtask

  task automatic sleep_and_check();
    to_phase(300);
    en = 1'b0;
    edges(3);
    expect_true(dut_out === 14'b0, $sformatf("outputs %b three edges after en fell", dut_out));
    edges(1);
    expect_true(!live && switch_on_b, $sformatf("live %b, switch_on_b %b four edges after en fell", live,
                                                switch_on_b));
  endtask

  // Counts cycles of each output pattern through one wake-up.
  task automatic profile(output int precharge, output int gap, output int settle, output int step_cycles);
    precharge = 0;
    gap = 0;
    settle = 0;
    step_cycles = 0;
    while (!ready) begin
      @(negedge clk);
      if (pwr && cf_vcm && track && !cf_sum) precharge++;
      if (pwr && !cf_vcm && track && !cf_sum) gap++;
      if (pwr && cf_sum && track && !inj) settle++;
      if (pwr && cf_sum && track && inj) step_cycles++;
    end
  endtask

  // SCENARIOS

  task automatic test_reset();
    // Inputs and state start unknown, and the reset alone must make every output known.
    en        = 1'bx;
    tmode     = 2'bxx;
    atb_sel   = 1'bx;
    rst_n     = 1'bx;
    #1700;
    rst_n = 1'b0;
    #1;
    for (int i = 0; i < 16; i++)
      if (!(dut_pins[15-i] === 1'b0 || dut_pins[15-i] === 1'b1)) begin
        unknown_outputs++;
        fail($sformatf("%s is %b during reset", output_name(i), dut_pins[15-i]));
        unknown_seen[i] = 1'b1;
      end
    en      = 1'b0;
    tmode   = 2'b00;
    atb_sel = 1'b0;
    edges(2);
    to_phase(400);
    rst_n    = 1'b1;
    checking = 1'b1;
    edges(20);
    expect_true(dut_out === 14'b0, "outputs not in the sleep state after reset");

    // Reset in the middle of HOLD clears everything at once.
    begin
      int n;
      bias_tied = 1'b1;
      wake(100, 80, n);
      expect_true(n == READY_EDGE, $sformatf("ready after %0d edges", n));
      to_phase(250);
      checking = 1'b0;
      rst_n    = 1'b0;
      #1;
      expect_true(dut_out === 14'b0, $sformatf("outputs %b 1 ns into reset", dut_out));
      expect_true(!live && switch_on_b, "rail still on 1 ns into reset");
      en = 1'b0;
      to_phase(600);
      rst_n    = 1'b1;
      checking = 1'b1;
      edges(5);
      expect_true(dut_out === 14'b0, "outputs not asleep after the second reset");
      bias_tied = 1'b0;
    end
  endtask

  task automatic test_timeline();
    int n, precharge, gap, settle, step_cycles;
    start(2'b00, 1'b0);
    for (int k = 0; k < 10; k++) begin
      int offset = (k % 5 == 0) ? 5 : (k % 5 == 4) ? 995 : 250 * (k % 5);
      int late = (k < 5) ? 0 : 1;  // a bias that starts with pwr is seen one cycle later
      bias_tied    = (k < 5);
      bias_rise_ns = 20;
      to_phase(offset);
      en = 1'b1;
      profile(precharge, gap, settle, step_cycles);
      expect_true(precharge == 17 + late, $sformatf("PRECHARGE lasted %0d cycles", precharge));
      expect_true(gap == 1, $sformatf("GAP lasted %0d cycles", gap));
      expect_true(settle == 32, $sformatf("SETTLE lasted %0d cycles", settle));
      expect_true(step_cycles == 0, "STEP in normal mode");
      expect_true(!inj && !in_short && !atb_out && !atb_held, "test controls set in mode 00");
      edges(40);
      expect_true(ready && pwr && cf_sum && !track, "HOLD pattern lost");
      sleep_and_check();
      edges(5);
      wake(offset, 80, n);
      expect_true(n == READY_EDGE + late, $sformatf("ready after %0d edges with en at +%0d ns, %0d expected",
                                                    n, offset, READY_EDGE + late));
      sleep_and_check();
      edges(5);
    end
    bias_tied = 1'b0;
  endtask

  task automatic test_step();
    int n, precharge, gap, settle, step_cycles;
    start(2'b10, 1'b1);
    bias_tied = 1'b1;
    to_phase(300);
    en = 1'b1;
    profile(precharge, gap, settle, step_cycles);
    expect_true(precharge == 17 && gap == 1 && settle == 32,
                $sformatf("timeline %0d/%0d/%0d", precharge, gap, settle));
    expect_true(step_cycles == 8, $sformatf("STEP lasted %0d cycles", step_cycles));
    for (int i = 0; i < 100; i++) begin
      @(negedge clk);
      expect_true(inj && cf_sum && !track && ready, "inj or HOLD pattern lost in HOLD");
    end
    expect_true(atb_held && !atb_out && !in_short, "mux controls wrong in mode 10, atb_sel 1");
    to_phase(300);
    en = 1'b0;
    // inj must stay up until the edge that turns pwr off.
    while (pwr) begin
      @(negedge clk);
      if (pwr) expect_true(inj, "inj fell before SLEEP");
    end
    expect_true(!inj, "inj still high in SLEEP");
    edges(5);
    wake(700, 90, n);
    expect_true(n == READY_EDGE_STEP, $sformatf("ready after %0d edges in step mode", n));
    sleep_and_check();
    bias_tied = 1'b0;
  endtask

  task automatic test_pins();
    logic [2:0] expected;
    bias_rise_ns = 20;
    start(2'b00, 1'b0);
    for (int code = 0; code < 8; code++) begin
      logic [1:0] mode;
      logic select;
      mode   = code[2:1];
      select = code[0];
      tmode   = mode;
      atb_sel = select;
      expected[2] = (mode == 2'b01);
      expected[1] = (mode != 2'b00) && !select;
      expected[0] = (mode != 2'b00) && select;
      to_phase(450);
      en = 1'b1;
      edges(5);  // through the synchroniser and the rail switch into PRECHARGE
      for (int i = 0; i < 90; i++) begin
        #(137 + (i * 53) % 700);
        {tmode, atb_sel} = (code + 1 + i) % 8;
        @(negedge clk);
        expect_true({in_short, atb_out, atb_held} === expected,
                    $sformatf("test controls %b, %b expected, pins at %b", {in_short, atb_out, atb_held},
                              expected, {tmode, atb_sel}));
      end
      expect_true(ready, "no ready while the pins moved");
      tmode   = mode;
      atb_sel = select;
      sleep_and_check();
      edges(3);
    end
  endtask

  task automatic test_bias_late();
    int edges_after_bias, rise_edge, gap_edge, n;
    start(2'b00, 1'b0);
    bias_rise_ns = 2000;
    supply_ok    = 1'b0;
    to_phase(100);
    en = 1'b1;
    // vdda arrives 40 us after en
    #40000;
    supply_ok = 1'b1;
    wait (bias_good === 1'b1);
    n = 0;
    while (cf_vcm) begin
      @(posedge clk);
      n++;
      #1;
      expect_true(!ready, "ready during PRECHARGE");
    end
    expect_true(n == BIAS_TO_GAP, $sformatf("PRECHARGE ended %0d edges after bias_good rose, %0d expected",
                                            n, BIAS_TO_GAP));
    edges(34);
    expect_true(ready, "no ready after a late bias");

    // bias_good that never comes: PRECHARGE forever, never ready
    sleep_and_check();
    supply_ok = 1'b0;
    edges(5);
    to_phase(100);
    en = 1'b1;
    for (int i = 0; i < 300; i++) begin
      @(negedge clk);
      if (i > 5) expect_true(pwr && cf_vcm && !ready, "left PRECHARGE without bias_good");
    end
    sleep_and_check();
    supply_ok = 1'b1;
  endtask

  // Drops bias_good for a few cycles once the model reaches the given phase, plus a delay.
  task automatic drop_in(input int target, input int mode, input int delay_cycles, input int low_cycles);
    int n, lost_edge;
    logic saw_sleep;
    start(mode[1:0], 1'b0);
    bias_rise_ns = 1500;
    bias_fall_ns = 300;
    to_phase(100);
    en = 1'b1;
    // Wait for the phase in which the synchronised bias_good is to read 0.
    while (ref_phase != target) @(negedge clk);
    if (delay_cycles > 0) edges(delay_cycles);
    to_phase(300);
    bias_kill = 1'b1;
    saw_sleep = 1'b0;
    for (int i = 0; i < low_cycles; i++) begin
      @(negedge clk);
      if (!pwr) saw_sleep = 1'b1;
    end
    bias_kill = 1'b0;
    if (target == P_PRECHARGE)
      expect_true(!saw_sleep, "bias loss in PRECHARGE went to SLEEP");
    else
      expect_true(saw_sleep, $sformatf("bias loss in phase %0d did not reach SLEEP", target));
    // The machine wakes again by itself, with a full PRECHARGE after the bias returns.
    wake(0, 120, n);
    expect_true(ready, $sformatf("no ready after a bias loss in phase %0d", target));
    sleep_and_check();
  endtask

  task automatic test_bias_drop();
    // GAP is one cycle long, so the loss is timed from the PRECHARGE cycle two edges before it.
    drop_in(P_PRECHARGE, 0, 3, 5);     // early
    drop_in(P_PRECHARGE, 0, 12, 1);    // late
    begin
      start(2'b00, 1'b0);
      bias_rise_ns = 20;
      to_phase(100);
      en = 1'b1;
      while (!(ref_phase == P_PRECHARGE && model.good_cycles == 13)) @(negedge clk);
      to_phase(300);
      bias_kill = 1'b1;
      repeat (3) @(negedge clk);
      expect_true(!cf_vcm && !cf_sum && track, "the loss was not seen in GAP");
      @(negedge clk);
      expect_true(dut_out === 14'b0, $sformatf("bias loss in GAP left %b", dut_out));
      bias_kill = 1'b0;
      sleep_and_check();
    end
    drop_in(P_SETTLE, 0, 0, 4);        // first cycles
    drop_in(P_SETTLE, 0, 25, 4);       // late
    drop_in(P_STEP, 2, 2, 4);
    drop_in(P_HOLD, 0, 0, 4);          // before ready
    drop_in(P_HOLD, 0, 20, 4);         // with ready
    drop_in(P_HOLD, 2, 20, 4);         // in step mode
  endtask

  task automatic test_rewake();
    int rise_ns[2] = '{600, 5500};
    int fall_ns[2] = '{300, 3000};
    int gap_ns[3] = '{1300, 3000, 12000};
    start(2'b00, 1'b0);
    foreach (rise_ns[r])
      foreach (fall_ns[f])
        foreach (gap_ns[g]) begin
          int n, wakes;
          logic previous;
          bias_rise_ns = rise_ns[r];
          bias_fall_ns = fall_ns[f];
          wake(100, 80 + rise_ns[r] / PERIOD_NS, n);
          expect_true(n > 0, $sformatf("no ready on the first wake-up (rise %0d ns)", rise_ns[r]));
          edges(10);
          to_phase(700);
          en = 1'b0;
          #(gap_ns[g]);
          en = 1'b1;
          // A low en longer than a cycle always reaches SLEEP.
          for (n = 0; n < 5 && pwr; n++) @(negedge clk);
          expect_true(!pwr, $sformatf("en low for %0d ns did not reach SLEEP", gap_ns[g]));

          // count PRECHARGE entries until ready; more than one means a loop
          wakes = 0;
          previous = pwr;
          for (n = 0; n < 300 && !ready; n++) begin
            @(negedge clk);
            if (pwr && !previous) wakes++;
            previous = pwr;
          end
          expect_true(wakes <= 1, $sformatf("%0d wake-ups for one en (gap %0d ns, rise %0d, fall %0d)",
                                            wakes, gap_ns[g], rise_ns[r], fall_ns[f]));
          expect_true(ready, $sformatf("hang after en low %0d ns, rise %0d ns, fall %0d ns",
                                       gap_ns[g], rise_ns[r], fall_ns[f]));
          for (int i = 0; i < 200; i++) begin
            @(negedge clk);
            expect_true(ready, $sformatf("ready lost while awake (gap %0d ns, rise %0d, fall %0d)",
                                         gap_ns[g], rise_ns[r], fall_ns[f]));
          end
          sleep_and_check();
          edges(8);
        end
  endtask

  // Counts cycles with switch_on, live and pwr high after an en pulse, until the rail is off again.
  task automatic count_rail(output int switch_cycles, output int live_cycles, output int pwr_cycles);
    switch_cycles = 0;
    live_cycles = 0;
    pwr_cycles = 0;
    for (int i = 0; i < 12; i++) begin
      @(negedge clk);
      if (!switch_on_b) switch_cycles++;
      if (live) live_cycles++;
      if (pwr) pwr_cycles++;
    end
  endtask

  task automatic test_pulse();
    int offsets[3] = '{5, 500, 995};
    start(2'b00, 1'b0);
    bias_tied = 1'b1;
    for (int width = 1; width <= 3; width++)
      foreach (offsets[k]) begin
        int n, switch_cycles, live_cycles, pwr_cycles;
        int checks_before;
        checks_before = rail_checks;
        to_phase(offsets[k]);
        fork
          begin
            en = 1'b1;
            #(width * PERIOD_NS);
            en = 1'b0;
          end
          count_rail(switch_cycles, live_cycles, pwr_cycles);
        join
        // en_sync stays high for exactly the pulse width
        expect_true(switch_cycles == ((width == 1) ? 1 : width + 1),
                    $sformatf("switch_on high %0d cycles for a %0d-cycle en", switch_cycles, width));
        expect_true(live_cycles == width - 1,
                    $sformatf("live high %0d cycles for a %0d-cycle en", live_cycles, width));
        expect_true(pwr_cycles == ((width < 2) ? 0 : width - 2),
                    $sformatf("pwr high %0d cycles for a %0d-cycle en", pwr_cycles, width));
        expect_true(rail_checks == checks_before + 1, "the rail was not checked after en_sync fell");
        expect_true(!live && switch_on_b && dut_out === 14'b0, "rail or outputs left on after a pulse");

        // a whole wake-up afterwards
        wake(offsets[k], 80, n);
        expect_true(n == READY_EDGE, $sformatf("ready after %0d edges following a %0d-cycle pulse", n, width));
        sleep_and_check();
        edges(2);
      end
    bias_tied = 1'b0;
  endtask

  // en falls a few ns either side of the edges that set en_sync, switch_on and live.
  task automatic test_switch_edge();
    int edge_index[3] = '{2, 3, 4};   // rising edges after en: en_sync, switch_on, live
    int skew_ns[4] = '{-5, -1, 1, 5};
    start(2'b00, 1'b0);
    bias_tied = 1'b1;
    foreach (edge_index[e])
      foreach (skew_ns[s]) begin
        int n, switch_cycles, live_cycles, pwr_cycles;
        to_phase(500);
        en = 1'b1;
        #(edge_index[e] * PERIOD_NS - 500 + skew_ns[s]);
        en = 1'b0;
        count_rail(switch_cycles, live_cycles, pwr_cycles);
        expect_true(!live && switch_on_b && dut_out === 14'b0,
                    $sformatf("rail or outputs left on, en fell %0d ns from edge %0d", skew_ns[s], edge_index[e]));
        wake(300, 80, n);
        expect_true(n == READY_EDGE, $sformatf("ready after %0d edges", n));
        sleep_and_check();
        edges(2);
      end
    bias_tied = 1'b0;
  endtask

  // The sequencer phase in the last cycle before live falls, as the model has it.
  int phase_before_sleep = -1;
  int phase_last = -1;
  logic live_last = 1'b0;
  int phase_left = -1;  // the same for the sequencer's own return to SLEEP with the rail on
  always @(negedge clk) begin
    if (live_last && !ref_live) phase_before_sleep = phase_last;
    if (ref_live && phase_last != P_SLEEP && ref_phase == P_SLEEP) phase_left = phase_last;
    phase_last = ref_phase;
    live_last  = ref_live;
  end

  localparam int ANY = -1;

  function automatic int ready_edge_of(input int mode, input logic chopped);
    if (chopped) return (mode == 2) ? READY_EDGE_CHOP_STEP : READY_EDGE_CHOP;
    return (mode == 2) ? READY_EDGE_STEP : READY_EDGE;
  endfunction

  // True once the model shows the trigger: a phase with its cycle count (ANY for none), counted in
  // good cycles in PRECHARGE.
  function automatic logic at_trigger(input int trigger, input int count);
    return ref_live && ref_phase == trigger &&
           (count == ANY || (trigger == P_PRECHARGE ? model.good_cycles : model.phase_cycles) == count);
  endfunction

  // Drops en once the model shows the trigger, or in the cycle with en_sync high and switch_on still
  // low (trigger ANY). The drop is seen two cycles later.
  task automatic drop_in_phase(input int target, input int mode, input int trigger, input int count,
                               input logic chopped = 1'b0);
    int n;
    start(mode[1:0], 1'b0, chopped);
    bias_tied = 1'b1;
    to_phase(100);
    en = 1'b1;
    phase_before_sleep = -1;
    forever begin
      @(negedge clk);
      if (trigger == ANY && model.en_stage[1] && !ref_switch_on) break;
      if (trigger != ANY && at_trigger(trigger, count)) break;
    end
    #100;
    en = 1'b0;
    edges(4);
    expect_true(phase_before_sleep == target,
                $sformatf("live fell from phase %0d, %0d intended", phase_before_sleep, target));
    expect_true(!live && switch_on_b && dut_out === 14'b0, $sformatf("rail or outputs on after a drop in phase %0d",
                                                                     target));
    edges(2);
    wake(300, 120, n);
    expect_true(n == ready_edge_of(mode, chopped),
                $sformatf("ready after %0d edges following a drop in phase %0d", n, target));
    sleep_and_check();
    bias_tied = 1'b0;
  endtask

  task automatic test_drop();
    drop_in_phase(P_SLEEP, 0, ANY, ANY);               // after reset release
    drop_in_phase(P_PRECHARGE, 0, P_PRECHARGE, 0);     // early
    drop_in_phase(P_PRECHARGE, 0, P_PRECHARGE, 12);    // late
    drop_in_phase(P_GAP, 0, P_PRECHARGE, 14);
    drop_in_phase(P_SETTLE, 0, P_SETTLE, 0);
    drop_in_phase(P_SETTLE, 0, P_SETTLE, 28);          // late
    drop_in_phase(P_STEP, 2, P_STEP, 1);
    drop_in_phase(P_HOLD, 0, P_HOLD, 0);               // before ready
    drop_in_phase(P_HOLD, 0, P_HOLD, 30);              // with ready
    drop_in_phase(P_HOLD, 2, P_HOLD, 30);              // in step mode
  endtask

  // Asserts rst_n now, checks everything off at once, and wakes again after the release.
  task automatic reset_and_check(input int low_cycles, input logic en_after, input int ready_edge);
    int n;
    rst_n = 1'b0;
    #1;
    expect_true(dut_out === 14'b0 && !live && switch_on_b && !en_sync && dut.seq_rst_n === 1'b0,
                $sformatf("outputs %b, live %b, switch_on_b %b 1 ns into reset", dut_out, live, switch_on_b));
    en = en_after;
    edges(low_cycles);
    to_phase(200);
    rst_n = 1'b1;
    edges(3);
    expect_true(dut_out === 14'b0 && !live, "awake three edges after reset");
    if (en_after) begin
      // released with en high: the whole timeline from the release
      for (n = 3; n < 120 && !ready; n++) edges(1);
      expect_true(n == ready_edge, $sformatf("ready %0d edges after the reset release, %0d expected", n, ready_edge));
      sleep_and_check();
    end else begin
      edges(5);
      expect_true(dut_out === 14'b0 && !live && switch_on_b, "rail on after reset without en");
    end
    edges(2);
  endtask

  task automatic test_reset_asleep();
    int n;
    start(2'b00, 1'b0);
    bias_tied = 1'b1;
    to_phase(250);
    reset_and_check(2, 1'b0, 0);    // asleep, en low
    to_phase(250);
    reset_and_check(2, 1'b1, READY_EDGE);    // asleep, en rising during reset
    to_phase(750);
    reset_and_check(0, 1'b1, READY_EDGE);    // asleep, one short reset

    // during the switch-on cycle, with the rail rising and live still low
    to_phase(500);
    en = 1'b1;
    edges(2);
    while (!(ref_switch_on && !ref_live)) @(negedge clk);
    expect_true(!switch_on_b && !live, "not in the switch-on cycle");
    reset_and_check(1, 1'b1, READY_EDGE);
    bias_tied = 1'b0;
  endtask

  // Asserts rst_n in the target phase, then once more in HOLD after a wake-up with en low.
  task automatic reset_in(input int target, input int mode, input logic chopped);
    int n;
    start(mode[1:0], 1'b1, chopped);
    bias_tied = 1'b1;
    to_phase(100);
    en = 1'b1;
    while (!(ref_live && ref_phase == target)) @(negedge clk);
    if (target == P_HOLD) edges(10);
    reset_and_check(3, 1'b1, ready_edge_of(mode, chopped));
    wake(100, 120, n);
    expect_true(ready, "no ready before the second reset");
    reset_and_check(1, 1'b0, 0);
    bias_tied = 1'b0;
  endtask

  task automatic test_reset_awake();
    reset_in(P_SLEEP, 0, 1'b0);
    reset_in(P_PRECHARGE, 0, 1'b0);
    reset_in(P_SETTLE, 0, 1'b0);
    reset_in(P_STEP, 2, 1'b0);
    reset_in(P_HOLD, 0, 1'b0);
  endtask

  // DIFFERENTIAL MODE

  // One row of the differential table. chop_en follows pwr, sample and sample2 follow track and
  // track2, and the test controls follow the registered mode.
  function automatic logic [13:0] row(input logic powered, input logic vcm_plate, input logic sum_plate,
                                      input logic tracking, input logic injecting, input logic swapped,
                                      input logic tracking2, input logic done, input logic [1:0] mode,
                                      input logic select);
    logic short_mode, bus;
    short_mode = powered && (mode == 2'b01);
    bus        = powered && (mode != 2'b00);
    return {powered, vcm_plate, sum_plate, tracking, injecting, short_mode, bus && !select, bus && select,
            swapped, powered, tracking2, tracking, tracking2, done};
  endfunction

  // Compares every output in each cycle of one row, and reports the row's first miss. The first row
  // starts at the negative edge on which the caller stands.
  logic row_first;

  task automatic check_row(input string name, input int cycles, input logic [13:0] expected);
    logic missed = 1'b0;
    for (int n = 0; n < cycles; n++) begin
      if (!row_first) @(negedge clk);
      row_first = 1'b0;
      if (dut_out !== expected && !missed) begin
        missed = 1'b1;
        fail($sformatf("%s cycle %0d: outputs %b, table %b (%s)", name, n, dut_out, expected, OUTPUT_ORDER));
      end
    end
  endtask

  // The whole differential timeline from the first cycle with pwr high to 20 cycles into HOLD.
  task automatic chop_table(input logic [1:0] mode, input logic select, input int precharge);
    logic stepped;
    stepped = (mode == 2'b10);
    for (int n = 0; n < 20 && pwr !== 1'b1; n++) @(negedge clk);
    expect_true(pwr, "pwr did not rise");
    row_first = 1'b1;

    //                                    pwr cf_vcm cf_sum track inj      swap track2 ready
    check_row("PRECHARGE", precharge, row(1,  1,     0,     1,    0,       0,   1,     0, mode, select));
    check_row("GAP", 1,               row(1,  0,     0,     1,    0,       0,   1,     0, mode, select));
    check_row("SETTLE", 32,           row(1,  0,     1,     1,    0,       0,   1,     0, mode, select));
    if (stepped)
      check_row("STEP", 8,            row(1,  0,     1,     1,    1,       0,   1,     0, mode, select));
    check_row("HOLD_A", 1,            row(1,  0,     1,     0,    stepped, 0,   1,     0, mode, select));
    check_row("PRECHARGE2", 6,        row(1,  1,     0,     0,    stepped, 1,   1,     0, mode, select));
    check_row("GAP2", 1,              row(1,  0,     0,     0,    stepped, 1,   1,     0, mode, select));
    check_row("SETTLE2", 32,          row(1,  0,     1,     0,    stepped, 1,   1,     0, mode, select));
    check_row("HOLD", 1,              row(1,  0,     1,     0,    stepped, 1,   0,     0, mode, select));
    check_row("HOLD, ready", 20,      row(1,  0,     1,     0,    stepped, 1,   0,     1, mode, select));
  endtask

  task automatic test_chop_timeline();
    int n, moves;
    start(2'b00, 1'b0, 1'b1);
    for (int k = 0; k < 8; k++) begin
      int offset = (k % 4 == 0) ? 5 : (k % 4 == 3) ? 995 : 330 * (k % 4);
      int late = (k >= 4) ? 1 : 0;  // a bias that starts with pwr is seen one cycle later
      logic [1:0] mode;
      mode         = (k % 2) ? 2'b11 : 2'b00;
      tmode        = mode;
      atb_sel      = k[1];
      bias_tied    = (k < 4);
      bias_rise_ns = 20;
      moves        = swap_moves;
      to_phase(offset);
      en = 1'b1;
      chop_table(mode, k[1], 17 + late);
      sleep_and_check();
      expect_true(swap_moves == moves + 2, $sformatf("swap moved %0d times in one wake-up", swap_moves - moves));
      edges(5);
      wake(offset, 120, n);
      expect_true(n == READY_EDGE_CHOP + late, $sformatf("ready after %0d edges with en at +%0d ns, %0d expected",
                                                         n, offset, READY_EDGE_CHOP + late));
      sleep_and_check();
      edges(5);
    end
    bias_tied = 1'b0;
  endtask

  // chop toggles all through a wake-up and HOLD, and the value taken on leaving SLEEP must hold.
  task automatic test_chop_moving();
    logic moving;
    start(2'b00, 1'b0, 1'b0);
    bias_tied = 1'b1;
    for (int k = 0; k < 4; k++) begin
      int n;
      logic chopped;
      chopped = k[0];
      chop    = chopped;
      to_phase(200 + 170 * k);
      en     = 1'b1;
      moving = 1'b1;
      fork
        begin
          while (pwr !== 1'b1) @(negedge clk);
          for (int i = 0; moving; i++) begin
            #(137 + (i * 53 + k * 211) % 700);
            chop = ~chop;
          end
        end
        begin
          if (chopped) begin
            chop_table(2'b00, 1'b0, 17);
          end else begin
            for (n = 0; n < 120 && !ready; n++) begin
              @(negedge clk);
              expect_true(!swap && !track2 && !chop_en, "differential control in the single-ended mode");
            end
            expect_true(ready, "no ready while chop moved");
            for (int i = 0; i < 20; i++) begin
              @(negedge clk);
              expect_true(!swap && !track2 && !chop_en && ready && cf_sum, "HOLD lost while chop moved");
            end
          end
          moving = 1'b0;
        end
      join
      chop = chopped;
      sleep_and_check();
      edges(3);
      // the next wake-up takes the other mode
      chop = ~chopped;
      wake(300, 120, n);
      expect_true(n == (chopped ? READY_EDGE : READY_EDGE_CHOP),
                  $sformatf("ready after %0d edges after chop moved", n));
      sleep_and_check();
      edges(3);
    end
    bias_tied = 1'b0;
  endtask

  task automatic test_chop_step();
    int n;
    start(2'b10, 1'b1, 1'b1);
    bias_tied = 1'b1;
    to_phase(300);
    en = 1'b1;
    chop_table(2'b10, 1'b1, 17);
    to_phase(300);
    en = 1'b0;
    // inj must stay up until the edge that turns pwr off.
    while (pwr) begin
      @(negedge clk);
      if (pwr) expect_true(inj && swap, "inj or swap fell before SLEEP");
    end
    expect_true(!inj && !swap, "inj or swap still high in SLEEP");
    edges(5);
    wake(700, 130, n);
    expect_true(n == READY_EDGE_CHOP_STEP, $sformatf("ready after %0d edges in step mode", n));
    sleep_and_check();
    bias_tied = 1'b0;
  endtask

  task automatic test_chop_short();
    int n;
    start(2'b01, 1'b0, 1'b1);
    bias_tied = 1'b1;
    for (int k = 0; k < 2; k++) begin
      atb_sel = k[0];
      to_phase(600);
      en = 1'b1;
      chop_table(2'b01, k[0], 17);
      sleep_and_check();
      edges(4);
      wake(50, 120, n);
      expect_true(n == READY_EDGE_CHOP, $sformatf("ready after %0d edges in short mode", n));
      sleep_and_check();
      edges(4);
    end
    bias_tied = 1'b0;
  endtask

  task automatic test_chop_drop();
    drop_in_phase(P_HOLD_A, 0, P_SETTLE, 30, 1'b1);
    drop_in_phase(P_HOLD_A, 2, P_STEP, 6, 1'b1);          // after STEP
    drop_in_phase(P_PRECHARGE2, 0, P_SETTLE, 31, 1'b1);   // first cycle
    drop_in_phase(P_PRECHARGE2, 0, P_PRECHARGE2, 3, 1'b1);  // last cycle
    drop_in_phase(P_GAP2, 0, P_PRECHARGE2, 4, 1'b1);
    drop_in_phase(P_SETTLE2, 0, P_SETTLE2, 0, 1'b1);
    drop_in_phase(P_SETTLE2, 0, P_SETTLE2, 28, 1'b1);     // late
    drop_in_phase(P_HOLD, 0, P_SETTLE2, 31, 1'b1);        // before ready
    drop_in_phase(P_HOLD, 0, P_HOLD, 30, 1'b1);           // with ready
    drop_in_phase(P_HOLD, 2, P_HOLD, 30, 1'b1);           // in step mode
  endtask

  // Holds bias_good low from the trigger until the sequencer is back in SLEEP with the rail still on,
  // then lets the bias return with en still high.
  task automatic bias_drop_in(input int target, input int mode, input int trigger, input int count);
    int n;
    start(mode[1:0], 1'b0, 1'b1);
    bias_tied = 1'b1;
    to_phase(100);
    en = 1'b1;
    phase_left = -1;
    while (!at_trigger(trigger, count)) @(negedge clk);
    #100;
    bias_kill = 1'b1;
    edges(3);
    @(negedge clk);
    #1;
    expect_true(phase_left == target, $sformatf("SLEEP came from phase %0d, %0d intended", phase_left, target));
    expect_true(live && dut_out === 14'b0, $sformatf("outputs %b, live %b after a bias loss in phase %0d",
                                                      dut_out, live, target));
    bias_kill = 1'b0;
    for (n = 0; n < 120 && !ready; n++) edges(1);
    expect_true(n == READY_EDGE_CHOP - 4 + ((mode == 2) ? 8 : 0),
                $sformatf("ready %0d edges after the bias returned from a loss in phase %0d", n, target));
    sleep_and_check();
    bias_tied = 1'b0;
  endtask

  task automatic test_chop_bias_drop();
    bias_drop_in(P_HOLD_A, 0, P_SETTLE, 30);
    bias_drop_in(P_HOLD_A, 2, P_STEP, 6);             // after STEP
    bias_drop_in(P_PRECHARGE2, 0, P_SETTLE, 31);      // first cycle
    bias_drop_in(P_PRECHARGE2, 0, P_PRECHARGE2, 3);   // last cycle
    bias_drop_in(P_GAP2, 0, P_PRECHARGE2, 4);
    bias_drop_in(P_SETTLE2, 0, P_SETTLE2, 0);
    bias_drop_in(P_SETTLE2, 0, P_SETTLE2, 28);        // late
    bias_drop_in(P_HOLD, 0, P_HOLD, 2);
    bias_drop_in(P_HOLD, 0, P_HOLD, 20);
    bias_drop_in(P_HOLD, 2, P_HOLD, 20);              // in step mode
  endtask

  task automatic test_chop_reset();
    reset_in(P_SETTLE, 0, 1'b1);
    reset_in(P_HOLD_A, 0, 1'b1);
    reset_in(P_PRECHARGE2, 0, 1'b1);
    reset_in(P_GAP2, 0, 1'b1);
    reset_in(P_SETTLE2, 0, 1'b1);
    reset_in(P_HOLD, 2, 1'b1);
  endtask

  // RUN

  initial begin
    if (!$value$plusargs("test=%s", test_name)) test_name = "timeline";
    if (test_name == "reset") test_reset();
    else if (test_name == "timeline") test_timeline();
    else if (test_name == "step") test_step();
    else if (test_name == "pins") test_pins();
    else if (test_name == "bias_late") test_bias_late();
    else if (test_name == "bias_drop") test_bias_drop();
    else if (test_name == "rewake") test_rewake();
    else if (test_name == "pulse") test_pulse();
    else if (test_name == "switch_edge") test_switch_edge();
    else if (test_name == "drop") test_drop();
    else if (test_name == "reset_asleep") test_reset_asleep();
    else if (test_name == "reset_awake") test_reset_awake();
    else if (test_name == "chop_timeline") test_chop_timeline();
    else if (test_name == "chop_moving") test_chop_moving();
    else if (test_name == "chop_step") test_chop_step();
    else if (test_name == "chop_short") test_chop_short();
    else if (test_name == "chop_drop") test_chop_drop();
    else if (test_name == "chop_bias_drop") test_chop_bias_drop();
    else if (test_name == "chop_reset") test_chop_reset();
    else fail("unknown test");
    checking = 1'b0;
    if (rail_checks == 0) fail("en_sync never fell with the checks on");
    $display("test = %s", test_name);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0) $fatal(1, "%0d failures", failures);
    $finish;
  end

  // A hung scenario is a failure, not a time-out of the runner.
  initial begin
    #50ms;
    fail("scenario did not finish");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $fatal(1, "time limit");
  end

endmodule
