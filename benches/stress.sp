device voltage scan: power-up with empty boost capacitors, calibration with a reset inside it, full-scale input near Nyquist, pd entry and supply ramp-down
.include $ROOT/spice/th_path.spice
.include $ROOT/build/cal_sar.spice
.include $ROOT/spice/bistane.spice
.include $ROOT/benches/fixture.spice

* supply up over 1 us with pd high, down over 1 us after pd
vdd vdd 0 pwl(0 0 1u {vdd} 12.2u {vdd} 13.2u 0)
vref vref_src 0 pwl(0 0 1u 0.6 12.2u 0.6 13.2u 0)
vclk clk_in 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)

* pd and rst_n released together at 1.25 us, rst_n pulsed low inside calibration, pd raised at 11.85 us
vpd pd_in 0 pwl(0 {vdd} 1.25u {vdd} 1.2501u 0 11.85u 0 11.8501u {vdd})
vrst rst_n_in 0 pwl(0 0 1.25u 0 1.2501u {vdd} 3.25u {vdd} 3.2501u 0 3.45u 0 3.4501u {vdd})

* full-scale input near Nyquist throughout
vinp vinp 0 sin(0.6 0.25 2.421875e6)
vinn vinn 0 sin(0.6 -0.25 2.421875e6)

xb vinp vinn clk_in pd_in rst_n_in outp outn cal_done vdd 0 vref_src bistane_bench

.tran 0.1n 13.2u 0 2n uic
