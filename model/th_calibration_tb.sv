`timescale 1ns / 1ps

module th_calibration_tb;

  localparam real PERIOD = 200.0;

  int    draws;
  int    seed;
  real   offset_sigma;
  real   comp_offset_sigma;
  real   comp_noise;
  real   step;
  real   step_sigma;
  string out_name;
  int    out;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic       comp;
  logic [5:0] code;
  logic       swap;
  logic       half;
  logic       cal_en;
  logic       cal_done;
  real        vout;

  cal_sar logic_under_test (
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

  th_model plant (
      .clk(clk),
      .cal_en(cal_en),
      .vinp(0.0),
      .vinn(0.0),
      .code(code),
      .half(half),
      .swap(swap),
      .vout(vout),
      .comp(comp)
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    real residual, sum, sum_square, worst;
    int beyond;
    if (!$value$plusargs("draws=%d", draws)) draws = 10000;
    if (!$value$plusargs("draw_seed=%d", seed)) seed = 11;
    if (!$value$plusargs("offset_sigma=%f", offset_sigma)) $fatal(1, "no +offset_sigma");
    if (!$value$plusargs("comp_offset_sigma=%f", comp_offset_sigma)) $fatal(1, "no +comp_offset_sigma");
    if (!$value$plusargs("comp_noise_sigma=%f", comp_noise)) $fatal(1, "no +comp_noise_sigma");
    if (!$value$plusargs("step=%f", step)) $fatal(1, "no +step");
    if (!$value$plusargs("step_sigma=%f", step_sigma)) $fatal(1, "no +step_sigma");
    if (!$value$plusargs("out=%s", out_name)) out_name = "calibration.txt";
    out = $fopen(out_name, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_name);

    sum = 0.0;
    sum_square = 0.0;
    worst = 0.0;
    beyond = 0;
    repeat (draws) begin
      // one part: hold-path and comparator offsets, comparator noise, and every trim step
      plant.hold.offset_v = offset_sigma * normal();
      plant.comparator.offset_v = comp_offset_sigma * normal();
      plant.comparator.noise_v = comp_noise;
      plant.trim.step_v = step;
      for (int i = 0; i < 64; i++) plant.trim.step_error[i] = step_sigma * normal();

      // reset, release on a falling edge, calibrate, then read the held output at zero input
      rst_n = 1'b0;
      pd = 1'b1;
      repeat (2) @(posedge clk);
      @(negedge clk);
      #10;
      rst_n = 1'b1;
      pd = 1'b0;
      wait (cal_done === 1'b1);
      repeat (2) @(negedge clk);
      #80;
      residual = plant.hold.offset_v + plant.trim.trim_v;
      $fdisplay(out, "%.6e %.6e %.6e %0d", plant.hold.offset_v, plant.comparator.offset_v, residual, code);
      sum += residual;
      sum_square += residual * residual;
      if ($abs(residual) > worst) worst = $abs(residual);
      if ($abs(residual) > 1.0e-3) beyond++;
    end
    $fclose(out);
    $display("draws = %0d", draws);
    $display("calibrated_mean_mv = %.4f", 1e3 * sum / draws);
    $display("calibrated_sigma_mv = %.4f", 1e3 * $sqrt(sum_square / draws - (sum / draws) ** 2));
    $display("calibrated_worst_mv = %.4f", 1e3 * worst);
    $display("beyond_1mv = %0d", beyond);
    $finish;
  end

endmodule
