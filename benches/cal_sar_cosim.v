// Calibration logic for the whole-circuit benches: the synthesised gate netlist (build/cal_sar_gates.v,
// the same cells as build/cal_sar.spice) on the kit's Verilog cell models, run by Icarus inside ngspice
// through d_cosim. d_cosim maps its node lists onto the ports by position, so the logic sees one input
// vector and one output vector; the first node of a list is the vector's top bit. The top output bit
// is high while any other output is unknown, which the whole-circuit post reads, because an unknown
// output otherwise reaches the analog side as half the supply.
`timescale 1ns/10ps
module cal_sar_cosim (
    input  [3:0] in,   // clk, rst_n, pd, comp
    output [10:0] out  // unknown, code0 .. code5, swap, half, cal_en, cal_done
);
  assign out[10] = ^out[9:0] === 1'bx;

  cal_sar sar (
      .clk(in[3]), .rst_n(in[2]), .pd(in[1]), .comp(in[0]),
      .code0(out[9]), .code1(out[8]), .code2(out[7]), .code3(out[6]), .code4(out[5]), .code5(out[4]),
      .swap(out[3]), .half(out[2]), .cal_en(out[1]), .cal_done(out[0])
  );
endmodule
