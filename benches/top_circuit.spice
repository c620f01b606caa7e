* whole-circuit stimulus for top and top_mc; each deck includes its own view of the calibration logic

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
