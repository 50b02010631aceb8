// Offset calibration search and chop sequencing for the altzin front end.
module altzin_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       dec,
    output logic       chop,
    output logic       trk,
    output logic       rst,
    output logic       done,
    output logic       cmp,
    output logic [6:0] dac
);

  typedef enum logic [2:0] {IDLE, RESET, SETTLE, SEARCH, FINISHED} step_t;

  logic [1:0] sync;           // enable synchroniser
  logic       ready;
  step_t      step;
  logic [1:0] count;          // phases spent in the step
  logic [6:0] trial;          // one-hot bit under test
  logic [6:0] code;
  logic       reset_hold;
  logic       recentred;      // the search's re-centring reset is done
  logic       chop_edge;

  // ENABLE SYNCHRONISER
  always_ff @(posedge clk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign ready = sync[1];

  // SEQUENCE AND SEARCH
  assign chop_edge = (step == IDLE) || trk;

  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      step       <= IDLE;
      count      <= 2'd0;
      trial      <= 7'd64;
      code       <= 7'd64;
      chop       <= 1'b0;
      trk        <= 1'b0;
      reset_hold <= 1'b1;
      recentred  <= 1'b0;
      done       <= 1'b0;
    end else if (chop_edge) begin
      chop <= !chop;
      trk  <= 1'b0;

      case (step)
        IDLE: step <= RESET;

        RESET:
          if (count == 2'd3) begin
            step  <= SETTLE;
            count <= 2'd0;
          end else count <= count + 2'd1;

        SETTLE:
          if (count == 2'd1) begin
            step  <= SEARCH;
            count <= 2'd0;
          end else count <= count + 2'd1;

        SEARCH: begin
          code  <= (dec ? code : code & ~trial) | (trial >> 1);
          trial <= trial >> 1;
          if (trial[0]) begin
            step <= FINISHED;
            done <= 1'b1;
          end else if (trial[5] && !recentred) begin
            // RE-CENTRING RESET
            // The settle phases and the trials of bits 6 and 5 clip OA, and
            // while it is clipped VG leaves its virtual ground and the gate
            // currents move charge onto C_FB. One phase in the reset step,
            // with the chopper and DAC parked, clears that charge; as at
            // enable, reset ends halfway into the first of the two settle
            // phases, and the search goes on with bit 4.
            step       <= RESET;
            count      <= 2'd3;
            reset_hold <= 1'b1;
            recentred  <= 1'b1;
          end
        end

        FINISHED: ;

        default: step <= IDLE;
      endcase
    end else begin
      trk <= 1'b1;
      if (step == SETTLE && count == 2'd0) reset_hold <= 1'b0;
    end

  // COMPARATOR CLOCK
  // The comparator decides as CMP rises on the falling CLK edge 75 us into a
  // trial phase, while the demodulator tracks, and holds DEC through the chop
  // edge where the search takes it. It resets as CMP falls on the next falling
  // edge, in the hold half of the following phase, so its kick never reaches
  // the tracking OUT.
  always_ff @(negedge clk or negedge ready)
    if (!ready) cmp <= 1'b0;
    else        cmp <= trk && (step == SEARCH);

  // OUTPUTS
  // Force reset and mid-scale code while the synchroniser is low. A two-state
  // simulation starts every flop at zero, and enable may not fall before the
  // first clock edge.
  assign rst = reset_hold || !ready;
  assign dac = ready ? code : 7'd64;

endmodule
