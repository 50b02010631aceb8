// Fixed-code rig around the CCIA model, timed as the transistor rig's logic stand-in.
`timescale 1ns / 1ps

module altzin_model_rig;

  localparam real CHOP_START  = 50_030.0;   // first chop edge, as the rig's sources
  localparam real PHASE       = 100_000.0;
  localparam real RELEASE     = 200_030.0;
  localparam real SAMPLE_STEP = 500.0;

  logic       chop = 1'b0, trk = 1'b0, rst = 1'b1, cmp = 1'b0;
  logic [6:0] dac;
  logic       dec;
  real        emf, source_ohm, sensor_farad;
  real        oa, out, dem_integral;

  real    swing, flip_ns, stop_ns, value;
  integer code, handle;
  string  path;

  altzin_ccia_model dut (.chop, .trk, .rst, .cmp, .dac, .emf, .source_ohm, .sensor_farad,
                         .dec, .oa, .out, .dem_integral);

  // SETTINGS
  initial begin
    if (!$value$plusargs("rig_out=%s", path)) $fatal(1, "rig: no +rig_out=FILE");
    if (!$value$plusargs("source_ohm=%f", source_ohm)) $fatal(1, "rig: no +source_ohm");
    if (!$value$plusargs("sensor_farad=%f", sensor_farad)) $fatal(1, "rig: no +sensor_farad");
    if (!$value$plusargs("swing=%f", swing)) $fatal(1, "rig: no +swing");
    if (!$value$plusargs("flip_us=%f", value)) $fatal(1, "rig: no +flip_us");
    flip_ns = value * 1e3;
    if (!$value$plusargs("stop_us=%f", value)) $fatal(1, "rig: no +stop_us");
    stop_ns = value * 1e3;
    if (!$value$plusargs("code=%d", code)) $fatal(1, "rig: no +code");
    dac = code[6:0];
    emf = swing;
  end

  // LOGIC STAND-IN
  initial begin
    #(CHOP_START);
    forever begin
      chop = !chop;
      #(PHASE);
    end
  end

  initial begin
    #(CHOP_START + PHASE / 2.0);
    forever begin
      trk = 1'b1;
      #(PHASE / 2.0) trk = 1'b0;
      #(PHASE / 2.0);
    end
  end

  initial #(RELEASE) rst = 1'b0;

  initial begin
    #(flip_ns) emf = -swing;
  end

  // RECORD
  initial begin
    #1;
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "rig: can't write %s", path);
    $fdisplay(handle, "time dem_integral oa out phase bridge emf");
    while ($realtime <= stop_ns) begin
      dut.update();
      $fdisplay(handle, "%.9e %.12e %.12e %.12e %0d %.12e %.12e", $realtime * 1e-9, dut.dem_integral, dut.oa,
                dut.out, chop ? 1 : 2, dut.bridge, emf);
      #(SAMPLE_STEP);
    end
    $fclose(handle);
    $display("static_zin_ohm %.9e", dut.zin_ohm(PHASE * 1e-9));
    $finish;
  end

endmodule
