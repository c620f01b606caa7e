`timescale 1ns / 1ps

// every parameter comes from a block run, so a missing one stops the run
package th_parameter;

  function automatic real need(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "th_model: no +%s", name);
    return value;
  endfunction

endpackage

// a measured curve y(x) from plusargs +X_0=.. +Y_0=.., linear between points and flat past
// either end
module th_table #(
    parameter X = "x",
    parameter Y = "y"
);

  localparam int MAX = 40;

  real x[MAX];
  real y[MAX];
  int  points = 0;

  initial begin
    bit more;
    more = 1'b1;
    for (int i = 0; i < MAX && more; i++) begin
      real xi, yi;
      more = $value$plusargs($sformatf("%s_%0d=%%f", X, i), xi) && $value$plusargs($sformatf("%s_%0d=%%f", Y, i), yi);
      if (more && i > 0 && xi <= x[i - 1]) $fatal(1, "th_table: +%s_%0d does not rise", X, i);
      if (more) begin
        x[i] = xi;
        y[i] = yi;
        points++;
      end
    end
    if ($test$plusargs($sformatf("%s_%0d=", Y, points)))
      $fatal(1, "th_table: +%s_%0d has no +%s_%0d", Y, points, X, points);
    if (points < 2) $fatal(1, "th_table: +%s_0.. holds %0d points, two or more needed", Y, points);
  end

  function automatic real at(input real value);
    if (value <= x[0]) return y[0];
    for (int i = 1; i < points; i++)
      if (value <= x[i]) return y[i - 1] + (y[i] - y[i - 1]) * (value - x[i - 1]) / (x[i] - x[i - 1]);
    return y[points - 1];
  endfunction

endmodule

// a measured surface z(x, y) from plusargs +X_i, +Y_j and +Z_n with n = i + j * (points on x),
// bilinear between points and flat past the edges
module th_grid #(
    parameter X = "x",
    parameter Y = "y",
    parameter Z = "z"
);

  localparam int MAX = 40;

  real x[MAX];
  real y[MAX];
  real z[MAX * MAX];
  int  columns = 0;
  int  rows = 0;

  initial begin
    real value;
    while (columns < MAX && $value$plusargs($sformatf("%s_%0d=%%f", X, columns), value)) begin
      if (columns > 0 && value <= x[columns - 1]) $fatal(1, "th_grid: +%s_%0d does not rise", X, columns);
      x[columns] = value;
      columns++;
    end
    while (rows < MAX && $value$plusargs($sformatf("%s_%0d=%%f", Y, rows), value)) begin
      if (rows > 0 && value <= y[rows - 1]) $fatal(1, "th_grid: +%s_%0d does not rise", Y, rows);
      y[rows] = value;
      rows++;
    end
    if (columns < 2 || rows < 2) $fatal(1, "th_grid: +%s_0.. and +%s_0.. need two points each", X, Y);
    for (int n = 0; n < columns * rows; n++) begin
      if (!$value$plusargs($sformatf("%s_%0d=%%f", Z, n), value)) $fatal(1, "th_grid: no +%s_%0d", Z, n);
      z[n] = value;
    end
    if ($test$plusargs($sformatf("%s_%0d=", Z, columns * rows)))
      $fatal(1, "th_grid: +%s_%0d lies past the %0d by %0d grid", Z, columns * rows, columns, rows);
  end

  function automatic real at(input real along_x, input real along_y);
    int i, j;
    real u, v;
    i = 0;
    while (i < columns - 2 && along_x > x[i + 1]) i++;
    j = 0;
    while (j < rows - 2 && along_y > y[j + 1]) j++;
    u = (along_x - x[i]) / (x[i + 1] - x[i]);
    v = (along_y - y[j]) / (y[j + 1] - y[j]);
    u = u < 0.0 ? 0.0 : (u > 1.0 ? 1.0 : u);
    v = v < 0.0 ? 0.0 : (v > 1.0 ? 1.0 : v);
    return (1.0 - v) * ((1.0 - u) * z[i + j * columns] + u * z[i + 1 + j * columns])
        + v * ((1.0 - u) * z[i + (j + 1) * columns] + u * z[i + 1 + (j + 1) * columns]);
  endfunction

endmodule

// hold path: bootstrapped track, bottom-plate sample, flip-around hold
module th_hold (
    input  logic clk,
    input  logic cal_en,
    input  real  vinp,
    input  real  vinn,
    input  real  trim_v,
    output real  vout
);

  // on-resistance and top-plate junction capacitance over the input, charge injection over
  // the differential input, and the amplifier's gain over its differential output
  th_table #(.X("vin"), .Y("ron_p")) ron_p ();
  th_table #(.X("vin"), .Y("ron_n")) ron_n ();
  th_table #(.X("vin"), .Y("top")) top ();
  th_table #(.X("rise_v"), .Y("rise")) rise ();
  th_table #(.X("fall_v"), .Y("fall")) fall ();
  th_table #(.X("vd"), .Y("inject")) inject ();
  th_table #(.X("vout"), .Y("gain")) gain ();

  // the switch gate above vdd and the idle boost branch's p node above vdd once the gate has
  // risen, over the input; the node's capacitance and the current that charges it from the gate
  // through its pmos, over the gate above vdd and the node's lag behind the gate
  th_table #(.X("gate_in"), .Y("gate")) gate ();
  th_table #(.X("gate_in"), .Y("kick")) kick ();
  th_table #(.X("idle_over"), .Y("idle_c")) idle_c ();
  th_table #(.X("idle_over"), .Y("idle_cfix")) idle_cfix ();
  th_grid #(.X("idle_over"), .Y("idle_lag"), .Z("idle_i")) idle_i ();

  real source_ohm;
  real bottom_ohm;
  real cs_f;
  real noise_v;
  real feedback;
  real offset_v;
  real settle_frac;
  real kick_time;
  int  seed;

  initial begin
    source_ohm = th_parameter::need("source_ohm");
    bottom_ohm = th_parameter::need("bottom_ohm");
    cs_f = th_parameter::need("cs");
    noise_v = th_parameter::need("noise");
    feedback = th_parameter::need("feedback");
    offset_v = th_parameter::need("offset");
    settle_frac = th_parameter::need("settle_frac");
    kick_time = th_parameter::need("kick_time");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
  end

  // track: each capacitor charges through the source, its switch and the bottom plate, with
  // the top-plate junctions on the switch side, integrated exactly over each input step as a
  // ramp at constant tau
  real vcp = 0.0, vcn = 0.0;
  real last_p = 0.0, last_n = 0.0;
  realtime last_t = 0;

  function automatic real track(input real vc, input real v0, input real v1, input real h, input real tau);
    real slope;
    slope = (v1 - v0) / h;
    return v1 - tau * slope + (vc - v0 + tau * slope) * $exp(-h / tau);
  endfunction

  function automatic real tau(input real ron, input real top_f);
    return (source_ohm + ron) * (cs_f + top_f) + bottom_ohm * cs_f;
  endfunction

  // idle node level above vdd, each side, held while the gate rises
  real node_p = 0.0, node_n = 0.0;
  realtime track_t = 0;

  always @(posedge clk) begin
    node_p = kick.at(vinp);
    node_n = kick.at(vinn);
    track_t = $realtime;
  end

  // c * d(lag)/dt = cfix * d(gate)/dt - i(gate, lag), stepped with the pmos's secant conductance
  // at the step's start, so that the fast node at high inputs needs no shorter step than the input's
  function automatic real node_step(input real node, input real v0, input real v1, input real h);
    real over0, over1, mid, slope, lag, c, cfix, current, conductance, settled, tau_node;
    over0 = gate.at(v0);
    over1 = gate.at(v1);
    mid = 0.5 * (over0 + over1);
    slope = (over1 - over0) / h;
    lag = over0 - node;
    c = idle_c.at(mid);
    cfix = idle_cfix.at(mid);
    current = idle_i.at(mid, lag);
    conductance = (lag > 1.0e-4 || lag < -1.0e-4) ? current / lag : idle_i.at(mid, 1.0e-4) / 1.0e-4;
    if (conductance > 0.0) begin
      tau_node = c / conductance;
      settled = slope * cfix / conductance;
      lag = settled + (lag - settled) * $exp(-h / tau_node);
    end else lag = lag + (slope * cfix - current) / c * h;
    return over1 - lag;
  endfunction

  // the switch core draws c * dv/dt at its input beyond the sampling capacitor and the idle
  // node, with one capacitance while the input rises and another while it falls. The idle node
  // adds what its fixed capacitance takes from the gate. That current moves the input that the
  // top plate follows through the source.
  function automatic real sag(input real v0, input real v1, input real h, input real node0, input real node1);
    real slope, mid;
    slope = (v1 - v0) / h;
    mid = 0.5 * (v0 + v1);
    return source_ohm * ((slope > 0.0 ? rise.at(mid) : fall.at(mid)) * slope
                         + idle_cfix.at(gate.at(mid)) * (node1 - node0) / h);
  endfunction

  always @(vinp or vinn) begin
    real h, tau_p, tau_n, sag_p, sag_n, next_p, next_n;
    h = ($realtime - last_t) * 1.0e-9;
    if (clk && !cal_en && h > 0.0) begin
      tau_p = tau(ron_p.at(0.5 * (last_p + vinp)), top.at(0.5 * (last_p + vinp)));
      tau_n = tau(ron_n.at(0.5 * (last_n + vinn)), top.at(0.5 * (last_n + vinn)));
      next_p = node_p;
      next_n = node_n;
      if (($realtime - track_t) * 1.0e-9 > kick_time * (1.0 + 1.0e-9)) begin
        next_p = node_step(node_p, last_p, vinp, h);
        next_n = node_step(node_n, last_n, vinn, h);
      end
      sag_p = sag(last_p, vinp, h, node_p, next_p);
      sag_n = sag(last_n, vinn, h, node_n, next_n);
      node_p = next_p;
      node_n = next_n;
      vcp = track(vcp, last_p - sag_p, vinp - sag_p, h, tau_p);
      vcn = track(vcn, last_n - sag_n, vinn - sag_n, h, tau_n);
    end
    last_p = vinp;
    last_n = vinn;
    last_t = $realtime;
  end

  // in calibration both top plates sit on vref, so zero is sampled
  always @(posedge cal_en) begin
    vcp = 0.0;
    vcn = 0.0;
  end

  // flip-around gain, with the amplifier's gain taken at its own output
  function automatic real closed_loop(input real vs);
    real v;
    v = vs;
    repeat (4) v = vs / (1.0 + 1.0 / (gain.at(v) * feedback));
    return v;
  endfunction

  // the bottom plates open at clk falling and fix the charge, with its injection and kT/C noise
  real sampled;
  always @(negedge clk) begin
    real vd;
    vd = vcp - vcn;
    if (!cal_en) vd = vd + inject.at(vinp - vinn);
    sampled = vd + noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
  end

  // the trim dac steps 10 ns into hold; the output is read 80 ns into hold
  always @(negedge clk) begin
    #10;
    vout = (1.0 - settle_frac) * (closed_loop(sampled) + offset_v + trim_v);
  end

endmodule

// trim dac: one step per code about mid code, half a step low while half is high
module th_trim (
    input  logic [5:0] code,
    input  logic       half,
    output real        trim_v
);

  real step_v;
  real step_error[64];

  initial begin
    step_v = th_parameter::need("trim_step");
    foreach (step_error[i]) step_error[i] = 0.0;
  end

  // sum of unit steps from mid code, each with its own relative error
  function automatic real level(input int c);
    real sum;
    sum = 0.0;
    if (c > 32) for (int i = 32; i < c; i++) sum += step_v * (1.0 + step_error[i]);
    else for (int i = c; i < 32; i++) sum -= step_v * (1.0 + step_error[i]);
    return sum;
  endfunction

  always @* trim_v = -(level(code) - (half ? 0.5 * step_v : 0.0));

endmodule

// strobed comparator with the swap at its inputs
module th_comparator (
    input  logic clk,
    input  logic swap,
    input  real  vin,
    output logic comp
);

  real offset_v;
  real noise_v;
  int  seed;

  initial begin
    offset_v = th_parameter::need("comp_offset");
    noise_v = th_parameter::need("comp_noise");
    if (!$value$plusargs("comp_seed=%d", seed)) seed = 2;
    comp = 1'b0;
  end

  // the latch resolves 1 ns after the strobe and holds to the next one
  always @(posedge clk) begin
    real seen;
    seen = (swap ? -vin : vin) + offset_v + noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
    #1;
    comp = seen > 0.0;
  end

endmodule

module th_model (
    input  logic       clk,
    input  logic       cal_en,
    input  real        vinp,
    input  real        vinn,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       swap,
    output real        vout,
    output logic       comp
);

  real trim_v;

  th_trim trim (
      .code(code),
      .half(half),
      .trim_v(trim_v)
  );

  th_hold hold (
      .clk(clk),
      .cal_en(cal_en),
      .vinp(vinp),
      .vinn(vinn),
      .trim_v(trim_v),
      .vout(vout)
  );

  th_comparator comparator (
      .clk(clk),
      .swap(swap),
      .vin(vout),
      .comp(comp)
  );

endmodule
