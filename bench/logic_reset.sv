// Reset testbench of altzin_cal: four-state flops from power-up, enable low, then two searches.
`timescale 1ns / 1ps

module logic_reset;

  localparam real HALF_PERIOD = 25_000.0;  // 20 kHz bench clock
  localparam int  MAX_EDGES   = 100;  // 2.5 ms at 20 kHz

  logic       clk = 1'b0;
  logic       en;
  logic       dec;
  logic       chop, trk, rst, done, cmp;
  logic [6:0] dac;
  logic [6:0] target;

  int unknown_outputs = 0;
  int reset_errors    = 0;
  int code_errors     = 0;

  altzin_cal dut (.clk, .en, .dec, .chop, .trk, .rst, .done, .cmp, .dac);

  always #(HALF_PERIOD) clk = !clk;

  // BRIDGE STAND-IN
  // The comparator keeps a trial bit while the code stays at or below the target.
  assign dec = (dac <= target);

  // OUTPUT CHECKS
  function automatic int unknown_bits(input logic [11:0] value);
    int count = 0;
    foreach (value[bit_index]) if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample;
    unknown_outputs += unknown_bits({chop, trk, rst, done, cmp, dac});
  endtask

  task automatic check_reset;
    sample();
    if (rst !== 1'b1 || done !== 1'b0 || cmp !== 1'b0 || dac !== 7'd64) reset_errors++;
  endtask

  task automatic calibrate(input logic [6:0] code);
    int edges = 0;
    target = code;
    #(HALF_PERIOD / 2.0) en = 1'b1;
    while (done !== 1'b1 && edges < MAX_EDGES) begin
      @(posedge clk or negedge clk);
      #1 sample();
      edges++;
    end
    if (done !== 1'b1) $fatal(1, "no DONE within %0d clock edges for target %0d", MAX_EDGES, code);
    repeat (4) @(posedge clk) #1 sample();
    if (dac !== code) code_errors++;
  endtask

  // SEQUENCE
  // EN is low from time zero, as the bias holds the logic's enable low until
  // it runs, while every flop starts unknown.
  initial begin
    en     = 1'b0;
    target = 7'd0;
    #1 check_reset();
    repeat (3) @(posedge clk) #1 check_reset();

    calibrate(7'd119);

    // Enable falls in the middle of a phase and resets at once.
    @(posedge clk) #(HALF_PERIOD / 2.0) en = 1'b0;
    #1 check_reset();
    repeat (2) @(negedge clk) #1 check_reset();

    calibrate(7'd7);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_errors = %0d", reset_errors);
    $display("code_errors = %0d", code_errors);
    $finish;
  end

endmodule
