`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real PERIOD = 200.0;
  localparam int DONE_CYCLE = 24;
  localparam int FIRST_STROBE = 12;
  localparam int LAST_STROBE = 23;

  // trim steps in mV at tt and at the corners
  localparam real STEP_TT = 0.494;
  localparam real STEP_LOW = 0.45;
  localparam real STEP_HIGH = 0.55;

  // the model's hold takes the trim 10 ns into hold
  localparam real DAC_STEP = 10.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       comp;
  logic [5:0] code;
  logic       swap;
  logic       half;
  logic       cal_en;
  logic       cal_done;
  real        vin = 0.0;
  real        vout;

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

  th_model dut_model (
      .clk(clk),
      .cal_en(cal_en),
      .vinp(vin),
      .vinn(vin),
      .code(code),
      .half(half),
      .swap(swap),
      .vout(vout),
      .comp(comp)
  );

  always #(PERIOD / 2) clk = ~clk;

  // plant figures in mV
  task automatic plant(input real step, input real offset, input real comp_offset, input real comp_noise);
    dut_model.trim.step_v = step * 1.0e-3;
    dut_model.hold.offset_v = offset * 1.0e-3;
    dut_model.comparator.offset_v = comp_offset * 1.0e-3;
    dut_model.comparator.noise_v = comp_noise * 1.0e-3;
  endtask

  // true zero crossing of the held output, in codes
  function automatic real crossing();
    return 32.0 + dut_model.hold.offset_v / dut_model.trim.step_v;
  endfunction

  // where the trim sits, in codes; half takes it down by half a step
  function automatic real trim_position();
    return real'(code) - (half ? 0.5 : 0.0);
  endfunction

  real last_error = 0.0;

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
  int cycle = 0;
  int done_cycle = -1;
  int en_drop_cycle = -1;
  bit counting = 1'b0;

  // comparator draws, replayed from a copy of its seed while clk is low; the comparator
  // draws only at clk rising, so the copy gives exactly the draw of the next strobe
  real next_draw = 0.0;
  real largest_draw = 0.0;
  int decisions = 0;
  int flipped = 0;
  int replay_misses = 0;

  always @(negedge clk) begin
    int seed_copy;
    seed_copy = dut_model.comparator.seed;
    next_draw = dut_model.comparator.noise_v * $dist_normal(seed_copy, 0, 1000000) / 1.0e6;
  end

  always @(posedge clk) begin
    if (watch && (^{code, swap, half, cal_en, cal_done}) === 1'bx) unknown_seen++;
    if (counting) begin
      bit strobed;
      bit expected;
      cycle++;
      strobed = cycle >= FIRST_STROBE && cycle <= LAST_STROBE;
      if (strobed) begin
        real seen;
        real size;
        seen = (swap ? -vout : vout) + dut_model.comparator.offset_v;
        size = next_draw < 0.0 ? -next_draw : next_draw;
        if (size > largest_draw) largest_draw = size;
        if ((seen > 0.0) != (seen + next_draw > 0.0)) flipped++;
        expected = seen + next_draw > 0.0;
        decisions++;
      end
      #0.5;
      if (cal_done && done_cycle < 0) done_cycle = cycle;
      if (!cal_en && en_drop_cycle < 0 && cycle > 3) en_drop_cycle = cycle;
      #1;
      if (strobed && comp !== expected) replay_misses++;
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
    largest_draw = 0.0;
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

  // one calibration, final code against the true zero crossing
  task automatic run_case(input string name, input real step, input real offset, input real comp_offset,
                          input real comp_noise);
    real x_true;
    real err;
    real margin;
    string detail;
    plant(step, offset, comp_offset, comp_noise);
    reset_hold();
    release_both();
    wait (cal_done === 1'b1);
    @(negedge clk);
    #1;
    x_true = crossing();
    err = trim_position() - x_true;
    last_error = err;
    margin = largest_draw / dut_model.trim.step_v;
    detail = $sformatf("code %0d, half %b, true %0.2f, passes near %0.2f and %0.2f, step %0.3f mV", code, half,
                       x_true, x_true + comp_offset / step, x_true - comp_offset / step, step);
    if (x_true > 63.0)
      check({name, " final code at the top rail"}, code == 6'd63 && !half, detail);
    else if (x_true < 0.0)
      check({name, " final code at the bottom rail"}, code == 6'd0 && !half, detail);
    else if (comp_noise > 0.0)
      // A draw of n can only move a decision whose input lies within n of its threshold.
      // Each pass then ends within half a step plus the largest draw N of the crossing,
      // and so does the mean of both, whatever the draws were.
      check({name, " final trim within the bound of its largest draw"},
            err >= -0.5 - margin && err <= 0.5 + margin,
            $sformatf("%s, largest draw %0.2f steps", detail, margin));
    else if (comp_offset == 0.0)
      check({name, " final code the nearest"}, err >= -0.5 && err <= 0.5, detail);
    else
      check({name, " final trim within half a step"}, err >= -0.5 && err <= 0.5, detail);
    check({name, " cal_done at cycle 24"}, done_cycle == DONE_CYCLE, $sformatf("cycle %0d", done_cycle));
  endtask

  // a pass that returns its floor misses these by more than half a step
  task automatic nearest_cases(input real step);
    string at;
    at = $sformatf(", %0.3f mV step,", step);
    run_case({"zero offset", at}, step, 0.0, 0.0, 0.0);
    run_case({"offset 0.8 step above a code", at}, step, 0.8 * step, 0.0, 0.0);
    run_case({"offset 0.3 step below zero", at}, step, -0.3 * step, 0.0, 0.0);
    run_case({"offset 0.7 step above a code", at}, step, 10.7 * step, 0.0, 0.0);
    run_case({"offset 0.6 step above a negative code", at}, step, -8.4 * step, 0.0, 0.0);
  endtask

  // comparator offsets that put the two passes on codes of odd sum, where the mean ends in a
  // half step; rounding it to a whole code misses these by 0.7 steps
  task automatic odd_sum_cases(input real step);
    string at;
    at = $sformatf(", %0.3f mV step,", step);
    run_case({"passes 3 codes apart, offset 0.3 step", at}, step, 0.3 * step, 1.5 * step, 0.0);
    check({"half after calibration on an odd sum", at}, half === 1'b1, $sformatf("code %0d half %b", code, half));
    run_case({"passes 3 codes apart, offset 7.7 steps below zero", at}, step, -7.7 * step, -1.5 * step, 0.0);
    check({"half after calibration on a negative odd sum", at}, half === 1'b1,
          $sformatf("code %0d half %b", code, half));
  endtask

  // a comparator offset of 1.3 steps and hold offsets over one whole step: the passes' codes
  // differ by 2 or 3, and the mean trim error over the step is zero without noise, against
  // +0.3 steps when the mean is rounded up to a code
  task automatic mean_error_sweep(input real step);
    real total;
    total = 0.0;
    for (int k = 0; k < 10; k++) begin
      run_case($sformatf("sweep, offset %0.2f step, %0.3f mV step,", 0.05 + 0.1 * k, step), step,
               (0.05 + 0.1 * k) * step, 1.3 * step, 0.0);
      total += last_error;
    end
    check($sformatf("mean trim error over one step of offsets, %0.3f mV step", step), total / 10.0 >= -0.1
          && total / 10.0 <= 0.1, $sformatf("mean %0.3f steps", total / 10.0));
  endtask

  initial begin
    int seen_code;
    #5;
    rst_n = 1'b0;
    pd = 1'b1;
    repeat (2) @(posedge clk);
    watch = 1'b1;

    check("reset values", code == 6'd32 && !swap && !cal_en && !cal_done,
          $sformatf("code %0d swap %b cal_en %b cal_done %b", code, swap, cal_en, cal_done));

    run_case("positive offset", STEP_TT, 4.3, 0.0, 0.0);
    run_case("negative offset", STEP_TT, -6.1, 0.0, 0.0);
    run_case("comparator offset cancelled", STEP_TT, 2.2, 3.0, 0.0);
    run_case("negative comparator offset cancelled", STEP_TT, -1.3, -4.6, 0.0);
    run_case("offset beyond the span", STEP_TT, 25.0, 0.0, 0.0);
    run_case("negative offset beyond the span", STEP_TT, -25.0, 0.0, 0.0);

    nearest_cases(STEP_TT);

    // cal_en falls with cal_done
    check("cal_en falls at cycle 24", en_drop_cycle == DONE_CYCLE, $sformatf("cycle %0d", en_drop_cycle));

    // corner trim steps
    nearest_cases(STEP_LOW);
    nearest_cases(STEP_HIGH);
    run_case("comparator offset cancelled, 0.450 mV step,", STEP_LOW, 2.2, 3.0, 0.0);
    run_case("comparator offset cancelled, 0.550 mV step,", STEP_HIGH, -1.3, -4.6, 0.0);

    // mean of both passes to half a step
    odd_sum_cases(STEP_TT);
    odd_sum_cases(STEP_LOW);
    odd_sum_cases(STEP_HIGH);
    mean_error_sweep(STEP_TT);

    // noisy comparator, fixed seed
    dut_model.comparator.seed = 7;
    decisions = 0;
    flipped = 0;
    for (int i = 0; i < 8; i++)
      run_case($sformatf("comparator noise 0.3 mV, offset %0.2f mV,", -6.9 + 1.93 * i), STEP_TT,
               -6.9 + 1.93 * i, 0.0, 0.3);
    $display("note: comparator noise moved %0d of %0d decisions", flipped, decisions);
    check("replayed draws agree with every comparator decision", replay_misses == 0 && decisions == 96,
          $sformatf("%0d misses in %0d decisions", replay_misses, decisions));

    // swap high for the comparator strobes of the first pass only
    begin
      int high_count;
      int low_count;
      high_count = 0;
      low_count = 0;
      plant(STEP_TT, 1.0, 0.0, 0.0);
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

    // every strobe of both passes sees a held output of its own
    begin
      int trials;
      real previous;
      trials = 0;
      previous = 0.0;
      plant(STEP_TT, 2.7, 0.0, 0.0);
      reset_hold();
      release_both();
      while (cycle < DONE_CYCLE) begin
        @(posedge clk);
        #0.1;
        if (cycle >= FIRST_STROBE && cycle <= LAST_STROBE && vout != previous) trials++;
        previous = vout;
      end
      check("a new trial at each of the 12 strobes of the passes", trials == 12, $sformatf("%0d of 12", trials));
    end

    // half high at every strobe of both passes, low through the wait and after cal_done
    begin
      int strobes_with_half;
      int wait_or_after_with_half;
      strobes_with_half = 0;
      wait_or_after_with_half = 0;
      plant(STEP_TT, -2.0, 0.0, 0.0);
      reset_hold();
      release_both();
      while (cycle < DONE_CYCLE + 8) begin
        @(posedge clk);
        #0.1;
        if (cycle >= FIRST_STROBE && cycle <= LAST_STROBE && half) strobes_with_half++;
        if ((cycle < FIRST_STROBE || cycle >= DONE_CYCLE) && half) wait_or_after_with_half++;
      end
      check("half high at the 12 strobes of the passes", strobes_with_half == 12,
            $sformatf("%0d of 12", strobes_with_half));
      check("half low in the wait, and after calibration with both passes on one code", wait_or_after_with_half == 0,
            $sformatf("%0d cycles", wait_or_after_with_half));
    end

    // pd mid-calibration: back to reset, then a full calibration from pd release
    plant(STEP_TT, -3.4, 1.0, 0.0);
    reset_hold();
    release_both();
    repeat (14) @(posedge clk);
    #20;
    pd = 1'b1;

    // an offset of -1 V holds comp low through pd
    dut_model.comparator.offset_v = -1.0;
    repeat (2) @(posedge clk);
    #1;
    check("pd mid-calibration returns to reset", code == 6'd32 && !cal_en && !cal_done && !swap,
          $sformatf("code %0d cal_en %b cal_done %b swap %b", code, cal_en, cal_done, swap));
    repeat (5) @(posedge clk);
    check("cal_done low during pd", cal_done == 1'b0, "");
    dut_model.comparator.offset_v = 1.0e-3;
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
      err = trim_position() - crossing();
      check("restart after pd: final trim", err >= -0.5 && err <= 0.5,
            $sformatf("code %0d, half %b, true %0.2f", code, half, crossing()));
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
