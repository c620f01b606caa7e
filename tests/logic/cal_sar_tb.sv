`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real PERIOD = 200.0;
  localparam real LSB_MV = 0.5;
  localparam real DAC_STEP = 10.0;
  localparam int DONE_CYCLE = 24;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic [5:0] code;
  logic       swap;
  logic       half;
  logic       cal_en;
  logic       cal_done;

  cal_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd),
      .comp(comp),
      .code(code),
      .swap(swap),
      .half(half),
      .cal_en(cal_en),
      .cal_done(cal_done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // held output and comparator
  real offset_mv = 0.0;
  real comp_offset_mv = 0.0;
  logic comp_stuck = 1'b0;
  logic comp_stuck_value = 1'b0;

  // the trim dac adds half a step against the code while half is high
  function automatic real held_mv(input logic [5:0] c, input logic h);
    held_mv = offset_mv - (real'(c) - 32.0 - (h ? 0.5 : 0.0)) * LSB_MV;
  endfunction

  // the dac takes the code it finds shortly after clk falls, and the hold keeps that
  // charge until the strobe
  logic [5:0] dac_code = 6'd32;
  logic dac_half = 1'b0;

  always @(negedge clk) begin
    #(DAC_STEP);
    dac_code = code;
    dac_half = half;
  end

  // the latch resolves 1 ns after clk rises and holds until the next strobe
  always @(posedge clk)
    if (cal_en) begin
      real seen;
      seen = swap ? -held_mv(dac_code, dac_half) : held_mv(dac_code, dac_half);
      #1;
      comp = comp_stuck ? comp_stuck_value : (seen + comp_offset_mv > 0.0);
    end

  // bookkeeping
  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // outputs are watched from the first reset on
  bit watch = 1'b0;
  int unknown_seen = 0;
  int code_on_rise = 0;
  int code_late_in_hold = 0;
  realtime last_fall = 0;
  int swap_in_decision = 0;
  int cycle = 0;
  int done_cycle = -1;
  int en_drop_cycle = -1;
  bit counting = 1'b0;

  always @(posedge clk) begin
    if (watch && (^{code, swap, half, cal_en, cal_done}) === 1'bx) unknown_seen++;
    if (counting) begin
      cycle++;
      #0.5;
      if (cal_done && done_cycle < 0) done_cycle = cycle;
      if (!cal_en && en_drop_cycle < 0 && cycle > 3) en_drop_cycle = cycle;
    end
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    if (watch && (^{code, swap, half, cal_en, cal_done}) === 1'bx) unknown_seen++;
  end

  // a reset may move code at any time, so only running changes count
  always @(code or half)
    if (watch && rst_n === 1'b1 && pd === 1'b0) begin
      if (clk === 1'b1) code_on_rise++;
      else if ($realtime - last_fall >= DAC_STEP) code_late_in_hold++;
    end

  // releases both pins together just after a falling edge, then counts rising edges
  task automatic release_both();
    @(negedge clk);
    #10;
    rst_n = 1'b1;
    pd = 1'b0;
    cycle = 0;
    done_cycle = -1;
    en_drop_cycle = -1;
    counting = 1'b1;
  endtask

  task automatic reset_hold();
    rst_n = 1'b0;
    pd = 1'b1;
    counting = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  task automatic later_release(input bit pd_first, input string name);
    reset_hold();
    @(negedge clk);
    if (pd_first) pd = 1'b0;
    else          rst_n = 1'b1;
    repeat (4) @(negedge clk);
    #10;
    if (pd_first) rst_n = 1'b1;
    else          pd = 1'b0;
    cycle = 0;
    done_cycle = -1;
    counting = 1'b1;
    wait (cal_done === 1'b1);
    #1;
    check(name, done_cycle == DONE_CYCLE, $sformatf("cycle %0d", done_cycle));
  endtask

  function automatic int ideal_floor(input real x);
    if (x < 0.0) return 0;
    if (x >= 63.0) return 63;
    return $floor(x);
  endfunction

  // one calibration, final code against the true zero crossing
  task automatic run_case(input string name, input real offset, input real comp_offset);
    int expected_low;
    int expected_high;
    real x_true;
    real x_direct;
    real x_swapped;
    real err;
    string detail;
    offset_mv = offset;
    comp_offset_mv = comp_offset;
    reset_hold();
    release_both();
    wait (cal_done === 1'b1);
    @(negedge clk);
    #1;
    x_true = 32.0 + offset / LSB_MV;
    x_direct = 32.0 + (offset + comp_offset) / LSB_MV;
    x_swapped = 32.0 + (offset - comp_offset) / LSB_MV;
    err = real'(code) - x_true;
    detail = $sformatf("code %0d, true %0.2f, passes near %0.2f and %0.2f", code, x_true, x_direct, x_swapped);
    if (x_true > 63.0)
      check({name, " final code at the top rail"}, code == 6'd63, detail);
    else if (x_true < 0.0)
      check({name, " final code at the bottom rail"}, code == 6'd0, detail);
    else if (comp_offset == 0.0)
      check({name, " final code the nearest"}, err >= -0.5 && err <= 0.5, detail);
    else
      check({name, " final code within -0.5 to +1 LSB"}, err >= -0.5 && err <= 1.0, detail);
    check({name, " cal_done at cycle 24"}, done_cycle == DONE_CYCLE, $sformatf("cycle %0d", done_cycle));
  endtask

  initial begin
    string detail;
    int seen_code;
    #5;
    rst_n = 1'b0;
    pd = 1'b1;
    repeat (2) @(posedge clk);
    watch = 1'b1;

    check("reset values", code == 6'd32 && !swap && !cal_en && !cal_done,
          $sformatf("code %0d swap %b cal_en %b cal_done %b", code, swap, cal_en, cal_done));

    run_case("positive offset", 4.3, 0.0);
    run_case("negative offset", -6.1, 0.0);
    run_case("comparator offset cancelled", 2.2, 3.0);
    run_case("negative comparator offset cancelled", -1.3, -4.6);
    run_case("offset beyond the span", 25.0, 0.0);

    // a pass that returns its floor misses these by more than half a step
    run_case("zero offset", 0.0, 0.0);
    run_case("offset 0.8 step above a code", 0.4, 0.0);
    run_case("offset 0.3 step below zero", -0.15, 0.0);
    run_case("offset 0.7 step above a code", 5.35, 0.0);

    // cal_en falls with cal_done
    check("cal_en falls at cycle 24", en_drop_cycle == DONE_CYCLE, $sformatf("cycle %0d", en_drop_cycle));

    // swap high for the comparator strobes of the first pass only
    begin
      int high_count;
      int low_count;
      high_count = 0;
      low_count = 0;
      offset_mv = 1.0;
      comp_offset_mv = 0.0;
      reset_hold();
      release_both();
      while (cycle < DONE_CYCLE) begin
        @(posedge clk);
        #0.1;
        if (cycle >= 12 && cycle <= 17 && swap) high_count++;
        if (cycle >= 18 && cycle <= 23 && !swap) low_count++;
      end
      check("swap high for the swapped pass, low for the direct pass", high_count == 6 && low_count == 6,
            $sformatf("%0d and %0d of 6", high_count, low_count));
    end

    // every strobe of both passes sees a trial of its own
    begin
      int trials;
      logic [6:0] previous;
      logic [6:0] strobed;
      trials = 0;
      previous = 7'd0;
      offset_mv = 2.7;
      comp_offset_mv = 0.0;
      reset_hold();
      release_both();
      while (cycle < DONE_CYCLE) begin
        @(posedge clk);
        #0.1;
        strobed = {dac_code, dac_half};
        if (cycle >= 12 && cycle <= 23 && strobed != previous) trials++;
        previous = strobed;
      end
      check("a new trial at each of the 12 strobes of the passes", trials == 12, $sformatf("%0d of 12", trials));
    end

    // half high at every strobe of both passes, low through the wait and after cal_done
    begin
      int strobes_with_half;
      int wait_or_after_with_half;
      strobes_with_half = 0;
      wait_or_after_with_half = 0;
      offset_mv = -2.0;
      comp_offset_mv = 0.0;
      reset_hold();
      release_both();
      while (cycle < DONE_CYCLE + 8) begin
        @(posedge clk);
        #0.1;
        if (cycle >= 12 && cycle <= 23 && half) strobes_with_half++;
        if ((cycle <= 11 || cycle >= DONE_CYCLE) && half) wait_or_after_with_half++;
      end
      check("half high at the 12 strobes of the passes", strobes_with_half == 12,
            $sformatf("%0d of 12", strobes_with_half));
      check("half low in the wait and after calibration", wait_or_after_with_half == 0,
            $sformatf("%0d cycles", wait_or_after_with_half));
    end

    // pd mid-calibration: back to reset, then a full calibration from pd release
    offset_mv = -3.4;
    comp_offset_mv = 1.0;
    reset_hold();
    release_both();
    repeat (14) @(posedge clk);
    #20;
    pd = 1'b1;
    comp_stuck = 1'b1;
    comp_stuck_value = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check("pd mid-calibration returns to reset", code == 6'd32 && !cal_en && !cal_done && !swap,
          $sformatf("code %0d cal_en %b cal_done %b swap %b", code, cal_en, cal_done, swap));
    repeat (5) @(posedge clk);
    check("cal_done low during pd", cal_done == 1'b0, "");
    comp_stuck = 1'b0;
    @(negedge clk);
    #10;
    pd = 1'b0;
    cycle = 0;
    done_cycle = -1;
    counting = 1'b1;
    wait (cal_done === 1'b1);
    @(negedge clk);
    #1;
    begin
      real err;
      err = real'(code) - (32.0 + offset_mv / LSB_MV);
      check("restart after pd: final code", err >= -0.5 && err <= 1.0,
            $sformatf("code %0d, true %0.2f", code, 32.0 + offset_mv / LSB_MV));
      check("restart after pd: cal_done at cycle 24 from pd release", done_cycle == DONE_CYCLE,
            $sformatf("cycle %0d", done_cycle));
    end

    // released four cycles apart: counting starts at the later one
    later_release(1'b1, "rst_n after pd: cal_done at cycle 24 from rst_n release");
    later_release(1'b0, "pd after rst_n: cal_done at cycle 24 from pd release");

    // cal_done stays high, code steady
    @(negedge clk);
    #1;
    seen_code = code;
    repeat (20) @(posedge clk);
    check("cal_done held and code steady after calibration", cal_done && !cal_en && code == seen_code,
          $sformatf("cal_done %b cal_en %b code %0d", cal_done, cal_en, code));

    check("code changes on clk falling only", code_on_rise == 0, $sformatf("%0d changes with clk high", code_on_rise));
    check("code and half still once the dac has stepped", code_late_in_hold == 0,
          $sformatf("%0d changes later in hold", code_late_in_hold));
    check("no X or Z on outputs after reset", unknown_seen == 0, $sformatf("%0d samples", unknown_seen));

    // figures for the sign-off logic bench, which judges them itself
    if ($test$plusargs("figures")) begin
      $display("failures = %0d", failed);
      $display("reset_unknowns = %0d", unknown_seen);
      $finish;
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "cal_sar_tb failed");
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "cal_sar_tb timed out");
  end

endmodule
