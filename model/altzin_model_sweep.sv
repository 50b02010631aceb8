// Calibration of every bridge offset from -45 to +45 mV by altzin_cal around the CCIA model.
`timescale 1ns / 1ps

module altzin_model_sweep;

  localparam real    HALF_PERIOD = 25_000.0;     // 20 kHz bench clock
  localparam integer MAX_EDGES   = 200;          // DONE is due after about 75 CLK edges
  localparam integer STEPS       = 450;          // 0.1 mV steps either side of zero

  logic       clk = 1'b0, en = 1'b0;
  logic       chop, trk, rst, done, cmp, dec;
  logic [6:0] dac;
  real        emf, source_ohm, sensor_farad;
  real        oa, out, dem_integral;

  real    started, finished, first_out;
  integer handle, edges, step;
  string  path;

  altzin_cal logic_under_test (.clk, .en, .dec, .chop, .trk, .rst, .done, .cmp, .dac);
  altzin_ccia_model ccia (.chop, .trk, .rst, .cmp, .dac, .emf, .source_ohm, .sensor_farad,
                          .dec, .oa, .out, .dem_integral);

  always #(HALF_PERIOD) clk = !clk;

  // One calibration from EN rising 12.5 us into a CLK period; OUT is read at
  // the second and third chop edges after DONE, once the final code has held for
  // a whole phase.
  task automatic calibrate(input real offset);
    emf = offset;
    @(negedge clk) #(HALF_PERIOD / 2.0) en = 1'b1;
    started = $realtime;
    edges   = 0;
    while (done !== 1'b1 && edges < MAX_EDGES) begin
      @(posedge clk);
      edges++;
    end
    if (done !== 1'b1) $fatal(1, "sweep: no DONE for %.4f mV", offset * 1e3);
    finished = $realtime;
    repeat (2) @(negedge chop or posedge chop);
    #1 first_out = out;
    @(negedge chop or posedge chop);
    #1 $fdisplay(handle, "%.6e %0d %.9e %.9e %.6e", offset, dac, first_out, out, (finished - started) * 1e-9);
    en = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  initial begin
    if (!$value$plusargs("sweep_out=%s", path)) $fatal(1, "sweep: no +sweep_out=FILE");
    if (!$value$plusargs("source_ohm=%f", source_ohm)) $fatal(1, "sweep: no +source_ohm");
    sensor_farad = 0.0;
    emf = 0.0;
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "sweep: can't write %s", path);
    $fdisplay(handle, "emf code out_first out_second t_cal");
    repeat (2) @(posedge clk);
    for (step = -STEPS; step <= STEPS; step++) calibrate(step * 1e-4);
    $fclose(handle);
    $finish;
  end

endmodule
