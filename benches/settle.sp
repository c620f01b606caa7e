settling of the held output after 1.0 V differential steps of both signs
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/fixture.spice

* supply up from 0 with pd high, pd released at 0.55 us
vdd vdd 0 pwl(0 0 0.5u {vdd})
vref vref_src 0 pwl(0 0 0.5u 0.6)
vpd pd_in 0 pwl(0 {vdd} 0.55u {vdd} 0.5501u 0)
vcal cal_en_in 0 0
vhi hi 0 {vdd}

* fourteen normal cycles, then two holds stretched to 500 ns from 2.9 us and 3.5 us
vclk clk_in 0 pwl(0 0 0.1n {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0
+ 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0 800n 0
+ 800.1n {vdd} 900n {vdd} 900.1n 0 1000n 0 1000.1n {vdd} 1100n {vdd} 1100.1n 0 1200n 0
+ 1200.1n {vdd} 1300n {vdd} 1300.1n 0 1400n 0 1400.1n {vdd} 1500n {vdd} 1500.1n 0 1600n 0
+ 1600.1n {vdd} 1700n {vdd} 1700.1n 0 1800n 0 1800.1n {vdd} 1900n {vdd} 1900.1n 0 2000n 0
+ 2000.1n {vdd} 2100n {vdd} 2100.1n 0 2200n 0 2200.1n {vdd} 2300n {vdd} 2300.1n 0 2400n 0
+ 2400.1n {vdd} 2500n {vdd} 2500.1n 0 2600n 0 2600.1n {vdd} 2700n {vdd} 2700.1n 0 2800n 0
+ 2800.1n {vdd} 2900n {vdd} 2900.1n 0 3400n 0 3400.1n {vdd} 3500n {vdd} 3500.1n 0 4000n 0)

* input sign flips 5 ns into each track, + on even cycles, so each stretched hold follows a full step
vinp inp_src 0 pwl(0 0.85 205n 0.85 205.1n 0.35 405n 0.35 405.1n 0.85 605n 0.85 605.1n 0.35
+ 805n 0.35 805.1n 0.85 1005n 0.85 1005.1n 0.35 1205n 0.35 1205.1n 0.85 1405n 0.85 1405.1n 0.35
+ 1605n 0.35 1605.1n 0.85 1805n 0.85 1805.1n 0.35 2005n 0.35 2005.1n 0.85 2205n 0.85
+ 2205.1n 0.35 2405n 0.35 2405.1n 0.85 2605n 0.85 2605.1n 0.35 2805n 0.35 2805.1n 0.85
+ 3405n 0.85 3405.1n 0.35)
vinn inn_src 0 pwl(0 0.35 205n 0.35 205.1n 0.85 405n 0.85 405.1n 0.35 605n 0.35 605.1n 0.85
+ 805n 0.85 805.1n 0.35 1005n 0.35 1005.1n 0.85 1205n 0.85 1205.1n 0.35 1405n 0.35 1405.1n 0.85
+ 1605n 0.85 1605.1n 0.35 1805n 0.35 1805.1n 0.85 2005n 0.85 2005.1n 0.35 2205n 0.35
+ 2205.1n 0.85 2405n 0.85 2405.1n 0.35 2605n 0.35 2605.1n 0.85 2805n 0.85 2805.1n 0.35
+ 3405n 0.35 3405.1n 0.85)

* inputs follow the supply ramp, never above vdd
binp vinp 0 v = v(inp_src) * v(vdd) / {vdd}
binn vinn 0 v = v(inn_src) * v(vdd) / {vdd}

xb vinp vinn clk_in pd_in cal_en_in 0 0 0 0 0 hi outp outn cmp vdd 0 vref_src th_bench

.control
save v(outp) v(outn)
tran 0.05n 4000n 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(outp) v(outn)
.endc
.end
