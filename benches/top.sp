whole circuit on transistors, the calibration logic's synthesised gates included: pd and rst_n released on one edge, calibration, offset, DC levels and power
.include $ROOT/spice/th_path.spice
.include $ROOT/build/cal_sar.spice
.include $ROOT/spice/bistane.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/top_circuit.spice
.option klu reltol=1e-3

.control
* 32 cycles at four corners: reltol 1e-3 keeps each run near 28 minutes wall at tt in CI with the 0.5 ns step, most of it in
* the logic's gates (doc/notes/top-cpu-time.md, doc/notes/top-logic-cosim.md)
save v(outp) v(outn) v(cal_done) v(xb.clk) i(vdd) i(vref)
* largest step 0.5 ns: at 1 ns the run at tt stops with 'timestep too small' at xb.inp
* a few ns after a rising clock edge (doc/notes/top-ss_cold-ramp-stall.md)
tran 0.1n 6.3u 0 0.5n uic
let clk = v(xb.clk)
set wr_singlescale
set wr_vecnames
wrdata top.txt v(outp) v(outn) v(cal_done) clk i(vdd) i(vref)
.endc
.end
