module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       comp,
    output logic [5:0] code,
    output logic       swap,
    output logic       half,
    output logic       cal_en,
    output logic       cal_done
);

  // reset synchronizer, asserted at once by either pin
  logic arst_n;
  logic [1:0] sync;
  logic run_n;

  assign arst_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else         sync <= {sync[0], 1'b1};

  assign run_n = sync[1];

  // count 0 to 9 waits, 10 searches one bit a cycle, 12 is last and 13 done, and late
  // marks the direct pass and everything after it
  (* fsm_encoding = "none" *) logic [3:0] count;
  logic       late;
  logic [5:0] first_code;
  logic       decide;
  logic       last;
  logic       done;
  logic       pass_end;
  logic       keep;
  logic [5:0] bit_mask;
  logic [5:0] kept;

  // decoded in full, because the two-bit decode mapped to a netlist that stalls the top
  // bench in its supply ramp at ss_cold (doc/notes/top-ss_cold-ramp-stall.md)
  assign decide = count == 4'd10;
  assign last   = count[3] & count[2] & ~count[0];
  assign done   = count[3] & count[2] & count[0];

  // in a pass the trial bit is the lowest set bit of code
  assign bit_mask = code & ~(code - 6'd1);
  assign pass_end = code[0];

  // the swapped pass sees the comparator inverted
  assign keep = late ? comp : ~comp;
  assign kept = keep ? code : code & ~bit_mask;

  // mean of both passes, to half a step: an odd sum leaves code rounded up and odd set, and
  // half then takes the trim back down by half a step
  logic [6:0] sum;
  logic       odd;
  assign sum = {1'b0, first_code} + {1'b0, code} + 7'd1;

  // the strobe at clk rising reads the hold set up by the code of the falling edge
  // before, and the latch keeps that decision to the next strobe, so the registers take
  // it on clk falling together with the step of the next trial code
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) begin
      count      <= '0;
      late       <= 1'b0;
      code       <= 6'd32;
      first_code <= '0;
      odd        <= 1'b0;
    end else if (decide) begin
      if (pass_end && late) count <= 4'd12;
      late  <= late | pass_end;
      if (pass_end && !late) begin
        first_code <= kept;
        code       <= 6'd32;
      end else begin
        code <= kept | bit_mask >> 1;
      end
    end else if (last) begin
      count <= count + 4'd1;
      code  <= sum[6:1];
      odd   <= ~sum[0];
    end else if (!done) begin
      count <= count + 4'd1;
    end

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) cal_done <= 1'b0;
    else        cal_done <= count[3] & count[2];

  // both terms come from flops that never change on the same edge, so no glitch
  assign cal_en = run_n & ~cal_done;
  assign swap   = run_n & ~late;

  // the trim sits half a step low while both passes search, so each pass returns the
  // nearest code rather than its floor, and again after calibration when the mean ends in a
  // half step. Of the two search bits only count[1] moves at either end of the search, and
  // odd rises only with done from low, so half does not glitch.
  assign half = count[3] & count[1] | done & odd;

endmodule
