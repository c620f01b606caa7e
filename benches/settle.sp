settling of the held output after 1.0 V differential steps of both signs
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vref vref_src 0 0.6
vpd pd_in 0 0
vcal cal_en_in 0 0
vhi hi 0 {vdd}

* five normal cycles, then two holds stretched to 500 ns starting at 900 ns and 1500 ns
vclk clk_in 0 pwl(0 0 0.1n {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0
+ 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0
+ 800n 0 800.1n {vdd} 900n {vdd} 900.1n 0 1400n 0 1400.1n {vdd} 1500n {vdd} 1500.1n 0 2000n 0)

* input sign flips 5 ns into each track: + - + - + (stretched) - (stretched)
vinp vinp 0 pwl(0 0.85 205n 0.85 205.1n 0.35 405n 0.35 405.1n 0.85 605n 0.85 605.1n 0.35
+ 805n 0.35 805.1n 0.85 1405n 0.85 1405.1n 0.35)
vinn vinn 0 pwl(0 0.35 205n 0.35 205.1n 0.85 405n 0.85 405.1n 0.35 605n 0.35 605.1n 0.85
+ 805n 0.85 805.1n 0.35 1405n 0.35 1405.1n 0.85)

xb vinp vinn clk_in pd_in cal_en_in 0 0 0 0 0 hi outp outn cmp vdd 0 vref_src th_bench

.control
save v(outp) v(outn)
tran 0.05n 2000n 0 1n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(outp) v(outn)
.endc
.end
