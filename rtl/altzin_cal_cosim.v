// Single-vector ports around altzin_cal for d_cosim.
module altzin_cal_cosim (
    input  wire [2:0]  inputs,   // {dec, en, clk}
    output wire [11:0] outputs   // {cmp, done, rst, trk, chop, dac[6:0]}
);

  altzin_cal calibration (
      .clk  (inputs[0]),
      .en   (inputs[1]),
      .dec  (inputs[2]),
      .chop (outputs[7]),
      .trk  (outputs[8]),
      .rst  (outputs[9]),
      .done (outputs[10]),
      .cmp  (outputs[11]),
      .dac  (outputs[6:0])
  );

endmodule
