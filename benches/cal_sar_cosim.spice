* Calibration logic for the whole-circuit benches: the synthesised gates in Icarus through d_cosim,
* in place of their transistors (build/cal_sar.spice), which set most of the CPU time of a top run
* (doc/notes/top-logic-cosim.md). The analog blocks stay transistors. Each output leaves through a
* kit buffer on vdd, so the loads that the logic drives are charged from the supply and every level
* follows vdd during its ramp; the gates' own switching power is not in this netlist.
.subckt cal_sar clk rst_n pd comp code0 code1 code2 code3 code4 code5 swap half cal_en cal_done vdd vss
* inputs read at half the supply of the corner; the logic is held in reset through the supply ramp
ain [clk rst_n pd comp] [dclk drst_n dpd dcomp] sar_in
.model sar_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
alogic [dclk drst_n dpd dcomp] [dunknown d0 d1 d2 d3 d4 d5 dswap dhalf dcal_en dcal_done] sar_logic
* about the clock-to-output delay of the kit flip-flop at tt
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar_cosim.vvp"] delay=150p
aout [d0 d1 d2 d3 d4 d5 dswap dhalf dcal_en dcal_done] [u0 u1 u2 u3 u4 u5 uswap uhalf ucal_en ucal_done] sar_out
* the unknown flag is read by the post, not by the circuit
aflag [dunknown] [unknown] flag_out
.model flag_out dac_bridge(out_low=0 out_high=1 out_undef=1)
* 0.5 ns edges, sharpened by the buffers; 50 ps edges stopped mismatch sample 2 at tt in the supply
* ramp with 'timestep too small' (doc/notes/top-logic-cosim.md)
.model sar_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=500p t_fall=500p)
* levels scaled to the supply, then one kit buffer each
b0 g0 vss v = v(u0) * v(vdd, vss)
b1 g1 vss v = v(u1) * v(vdd, vss)
b2 g2 vss v = v(u2) * v(vdd, vss)
b3 g3 vss v = v(u3) * v(vdd, vss)
b4 g4 vss v = v(u4) * v(vdd, vss)
b5 g5 vss v = v(u5) * v(vdd, vss)
bswap gswap vss v = v(uswap) * v(vdd, vss)
bhalf ghalf vss v = v(uhalf) * v(vdd, vss)
bcal_en gcal_en vss v = v(ucal_en) * v(vdd, vss)
bcal_done gcal_done vss v = v(ucal_done) * v(vdd, vss)
x0 code0 g0 vdd vss sg13g2_buf_1
x1 code1 g1 vdd vss sg13g2_buf_1
x2 code2 g2 vdd vss sg13g2_buf_1
x3 code3 g3 vdd vss sg13g2_buf_1
x4 code4 g4 vdd vss sg13g2_buf_1
x5 code5 g5 vdd vss sg13g2_buf_1
xswap swap gswap vdd vss sg13g2_buf_1
xhalf half ghalf vdd vss sg13g2_buf_1
xcal_en cal_en gcal_en vdd vss sg13g2_buf_1
xcal_done cal_done gcal_done vdd vss sg13g2_buf_1
.ends
