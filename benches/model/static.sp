model parameters: static transfer of the hold path, summing-node error and settling, seven dc levels, mid code
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/fixture.spice

* supply up from 0 with pd high, pd released at 0.55 us, twelve cycles to settle at zero input
vdd vdd 0 pwl(0 0 0.5u {vdd})
vref vref_src 0 pwl(0 0 0.5u 0.6)
vpd pd_in 0 pwl(0 {vdd} 0.55u {vdd} 0.5501u 0)
vcal cal_en_in 0 0
vhi hi 0 {vdd}

* the hold of cycle 19 is stretched from 3.9 us to 4.6 us; the clock is low at both gate ends
vraw clk_raw 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
bclk clk_in 0 v = v(clk_raw) * (1 - u(time - 3950n) * u(4550n - time))

* +0.5 to -0.5 V differential in six steps from cycle 12, then +0.5 V into the stretched hold;
* each level is set 50 ns before its track
vinp inp_src 0 pwl(0 0.6 2350n 0.6 2350.1n 0.85 2550n 0.85 2550.1n 0.766667 2750n 0.766667
+ 2750.1n 0.683333 2950n 0.683333 2950.1n 0.6 3150n 0.6 3150.1n 0.516667 3350n 0.516667
+ 3350.1n 0.433333 3550n 0.433333 3550.1n 0.35 3750n 0.35 3750.1n 0.85)
vinn inn_src 0 pwl(0 0.6 2350n 0.6 2350.1n 0.35 2550n 0.35 2550.1n 0.433333 2750n 0.433333
+ 2750.1n 0.516667 2950n 0.516667 2950.1n 0.6 3150n 0.6 3150.1n 0.683333 3350n 0.683333
+ 3350.1n 0.766667 3550n 0.766667 3550.1n 0.85 3750n 0.85 3750.1n 0.35)

* inputs follow the supply ramp, never above vdd
binp vinp 0 v = v(inp_src) * v(vdd) / {vdd}
binn vinn 0 v = v(inn_src) * v(vdd) / {vdd}

xb vinp vinn clk_in pd_in cal_en_in 0 0 0 0 0 hi outp outn cmp vdd 0 vref_src th_bench

.control
save v(outp) v(outn) v(vinp) v(vinn) v(xb.xdut.sp) v(xb.xdut.sn)
tran 0.1n 4600n 0 2n uic
let vout = v(outp) - v(outn)
let vsum = v(xb.xdut.sp) - v(xb.xdut.sn)
let vd = v(vinp) - v(vinn)
let k = 0
while k < 7
  let t = (12 + k) * 200n + 180n
  let tin = (12 + k) * 200n + 50n
  meas tran level find vd at=tin
  meas tran held find vout at=t
  meas tran summing find vsum at=t
  echo "vd_$&k = $&level"
  echo "vout_$&k = $&held"
  echo "vsum_$&k = $&summing"
  let k = k + 1
end
meas tran early find vout at=3980n
meas tran late find vout at=4580n
echo "settle_early = $&early"
echo "settle_late = $&late"
.endc
.end
