device voltage scan: power-up with empty boost capacitors, calibration entry, an asynchronous abort in track, re-entry and exit, full-scale input near Nyquist, pd entry and supply ramp-down
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/fixture.spice

* supply up over 1 us with pd high, down over 1 us after pd
vdd vdd 0 pwl(0 0 1u {vdd} 6u {vdd} 7u 0)
vref vref_src 0 pwl(0 0 1u 0.6 6u 0.6 7u 0)
vclk clk_in 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)

* pd released at 1.25 us, raised again at 5.45 us in the middle of track
vpd pd_in 0 pwl(0 {vdd} 1.25u {vdd} 1.2501u 0 5.45u 0 5.4501u {vdd})

* cal_en as the logic makes it: a kit flip-flop set at clk rising, reset at once by rst_n.
* entry at 1.4 us, abort by rst_n at 2.25 us in track, re-entry at 2.6 us, exit at 3.4 us
vreq request_in 0 pwl(0 0 1.3u 0 1.3001u {vdd} 3.3u {vdd} 3.3001u 0)
vrst rst_n_in 0 pwl(0 0 1.25u 0 1.2501u {vdd} 2.25u {vdd} 2.2501u 0 2.45u 0 2.4501u {vdd})
xbreq request_in request vdd 0 drive_logic
xbrst rst_n_in rst_n vdd 0 drive_logic
xbclk clk_in flop_clk vdd 0 drive_logic
xflop cal_en_in flop_clk request rst_n vdd 0 sg13g2_dfrbpq_1

* full-scale input near Nyquist throughout, scaled with the supply so that no input is driven above vdd
binp vinp 0 v = v(vdd) / {vdd} * (0.6 + 0.25 * sin(6.283185307 * 2.421875e6 * time))
binn vinn 0 v = v(vdd) / {vdd} * (0.6 - 0.25 * sin(6.283185307 * 2.421875e6 * time))

* hold path at mid code with the comparator on its outputs, strobed while calibrating
vhi hi 0 {vdd}
xb vinp vinn clk_in pd_in cal_en_in 0 0 0 0 0 hi outp outn cmp vdd 0 vref_src th_bench
vswap swap 0 pwl(0 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0)
xcmp vdd 0 outp outn swap cmp decision comparator
xload decision decision_b vdd 0 sg13g2_inv_1

.tran 0.1n 7u 0 2n uic
