start-up: supply ramp with pd high, pd release, cycles until bias, output common mode and boost level settle
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 pwl(0 0 1u 0.6)
vclk clk_in 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
vpd pd_in 0 pwl(0 {vdd} 1.25u {vdd} 1.2501u 0)
vcal cal_en_in 0 0
vhi hi 0 {vdd}
vinp inp_src 0 0.85
vinn inn_src 0 0.35

* inputs follow the supply ramp, never above vdd
binp vinp 0 v = v(inp_src) * v(vdd) / {vdd}
binn vinn 0 v = v(inn_src) * v(vdd) / {vdd}

xb vinp vinn clk_in pd_in cal_en_in 0 0 0 0 0 hi outp outn cmp vdd 0 vref_src th_bench

.control
save v(outp) v(outn) i(vdd) v(xb.xdut.xsw.g_p)
tran 0.1n 5.5u 0 2n uic
let gate = v(xb.xdut.xsw.g_p)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn) i(vdd) gate
.endc
.end
