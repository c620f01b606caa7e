whole circuit: pd and rst_n released on one edge, calibration, offset, DC levels and power; analog blocks on transistors, logic gates in Icarus
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/cal_sar_cosim.spice
.include $ROOT/spice/bistane.spice
.include $ROOT/benches/fixture.spice
.option klu reltol=1e-3

* supply up from 0 with pd high, so the run starts with empty boost capacitors
vdd vdd 0 pwl(0 0 0.5u {vdd})
vref vref_src 0 pwl(0 0 0.5u 0.6)
vclk clk_in 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)

* release on one edge right after the ramp, in the hold of cycle 2, before the bias has settled
vpd pd_in 0 pwl(0 {vdd} 0.55u {vdd} 0.5501u 0)
vrst rst_n_in 0 pwl(0 0 0.55u 0 0.5501u {vdd})

* inputs ramp with the supply, then after calibration 0 V, +0.45 V from 5.8 us, -0.45 V from 6.0 us
vinp vinp 0 pwl(0 0 0.5u 0.6 5.805u 0.6 5.8051u 0.825 6.005u 0.825 6.0051u 0.375)
vinn vinn 0 pwl(0 0 0.5u 0.6 5.805u 0.6 5.8051u 0.375 6.005u 0.375 6.0051u 0.825)

xb vinp vinn clk_in pd_in rst_n_in outp outn cal_done vdd 0 vref_src bistane_bench

.control
* 32 cycles at four corners and 16 samples: reltol 1e-3 and the logic's gates in Icarus keep each run
* near 4 cpu minutes (doc/notes/top-cpu-time.md, doc/notes/top-logic-cosim.md)
* the logic's d_cosim device would lower trtol from 7 to 1 for the whole circuit; keep the default
set xtrtol=7
save v(outp) v(outn) v(cal_done) v(xb.clk) i(vdd) i(vref)
tran 0.1n 6.3u 0 2n uic
let clk = v(xb.clk)
set wr_singlescale
set wr_vecnames
wrdata top.txt v(outp) v(outn) v(cal_done) clk i(vdd) i(vref)
.endc
.end
