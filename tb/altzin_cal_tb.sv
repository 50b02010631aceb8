// Self-checking testbench of altzin_cal around the real-number CCIA model.
`timescale 1ns / 1ps

module altzin_cal_tb;

  localparam real    HALF_PERIOD = 25_000.0;   // 20 kHz bench clock
  localparam integer MAX_EDGES   = 200;        // CLK edges allowed from EN to DONE
  localparam real    NUDGE       = 1e-6;       // 1 uV either side of a code boundary

  // From EN to DONE: 4 reset, 2 settle, 2 search, 1 re-centring reset, 2 settle
  // and 5 search phases, and DONE rises at the chop edge that ends the last one.
  // RST is high after seven of those edges: the four into reset phases and the one
  // into the first settle phase, whose reset ends at its mid-phase edge, and the
  // same two of the re-centring reset.
  localparam integer CHOP_EDGES  = 17;
  localparam integer RESET_EDGES = 7;

  logic       clk = 1'b0, en = 1'b0;
  logic       chop, trk, rst, done, cmp;
  logic [6:0] dac;
  logic       model_dec, logic_dec, model_chop;
  real        emf = 0.0, source_ohm = 0.0, sensor_farad = 0.0;
  real        oa, out, dem_integral;

  logic   invert_chop = 1'b0;   // puts reset release into the other chop phase
  integer stuck = -1;           // -1: DEC from the model; 0 or 1: DEC held there
  integer failures = 0;
  integer checks = 0;
  real    first_cal_ns = -1.0;
  real    chop_changed = -1.0;
  integer code, expected;

  assign model_chop = chop ^ invert_chop;
  assign logic_dec  = stuck < 0 ? model_dec : stuck[0];

  altzin_cal logic_under_test (.clk, .en, .dec(logic_dec), .chop, .trk, .rst, .done, .cmp, .dac);
  altzin_ccia_model ccia (.chop(model_chop), .trk, .rst, .cmp, .dac, .emf, .source_ohm, .sensor_farad,
                          .dec(model_dec), .oa, .out, .dem_integral);

  always #(HALF_PERIOD) clk = !clk;

  // CHECKS
  task automatic check(input logic good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1e3, what);
    end
  endtask

  // Reset must end at a mid-phase edge, never with a chop edge (design review R1).
  always @(chop) chop_changed = $realtime;

  always @(negedge rst) begin
    real released;
    released = $realtime;
    #1 if (en === 1'b1) check(chop_changed != released && trk === 1'b1,
                             "reset released at a chop edge or outside the track half");
  end

  // SEQUENCE
  // Counted from EN rising: chop edges, those that begin or continue a reset
  // phase, comparator decisions, and the decisions before the re-centring reset.
  integer chop_edges, reset_edges, decisions, decisions_at_recentre;
  integer edges_at_done, resets_at_done, decisions_at_done;

  always @(posedge en) begin
    chop_edges = 0;
    reset_edges = 0;
    decisions = 0;
    decisions_at_recentre = -1;
  end

  always @(chop) if (en === 1'b1 && !$isunknown(chop)) begin
    chop_edges++;
    #1 if (rst === 1'b1) reset_edges++;
  end

  always @(posedge cmp) if (en === 1'b1) decisions++;

  always @(posedge rst) if (en === 1'b1 && decisions > 0) decisions_at_recentre = decisions;

  always @(posedge done) #2 begin
    edges_at_done     = chop_edges;
    resets_at_done    = reset_edges;
    decisions_at_done = decisions;
  end

  // The code that the search must find: the largest whose null lies below the
  // bridge offset, since a residue of zero or less drops the trial bit.
  function automatic integer truncated(input real offset);
    integer c;
    truncated = 0;
    for (c = 0; c < 128; c++) if (offset > ccia.null_volts(c)) truncated = c;
  endfunction

  // One calibration, EN rising a quarter into a CLK period; false if DONE never came.
  task automatic calibrate(input real offset, output logic finished, output real took);
    integer edges = 0;
    real    start;
    emf = offset;
    @(negedge clk) #(HALF_PERIOD / 2.0) en = 1'b1;
    start = $realtime;
    while (done !== 1'b1 && edges < MAX_EDGES) begin
      @(posedge clk or negedge clk);
      edges++;
    end
    finished = done === 1'b1;
    took = $realtime - start;
  endtask

  task automatic disable_logic();
    en = 1'b0;
    #1 check(rst === 1'b1 && done === 1'b0 && dac === 7'd64, "EN low leaves reset, DONE or the mid code");
    repeat (2) @(posedge clk);
  endtask

  // Calibrate and compare with the truncated code and with the first run's timing.
  task automatic expect_code(input real offset, input integer want, input string what);
    logic finished;
    real  took;
    calibrate(offset, finished, took);
    check(finished, $sformatf("%s: no DONE within %0d CLK edges", what, MAX_EDGES));
    if (finished) begin
      repeat (4) @(posedge clk);
      check(dac === want[6:0] && done === 1'b1,
            $sformatf("%s: %.6f mV gave code %0d, expected %0d", what, offset * 1e3, dac, want));
      check(decisions_at_done == 7 && decisions_at_recentre == 2 && resets_at_done == RESET_EDGES
            && edges_at_done == CHOP_EDGES,
            $sformatf("%s: %0d decisions, re-centring after %0d, %0d chop edges of which %0d into reset",
                      what, decisions_at_done, decisions_at_recentre, edges_at_done, resets_at_done));
      if (first_cal_ns < 0) first_cal_ns = took;
      check(took == first_cal_ns, $sformatf("%s: DONE after %.1f us, not %.1f us", what, took / 1e3, first_cal_ns / 1e3));
    end
    disable_logic();
  endtask

  // EN falls mid-phase after the given number of CLK edges, then a full calibration follows.
  task automatic interrupt(input real offset, input integer edges);
    emf = offset;
    @(negedge clk) #(HALF_PERIOD / 2.0) en = 1'b1;
    repeat (edges) @(posedge clk or negedge clk);
    #(HALF_PERIOD / 3.0);
    check(done === 1'b0 && cmp !== 1'bx, "DONE before the search that EN interrupts");
    disable_logic();
    expect_code(offset, truncated(offset), "after EN dropped in a search");
  endtask

  real offsets[] = '{-40e-3, -31.7e-3, -12.345e-3, -0.2e-3, 0.0, 0.2e-3, 3.3e-3, 17.77e-3, 29.9e-3, 40e-3};
  integer boundaries[] = '{1, 2, 31, 32, 63, 64, 65, 96, 126, 127};

  initial begin
    logic finished;
    real  took;
    integer index;

    repeat (2) @(posedge clk);

    // BOTH OFFSET SIGNS, BOTH RELEASE PARITIES
    for (index = 0; index < offsets.size(); index++) begin
      invert_chop = 1'b0;
      expect_code(offsets[index], truncated(offsets[index]), "offset");
      invert_chop = 1'b1;
      expect_code(offsets[index], truncated(offsets[index]), "offset, other release parity");
    end
    invert_chop = 1'b0;

    // EXACT CODE BOUNDARIES
    // At a code's null the residue is zero and the tie goes to the smaller code.
    expect_code(ccia.null_volts(0), 0, "tie at code 0");
    for (index = 0; index < boundaries.size(); index++) begin
      code = boundaries[index];
      expect_code(ccia.null_volts(code), code - 1, $sformatf("tie at code %0d", code));
      expect_code(ccia.null_volts(code) + NUDGE, code, $sformatf("just above code %0d", code));
      expect_code(ccia.null_volts(code) - NUDGE, code - 1, $sformatf("just below code %0d", code));
    end

    // ENDS OF THE RANGE
    expect_code(-45e-3, truncated(-45e-3), "-45 mV");
    expect_code(45e-3, truncated(45e-3), "+45 mV");
    expect_code(-60e-3, 0, "beyond -45 mV");
    expect_code(60e-3, 127, "beyond +45 mV");

    // EN DROPPED IN A SEARCH
    // 36 CLK edges after EN the trial of bit 5 runs, 60 edges after it bit 2.
    interrupt(-12.345e-3, 36);
    interrupt(29.9e-3, 60);

    // DEC STUCK
    stuck = 1;
    expect_code(0.0, 127, "DEC stuck high");
    stuck = 0;
    expect_code(0.0, 0, "DEC stuck low");
    stuck = -1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
