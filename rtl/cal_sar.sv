module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       comp,
    output logic [5:0] code,
    output logic       swap,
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

  // state: 8 to 15 wait, 16 to 27 swapped pass, 32 to 43 direct pass, 44 last;
  // inside a pass bits 3:1 count the bit (5 down to 0) and bit 0 the cycle
  localparam logic [5:0] START = 6'd7;
  localparam logic [5:0] LAST  = 6'd44;

  logic [5:0] state;
  logic [5:0] state_next;
  logic [5:0] result;
  logic [5:0] first_code;
  logic       in_pass;
  logic       pass_end;
  logic       decide;
  logic       keep;
  logic [5:0] bit_mask;

  assign in_pass  = state[4] | state[5];
  assign pass_end = state[3:0] == 4'd11;
  assign decide   = in_pass & state[0] & state != LAST;

  // the swapped pass sees the comparator inverted
  assign keep = state[5] ? comp : ~comp;

  logic [2:0] step;
  assign step = state[3:1];

  always_comb
    case (step)
      3'd0:    bit_mask = 6'b100000;
      3'd1:    bit_mask = 6'b010000;
      3'd2:    bit_mask = 6'b001000;
      3'd3:    bit_mask = 6'b000100;
      3'd4:    bit_mask = 6'b000010;
      default: bit_mask = 6'b000001;
    endcase

  // the swapped pass ends on 27 and jumps to 32, the direct one on 43 and jumps to 44
  assign state_next = in_pass && pass_end ? (state[5] ? LAST : 6'd32) : state + 6'd1;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      state      <= START;
      result     <= '0;
      first_code <= '0;
      cal_done   <= 1'b0;
    end else if (!cal_done) begin
      state <= state_next;

      if (decide && !state[5] && pass_end) begin
        first_code <= result | (keep ? bit_mask : 6'b0);
        result     <= '0;
      end else if (decide && keep) begin
        result <= result | bit_mask;
      end

      if (state == LAST) cal_done <= 1'b1;
    end

  // both terms come from flops that never change on the same edge, so no glitch
  assign cal_en = run_n & ~cal_done;
  assign swap   = run_n & ~state[5];

  // code seen by the dac: trial bit on top of the kept bits, then the rounded mean
  logic [6:0] sum;
  logic [5:0] mean;
  logic [5:0] next_code;

  assign sum  = {1'b0, first_code} + {1'b0, result} + 7'd1;
  assign mean = sum[6:1];

  always_comb
    if (cal_done)     next_code = mean;
    else if (in_pass) next_code = state == LAST ? result : result | bit_mask;
    else              next_code = 6'd32;

  // the dac must not move while dacs is still high after clk rises, so code
  // changes on the falling edge only
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) code <= 6'd32;
    else        code <= next_code;

endmodule
