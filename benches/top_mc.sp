whole circuit for the mismatch samples: analog blocks on transistors, the calibration logic's synthesised gates in Icarus
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/cal_sar_cosim.spice
.include $ROOT/spice/bistane.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/top_circuit.spice
.option klu reltol=1e-3

.control
* 16 samples: the logic's gates in Icarus keep each run near 4 cpu minutes (doc/notes/top-logic-cosim.md)
* the logic's d_cosim device would lower trtol from 7 to 1 for the whole circuit; keep the default
set xtrtol=7
save v(outp) v(outn) v(cal_done) v(xb.clk) i(vdd) i(vref) v(xb.xdut.xsar.unknown)
* largest step 1 ns: at 2 ns mismatch sample 7 stops with 'timestep too small' at the strobe of
* 3.2 us (doc/notes/top-ss_cold-ramp-stall.md)
tran 0.1n 6.3u 0 1n uic
let clk = v(xb.clk)
let unknown = v(xb.xdut.xsar.unknown)
set wr_singlescale
set wr_vecnames
wrdata top.txt v(outp) v(outn) v(cal_done) clk i(vdd) i(vref) unknown
.endc
.end
