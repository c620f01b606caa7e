`timescale 1ns / 1ps

module th_record_tb;

  localparam real PERIOD = 200.0;
  localparam real READ_AT = 80.0;
  localparam real STEP = 0.25;

  int    samples;
  int    cycles;
  int    skip;
  real   amplitude;
  real   common;
  string out_name;
  int    out;

  logic       clk = 1'b1;
  real        vinp = 0.0;
  real        vinn = 0.0;
  real        vout;
  logic       comp;

  th_model dut (
      .clk(clk),
      .cal_en(1'b0),
      .vinp(vinp),
      .vinn(vinn),
      .code(6'd32),
      .half(1'b0),
      .swap(1'b0),
      .vout(vout),
      .comp(comp)
  );

  // track while clk is high
  always #(PERIOD / 2) clk = ~clk;

  // coherent sine, updated on a grid offset from the clock edges
  real frequency;
  initial begin
    #(STEP / 2);
    forever begin
      real phase;
      phase = 2.0 * 3.14159265358979 * frequency * $realtime * 1.0e-9;
      vinp = common + amplitude * $sin(phase);
      vinn = common - amplitude * $sin(phase);
      #(STEP);
    end
  end

  initial begin
    if (!$value$plusargs("samples=%d", samples)) samples = 64;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 31;
    if (!$value$plusargs("skip=%d", skip)) skip = 12;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.25;
    if (!$value$plusargs("common=%f", common)) common = 0.6;
    if (!$value$plusargs("out=%s", out_name)) out_name = "record.txt";
    frequency = real'(cycles) / real'(samples) / (PERIOD * 1.0e-9);
    out = $fopen(out_name, "w");
    if (out == 0) $fatal(1, "th_record_tb: cannot write %s", out_name);

    // held value read 80 ns after each falling edge
    repeat (skip) @(negedge clk);
    repeat (samples) begin
      @(negedge clk);
      #(READ_AT);
      $fdisplay(out, "%.12e", vout);
    end
    $fclose(out);
    $finish;
  end

endmodule
