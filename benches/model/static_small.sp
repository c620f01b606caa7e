model check: static transfer of the hold path at eight levels within +-0.25 V differential, each between zero reads, mid code
.include $ROOT/spice/th_path.spice
.include $ROOT/benches/fixture.spice

* supply up from 0 with pd high, pd released at 0.55 us, twelve cycles to settle at zero input
vdd vdd 0 pwl(0 0 0.5u {vdd})
vref vref_src 0 pwl(0 0 0.5u 0.6)
vpd pd_in 0 pwl(0 {vdd} 0.55u {vdd} 0.5501u 0)
vcal cal_en_in 0 0
vhi hi 0 {vdd}

vclk clk_in 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)

* from cycle 12, eight levels from +0.25 to -0.25 V differential, each between two zero reads, set
* 5 ns into its own track and held through its read
vinp inp_src 0 pwl(0 0.6 2605n 0.6 2605.1n 0.725000 2805n 0.725000 2805.1n 0.6 3005n 0.6 3005.1n
+ 0.693750 3205n 0.693750 3205.1n 0.6 3405n 0.6 3405.1n 0.662500 3605n 0.662500 3605.1n 0.6
+ 3805n 0.6 3805.1n 0.631250 4005n 0.631250 4005.1n 0.6 4205n 0.6 4205.1n 0.568750 4405n
+ 0.568750 4405.1n 0.6 4605n 0.6 4605.1n 0.537500 4805n 0.537500 4805.1n 0.6 5005n 0.6 5005.1n
+ 0.506250 5205n 0.506250 5205.1n 0.6 5405n 0.6 5405.1n 0.475000 5605n 0.475000 5605.1n 0.6)
vinn inn_src 0 pwl(0 0.6 2605n 0.6 2605.1n 0.475000 2805n 0.475000 2805.1n 0.6 3005n 0.6 3005.1n
+ 0.506250 3205n 0.506250 3205.1n 0.6 3405n 0.6 3405.1n 0.537500 3605n 0.537500 3605.1n 0.6
+ 3805n 0.6 3805.1n 0.568750 4005n 0.568750 4005.1n 0.6 4205n 0.6 4205.1n 0.631250 4405n
+ 0.631250 4405.1n 0.6 4605n 0.6 4605.1n 0.662500 4805n 0.662500 4805.1n 0.6 5005n 0.6 5005.1n
+ 0.693750 5205n 0.693750 5205.1n 0.6 5405n 0.6 5405.1n 0.725000 5605n 0.725000 5605.1n 0.6)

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
  let t = (12 + k) * 200n + 180n
  let tin = (12 + k) * 200n + 50n
  meas tran level find vd at=tin
  meas tran held find vout at=t
  meas tran summing find vsum at=t
  let error = held - level
  echo "vd_$&k = $&level"
  echo "verr_$&k = $&error"
  echo "vsum_$&k = $&summing"
  let k = k + 1
end
.endc
.end
