// Gain against bridge resistance and sensor capacitance, CCIA model at a fixed code.
`timescale 1ns / 1ps

module altzin_model_loading;

  localparam real    PHASE      = 100_000.0;
  localparam real    CHOP_START = 50_030.0;
  localparam real    RELEASE    = 200_030.0;
  localparam integer SETTLE     = 20;          // time constants run before OUT is read
  localparam integer MIN_PHASES = 20;

  logic       chop = 1'b0, trk = 1'b0, rst = 1'b1, cmp = 1'b0, dec;
  logic [6:0] dac = 7'd64;
  real        emf = 0.0, source_ohm = 0.0, sensor_farad = 0.0;
  real        oa, out, dem_integral;

  real    swing, arm_ohm, sensor, out_plus, out_minus;
  integer points, handle, count, written;
  string  point_path, out_path;

  altzin_ccia_model ccia (.chop, .trk, .rst, .cmp, .dac, .emf, .source_ohm, .sensor_farad,
                          .dec, .oa, .out, .dem_integral);

  // LOGIC STAND-IN
  // The demodulator tracks throughout, so OUT just before a chop edge is the
  // value that it would hold, and each phase costs the model one event.
  initial begin
    #(CHOP_START);
    forever begin
      chop = !chop;
      #(PHASE);
    end
  end

  initial #(RELEASE) trk = 1'b1;

  // Mean of OUT at the ends of one chop period, once the source has settled.
  task automatic held_mean(input real level, output real mean);
    integer phases;
    real    tau, first;
    emf = level;
    tau = 0.5 * source_ohm * (sensor_farad + ccia.c_res()) * 1e9;
    phases = MIN_PHASES + $rtoi(SETTLE * tau / PHASE);
    repeat (phases) @(posedge chop or negedge chop);
    #(PHASE - 1.0) ccia.update();
    first = out;
    #1;
    #(PHASE - 1.0) ccia.update();
    mean = 0.5 * (first + out);
  endtask

  // POINTS
  // One "arm_ohm sensor_farad" pair a line; each arm is the differential source
  // resistance of a bridge of four such arms.
  initial begin
    if (!$value$plusargs("loading_points=%s", point_path)) $fatal(1, "loading: no +loading_points=FILE");
    if (!$value$plusargs("loading_out=%s", out_path)) $fatal(1, "loading: no +loading_out=FILE");
    if (!$value$plusargs("swing=%f", swing)) $fatal(1, "loading: no +swing");
    points = $fopen(point_path, "r");
    if (points == 0) $fatal(1, "loading: can't open %s", point_path);
    handle = $fopen(out_path, "w");
    if (handle == 0) $fatal(1, "loading: can't write %s", out_path);
    $fdisplay(handle, "arm_ohm sensor_farad out_plus out_minus");

    #(RELEASE) rst = 1'b0;
    written = 0;
    while (!$feof(points)) begin
      count = $fscanf(points, "%f %f\n", arm_ohm, sensor);
      if (count == -1) break;
      if (count != 2) $fatal(1, "loading: unreadable line in %s", point_path);
      source_ohm   = arm_ohm;
      sensor_farad = sensor;
      held_mean(swing, out_plus);
      held_mean(-swing, out_minus);
      $fdisplay(handle, "%.6e %.6e %.12e %.12e", arm_ohm, sensor, out_plus, out_minus);
      written++;
    end
    if (written == 0) $fatal(1, "loading: no points in %s", point_path);
    $fclose(points);
    $fclose(handle);
    $finish;
  end

endmodule
