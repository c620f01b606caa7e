sfdr of the hold path at mid code, fin = 31/64 fs, 1.0 Vppd
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/fixture.spice

* supply up from 0 with pd high, pd released at 0.55 us, twelve cycles to settle before the record
vdd vdd 0 pwl(0 0 0.5u {vdd})
vref vref_src 0 pwl(0 0 0.5u 0.6)
vinp inp_src 0 sin(0.6 0.25 2.421875e6)
vinn inn_src 0 sin(0.6 -0.25 2.421875e6)
vclk clk_in 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
vpd pd_in 0 pwl(0 {vdd} 0.55u {vdd} 0.5501u 0)
vcal cal_en_in 0 0
vhi hi 0 {vdd}

* inputs follow the supply ramp, never above vdd
binp vinp 0 v = v(inp_src) * v(vdd) / {vdd}
binn vinn 0 v = v(inn_src) * v(vdd) / {vdd}

* mid code 32
xb vinp vinn clk_in pd_in cal_en_in 0 0 0 0 0 hi outp outn cmp vdd 0 vref_src th_bench

* reltol 1e-3 gives the sfdr of 1e-4 within 0.1 dB at tt and ss_cold in a third of the time
.option klu reltol=1e-3

.control
save v(outp) v(outn)
tran 0.1n 15.2u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(outp) v(outn)
.endc
.end
