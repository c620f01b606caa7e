model parameters: static transfer of the hold path, summing-node error and settling, eight dc levels between zero reads, mid code
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/fixture.spice

* supply up from 0 with pd high, pd released at 0.55 us, eight cycles to settle at zero input
vdd vdd 0 pwl(0 0 0.5u {vdd})
vref vref_src 0 pwl(0 0 0.5u 0.6)
vpd pd_in 0 pwl(0 {vdd} 0.55u {vdd} 0.5501u 0)
vcal cal_en_in 0 0
vhi hi 0 {vdd}

* the hold of cycle 25 is stretched from 5.1 us to 5.8 us; the clock is low at both gate ends
vraw clk_raw 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
bclk clk_in 0 v = v(clk_raw) * (1 - u(time - 5150n) * u(5750n - time))

* from cycle 8, eight levels 0.125 V apart up to +-0.5 V differential, each between two zero reads, then
* +0.5 V into the stretched hold; each level is set 5 ns into its own track and held through its
* read, so that no step lands in the hold before a read
vinp inp_src 0 pwl(0 0.6 1805n 0.6 1805.1n 0.85 2005n 0.85 2005.1n 0.6 2205n 0.6 2205.1n 0.7875
+ 2405n 0.7875 2405.1n 0.6 2605n 0.6 2605.1n 0.725 2805n 0.725 2805.1n 0.6 3005n 0.6
+ 3005.1n 0.6625 3205n 0.6625 3205.1n 0.6 3405n 0.6 3405.1n 0.5375 3605n 0.5375 3605.1n 0.6
+ 3805n 0.6 3805.1n 0.475 4005n 0.475 4005.1n 0.6 4205n 0.6 4205.1n 0.4125 4405n 0.4125
+ 4405.1n 0.6 4605n 0.6 4605.1n 0.35 4805n 0.35 4805.1n 0.6 5005n 0.6 5005.1n 0.85)
vinn inn_src 0 pwl(0 0.6 1805n 0.6 1805.1n 0.35 2005n 0.35 2005.1n 0.6 2205n 0.6 2205.1n 0.4125
+ 2405n 0.4125 2405.1n 0.6 2605n 0.6 2605.1n 0.475 2805n 0.475 2805.1n 0.6 3005n 0.6
+ 3005.1n 0.5375 3205n 0.5375 3205.1n 0.6 3405n 0.6 3405.1n 0.6625 3605n 0.6625 3605.1n 0.6
+ 3805n 0.6 3805.1n 0.725 4005n 0.725 4005.1n 0.6 4205n 0.6 4205.1n 0.7875 4405n 0.7875
+ 4405.1n 0.6 4605n 0.6 4605.1n 0.85 4805n 0.85 4805.1n 0.6 5005n 0.6 5005.1n 0.35)

* inputs follow the supply ramp, never above vdd
binp vinp 0 v = v(inp_src) * v(vdd) / {vdd}
binn vinn 0 v = v(inn_src) * v(vdd) / {vdd}

xb vinp vinn clk_in pd_in cal_en_in 0 0 0 0 0 hi outp outn cmp vdd 0 vref_src th_bench

* meas keeps seven digits and echo prints six, so each held output is printed as its error
* against the input, which resolves it to 0.1 uV at +-0.5 V
.control
save v(outp) v(outn) v(vinp) v(vinn) v(xb.xdut.sp) v(xb.xdut.sn)
tran 0.1n 5800n 0 2n uic
let vout = v(outp) - v(outn)
let vsum = v(xb.xdut.sp) - v(xb.xdut.sn)
let vd = v(vinp) - v(vinn)
let k = 0
while k < 17
  let t = (8 + k) * 200n + 180n
  let tin = (8 + k) * 200n + 50n
  meas tran level find vd at=tin
  meas tran held find vout at=t
  meas tran summing find vsum at=t
  let error = held - level
  echo "vd_$&k = $&level"
  echo "verr_$&k = $&error"
  echo "vsum_$&k = $&summing"
  let k = k + 1
end
meas tran early find vout at=5180n
meas tran late find vout at=5780n
let drift = late - early
echo "settle_late = $&late"
echo "settle_drift = $&drift"
.endc
.end
